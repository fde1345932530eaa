"""Shared helpers for the check scripts: layers, the .access sidecar, the template constants."""
import os, re

# SG13G2 layer numbers (drawing datatype 0; pin text datatype 25; prBoundary 189/4)
LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
          'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0)}
PIN_TEXT_DT = 25
PRBOUNDARY = (189, 4)
CUTS = ('Cont', 'Via1', 'Via2', 'Via3')

class Sidecar:
    def __init__(self, path):
        self.path = path
        self.access = {}    # 'QH1.B' -> (net, layer, x, y)
        self.tracks = {}    # 'VB' -> (layer, y, w)
        self.rails = {}     # 'VDD' -> (layer, y, w)
        self.boundary = None
        for n, line in enumerate(open(path), 1):
            f = line.split('#', 1)[0].split()
            if not f:
                continue
            try:
                if f[0] == 'access' and len(f) == 6:
                    self.access[f[1]] = (f[2], f[3], float(f[4]), float(f[5]))
                elif f[0] in ('track', 'rail') and len(f) == 5:
                    (self.tracks if f[0] == 'track' else self.rails)[f[1]] = (f[2], float(f[3]), float(f[4]))
                elif f[0] == 'boundary' and len(f) == 5:
                    self.boundary = tuple(float(v) for v in f[1:])
                else:
                    raise ValueError('unknown record')
            except ValueError as e:
                raise SystemExit('%s:%d: %s: %r' % (path, n, e, line.rstrip()))

    def point(self, name):
        if name not in self.access:
            raise SystemExit('%s: no access point %s (have: %s)' % (self.path, name, ' '.join(sorted(self.access))))
        return self.access[name]

def template_constants(path='tech/template.txt'):
    """Read 'key value' or 'key = value' lines (units um) from the shared template file if it exists."""
    vals = {}
    if path and os.path.exists(path):
        for line in open(path):
            line = line.split('#', 1)[0].strip()
            m = re.match(r'([A-Za-z_][\w.]*)\s*[=:\s]\s*([-+0-9.eE]+)', line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
    return vals
