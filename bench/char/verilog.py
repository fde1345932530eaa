"""The cell's Verilog model under Icarus, driven by the same events as the ngspice bench (bench/char).

run(model, desc, events, samples, work) -> one string per sample time, one character per output pair
('1': pos = 1 and neg = 0, '0': the reverse, 'x': anything else). The testbench is generated from the .desc pin
list; the model's module must carry every signal pin (supplies and bias are omitted from the models).
"""
import os
import subprocess


def run(model, desc, events, samples, work, init=None):
    """events: [(time s, pair pos pin, value 0/1)]; samples: [time s]; init: {pair pos pin: value at t=0}."""
    os.makedirs(work, exist_ok=True)
    init = init or {}
    pairs = [(p, n) for p, n, d, _ in desc.pairs if d == "input"]
    outs = [(p, n) for p, n, d, _ in desc.pairs if d == "output"]
    ev = [(round(t * 1e12), 0, p, v) for t, p, v in events] + [(round(t * 1e12), 1, None, None) for t in samples]
    ev.sort(key=lambda x: (x[0], x[1]))
    L = ["`timescale 1ps / 1ps", "module tb_char;"]
    for p, n in pairs:
        v = init.get(p, 0)
        L.append(f"  reg {p} = 1'b{v}, {n} = 1'b{1 - v};")
    for p, n in outs:
        L.append(f"  wire {p}, {n};")
    conns = ", ".join(f".{x}({x})" for pr in pairs + outs for x in pr)
    L.append(f"  {desc.cell} dut ({conns});")
    L += ["  integer f;", "  initial begin", '    f = $fopen("samples.txt", "w");']
    now = 0
    for t, kind, p, v in ev:
        if t > now:
            L.append(f"    #{t - now};")
            now = t
        if kind == 0:
            n = dict(pairs)[p]
            L.append(f"    {p} = 1'b{v}; {n} = 1'b{1 - v};")
        else:
            bits = ", ".join(f"(({p} === 1'b1 && {n} === 1'b0) ? \"1\" : ({p} === 1'b0 && {n} === 1'b1) ? \"0\" : \"x\")"
                             for p, n in outs)
            L.append("    #0;")
            L.append(f"    $fwrite(f, \"{'%s' * len(outs)}\\n\", {bits});")
    L += ["    $fclose(f);", "    $finish;", "  end", "endmodule", ""]
    tb = os.path.join(work, "tb_char.v")
    open(tb, "w").write("\n".join(L))
    vvp = os.path.join(work, "tb.vvp")
    from common import iverilog
    p = iverilog(vvp, [tb, os.path.abspath(model)], capture_output=True, text=True)
    if p.returncode:  # the description's pins do not fit the model (e.g. an output driven as an input)
        from common import DescError
        raise DescError(f"the Verilog model {model} does not take the pins as the description gives them "
                        f"(iverilog):\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"char: vvp failed:\n{p.stdout}{p.stderr}")
    got = [ln.strip() for ln in open(os.path.join(work, "samples.txt")) if ln.strip()]
    if len(got) != len(samples):
        raise SystemExit(f"char: the Verilog bench gave {len(got)} samples, {len(samples)} expected")
    return got


def truth_table(model, desc, work):
    """Combinational cells: every combination of the data inputs -> output bits. {(bits of inputs): 'outs'}."""
    ins = [p for p, _, _, _ in desc.data_inputs()]
    events, samples, combos = [], [], []
    for k in range(2 ** len(ins)):
        bits = tuple((k >> i) & 1 for i in range(len(ins)))
        t = (k + 1) * 1e-9
        events += [(t, p, b) for p, b in zip(ins, bits)]
        samples.append(t + 0.5e-9)
        combos.append(bits)
    got = run(model, desc, events, samples, work)
    return ins, {c: g for c, g in zip(combos, got)}
