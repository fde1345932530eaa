#include "sizing/sizing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "tech/check_limits.hpp"
#include "tech/ratings.hpp"
#include "tech/technology.hpp"
#include "util/errors.hpp"

namespace rulegrid::sizing {

double round_to(double x, double grid) { return std::round(x / grid - 1e-9) * grid; }
double ceil_to(double x, double grid) { return std::ceil(x / grid - 1e-9) * grid; }
double floor_to(double x, double grid) { return std::floor(x / grid + 1e-9) * grid; }

namespace {

std::string fmt(const char* f, double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, f, v);
  std::string s = buf;
  if (s == "-0" || s == "-0.0" || s == "-0.00" || s == "-0.000") s = s.substr(1);
  return s;
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> out;
  std::string cell;
  std::istringstream in(line);
  while (std::getline(in, cell, ',')) out.push_back(cell);
  return out;
}

double number(const std::string& file, int line, const std::string& text) {
  try {
    size_t used = 0;
    double v = std::stod(text, &used);
    if (used != text.size()) throw std::invalid_argument(text);
    return v;
  } catch (const std::exception&) {
    throw InputError(file, line, "not a number: '" + text + "'");
  }
}

// Reads a CSV with the exact header `header`; calls row(fields, line).
template <class F>
void read_csv(const std::string& path, const std::string& header, F row) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open");
  std::string line;
  int n = 0;
  if (!std::getline(in, line)) throw InputError(path, 1, "empty file");
  ++n;
  if (line != header) throw InputError(path, 1, "header must be '" + header + "', got '" + line + "'");
  const size_t columns = split(header).size();
  while (std::getline(in, line)) {
    ++n;
    if (line.empty()) continue;
    auto f = split(line);
    if (f.size() != columns) throw InputError(path, n, "expected " + std::to_string(columns) + " fields");
    row(f, n);
  }
}

int ceil_int(double x) { return static_cast<int>(std::ceil(x - 1e-9)); }

}  // namespace

double Inputs::level(const std::string& name, const std::string& corner) const {
  auto it = levels.find(name + "/" + corner);
  if (it == levels.end()) throw std::runtime_error("levels.csv has no '" + name + "' at corner '" + corner + "'");
  return it->second;
}

double Inputs::bias_value(const std::string& name) const {
  auto it = bias.find(name);
  if (it == bias.end()) throw std::runtime_error("bias_summary.csv has no '" + name + "'");
  return it->second;
}

static const char* const kCorners[] = {"typ", "slow", "fast"};

Inputs load_inputs(const std::string& dir, const std::string& bias_dir, const std::string& wirecap_dir) {
  Inputs in;
  const std::string peak = dir + "/peak_ft.csv";
  read_csv(peak, "device,corner,j_peak,unit,ft_peak_ghz", [&](const std::vector<std::string>& f, int n) {
    const double j = number(peak, n, f[2]), ft = number(peak, n, f[4]);
    if (f[1] != "typ" && f[1] != "slow" && f[1] != "fast") throw InputError(peak, n, "corner must be typ, slow or fast");
    if (j <= 0) throw InputError(peak, n, "j_peak must be positive");
    if (f[0] == "sg13_lv_nmos" && f[3] == "mA/um") {
      in.jpk_mos[f[1]] = j;
      in.ft_mos[f[1]] = ft;
    } else if (f[0] == "npn13G2" && f[3] == "mA/emitter") {
      in.jpk_hbt_em[f[1]] = j;
      in.ft_hbt[f[1]] = ft;
    } else if (f[0] == "npn13G2" && f[3] == "mA/um2") {
      in.jpk_hbt_um2[f[1]] = j;
    } else {
      throw InputError(peak, n, "unknown device/unit '" + f[0] + "' '" + f[3] + "'");
    }
  });
  for (const char* c : kCorners)
    if (!in.jpk_mos.count(c) || !in.jpk_hbt_em.count(c) || !in.jpk_hbt_um2.count(c))
      throw InputError(peak, 0, std::string("missing a row for corner ") + c);
  const std::string lv = dir + "/levels.csv";
  read_csv(lv, "name,corner,value,unit", [&](const std::vector<std::string>& f, int n) {
    in.levels[f[0] + "/" + f[1]] = number(lv, n, f[2]);
  });
  const std::string tl = dir + "/tail_dc.csv";
  read_csv(tl, "corner,vgs_v,j_ma_per_um,knee_vds_v", [&](const std::vector<std::string>& f, int n) {
    in.tail.push_back({f[0], number(tl, n, f[1]), number(tl, n, f[2]), number(tl, n, f[3])});
  });
  const std::string sh = dir + "/sheet_res.csv";
  read_csv(sh, "resistor,w_um,rs_ohm_per_sq,rend_ohm", [&](const std::vector<std::string>& f, int n) {
    in.sheet.push_back({f[0], number(sh, n, f[1]), number(sh, n, f[2]), number(sh, n, f[3])});
  });
  const std::string pr = dir + "/mos_pair.csv";
  read_csv(pr, "corner,j_ma_per_um,dv99_v", [&](const std::vector<std::string>& f, int n) {
    const double j = number(pr, n, f[1]), dv = number(pr, n, f[2]);
    auto& v = in.pair[f[0]];
    if (j <= 0 || dv <= 0 || (!v.empty() && (j <= v.back().first || dv <= v.back().second)))
      throw InputError(pr, n, "pair densities and voltages must be positive and rising");
    v.push_back({j, dv});
  });
  const std::string gc = dir + "/gate_cap.csv";
  read_csv(gc, "corner,vgs_v,cgg_ff_per_finger,cgg_ff_per_finger_ng8", [&](const std::vector<std::string>& f, int n) {
    const double a = number(gc, n, f[2]), b = number(gc, n, f[3]);
    if (a <= 0 || b <= 0) throw InputError(gc, n, "gate capacitance must be positive");
    in.gate_cap.push_back({f[0], number(gc, n, f[1]), a, b});
  });
  const std::string bs = bias_dir + "/bias_summary.csv";
  read_csv(bs, "name,value", [&](const std::vector<std::string>& f, int n) { in.bias[f[0]] = number(bs, n, f[1]); });
  const std::string wc = wirecap_dir + "/wire_cap.csv";
  read_csv(wc, "net,layer,case,c_ff_per_um", [&](const std::vector<std::string>& f, int n) {
    if (f[0] == "B") in.wire_cap_ff_per_um = number(wc, n, f[3]);
    if (f[0] == "A") in.wire_cap_alone_ff_per_um = number(wc, n, f[3]);
  });
  if (in.wire_cap_ff_per_um <= 0) throw InputError(wc, 0, "no positive row for net B (Metal2 between neighbours)");
  const std::string bt = bias_dir + "/bias_tail.csv";
  read_csv(bt, "corner,vdd_factor,vds_v,vb_v,i_finger_ua", [&](const std::vector<std::string>& f, int n) {
    auto& v = in.bias_tail[f[0]][number(bt, n, f[1])];
    const double vds = number(bt, n, f[2]), i = number(bt, n, f[4]);
    if (!v.empty() && vds <= v.back().first) throw InputError(bt, n, "drain voltages must rise");
    v.push_back({vds, i});
  });
  for (const char* k : {"finger_w_um", "l_um", "i_finger_mid_ua"})
    if (!in.bias.count(k) || in.bias.at(k) <= 0) throw InputError(bs, 0, std::string("missing or not positive: ") + k);
  return in;
}

double pair_density(const Inputs& in, const std::string& corner, double dv) {
  auto it = in.pair.find(corner);
  if (it == in.pair.end() || it->second.size() < 2)
    throw std::runtime_error("mos_pair.csv has no curve at corner '" + corner + "'");
  const auto& v = it->second;
  if (dv < v.front().second) throw std::runtime_error("swing below the smallest pair density's switching voltage");
  for (size_t k = 1; k < v.size(); ++k)
    if (dv <= v[k].second)
      return v[k - 1].first +
             (v[k].first - v[k - 1].first) * (dv - v[k - 1].second) / (v[k].second - v[k - 1].second);
  return v.back().first;
}

Mos make_mos(double finger_w_um, double w_um, double l_um) {
  Mos m;
  m.l_um = l_um;
  m.ng = std::max(2, 2 * ceil_int(w_um / finger_w_um / 2.0 - 0.25));  // even finger count, fingers near finger_w
  const double wf = std::max(0.15, round_to(w_um / m.ng, 0.005));
  m.w_um = wf * m.ng;
  return m;
}

// Resistor of value r carrying up to i_ma: rppd wherever it can be drawn, else rsil. Width from the
// current (res_j_max), at least the kit's 0.5 um, and for rppd wide enough that l reaches its 0.5 um
// minimum (R = Rs * l / w + Rend / w grows with w at fixed l); Rend * w taken from the measured 1 um row
// (the heads scale with width); w on a 0.5 um step, l on the 0.005 um grid.
Resistor make_resistor(const Inputs& in, const DesignChoices& c, double r_ohm, double i_ma) {
  const double w_current = std::max(0.5, ceil_to(i_ma / c.res_j_max_ma_um, 0.5));
  for (const char* kind : {"rppd", "rsil"}) {
    const SheetRow* row = nullptr;
    for (const auto& s : in.sheet)
      if (s.resistor == kind && std::fabs(s.w_um - 1.0) < 1e-9) row = &s;
    if (!row) throw std::runtime_error(std::string("sheet_res.csv has no ") + kind + " row at w = 1 um");
    const double w_length = ceil_to((0.5 * row->rs_ohm_sq + row->rend_ohm) / r_ohm, 0.5);
    const double w = std::max(w_current, w_length);
    if (w > c.res_w_max_um) continue;
    const double rend = row->rend_ohm * 1.0 / w;
    const double l = round_to((r_ohm - rend) * w / row->rs_ohm_sq, 0.005);
    if (l >= 0.5) {
      Resistor r;
      r.kind = kind;
      r.r_ohm = r_ohm;
      r.w_um = w;
      r.l_um = l;
      r.r_drawn_ohm = row->rs_ohm_sq * l / w + rend;
      return r;
    }
  }
  throw std::runtime_error("resistor of " + fmt("%.1f", r_ohm) + " ohm is too small even for rsil");
}

double Design::i_finger_at(const Inputs& in, double vds, double* spread) const {
  double lo = 1e9, hi = -1e9;
  for (const auto& [corner, by_vdd] : in.bias_tail)
    for (const auto& [vf, curve] : by_vdd) {
      const double x = vds + (vf - 1.0) * vdd;
      size_t k = 1;
      while (k + 1 < curve.size() && curve[k].first < x) ++k;
      if (curve.size() < 2 || x < curve.front().first - 1e-9 || x > curve.back().first + 1e-9)
        throw std::runtime_error("bias_tail.csv does not cover a tail drain at " + fmt("%.2f", x) + " V");
      const auto& a = curve[k - 1];
      const auto& b = curve[k];
      const double i = a.second + (b.second - a.second) * (x - a.first) / (b.first - a.first);
      lo = std::min(lo, i);
      hi = std::max(hi, i);
    }
  if (hi < 0) throw std::runtime_error("bias_tail.csv is empty");
  if (spread) *spread = (hi - lo) / (hi + lo);
  return (hi + lo) / 2 / 1e3;
}

namespace {
constexpr double kThermalVoltage27C = 0.025865;  // kT/q at 300.15 K (V)

// Knee of the tail device at gate voltage vgs and `corner`, linear between the tail_dc.csv rows.
double knee_at(const Inputs& in, const std::string& corner, double vgs) {
  const TailRow* lo = nullptr;
  const TailRow* hi = nullptr;
  for (const auto& t : in.tail) {
    if (t.corner != corner) continue;
    if (t.vgs <= vgs + 1e-12 && (!lo || t.vgs > lo->vgs)) lo = &t;
    if (t.vgs >= vgs - 1e-12 && (!hi || t.vgs < hi->vgs)) hi = &t;
  }
  if (!lo || !hi) throw std::runtime_error("tail_dc.csv does not cover Vgs " + fmt("%.3f", vgs) + " at " + corner);
  if (hi->vgs - lo->vgs < 1e-12) return lo->knee_v;
  return lo->knee_v + (hi->knee_v - lo->knee_v) * (vgs - lo->vgs) / (hi->vgs - lo->vgs);
}
}  // namespace

Design size_all(const Inputs& in, const DesignChoices& c) {
  const auto& rt = tech::sg13g2_ratings();
  Design d;
  d.choices = c;
  const double ae = c.emitter_le_um * c.emitter_we_um;
  const double jmos = in.jpk_mos.at("typ");            // mA/um
  const double jhbt = in.jpk_hbt_um2.at("typ") * ae;   // mA per emitter of the drawn size (J_pfT, typ)
  auto worst = [&](const std::string& name) {
    double w = -1e9;
    for (const char* k : kCorners) w = std::max(w, in.level(name, k));
    return w;
  };

  // Bias: rg_bias_1's reference finger and the tail current per finger the bias bench measured (midpoint over
  // corners, VDD +-10 % and the tails' drain voltage); each corner's spread around it.
  d.tail_finger_w_um = in.bias_value("finger_w_um");
  d.tail_l_um = in.bias_value("l_um");
  d.i_finger_ma = in.bias_value("i_finger_mid_ua") / 1e3;
  for (const char* k : kCorners) {
    d.vb[k] = in.bias_value(std::string("vb_") + k);
    d.factor_max[k] = in.bias_value(std::string("factor_max_") + k);
    d.factor_min[k] = in.bias_value(std::string("factor_min_") + k);
    d.knee[k] = knee_at(in, k, d.vb[k]);
  }
  double fmax_all = 0;
  for (const auto& [k, f] : d.factor_max) fmax_all = std::max(fmax_all, f);

  // Gate capacitance one clock finger presents: the largest over corners and gate voltage, each finger its own
  // device (as the extraction writes them).
  for (const auto& g : in.gate_cap) {
    d.c_finger_ff = std::max(d.c_finger_ff, g.c_finger_ff);
    d.c_finger_ng_ff = std::max(d.c_finger_ng_ff, g.c_finger_ng_ff);
  }
  if (d.c_finger_ff <= 0) throw std::runtime_error("gate_cap.csv is empty");

  // Swings. HBT pair: measured 98 % switching swing (incl. R_E drop), worst corner, times a factor.
  d.swing_hbt = ceil_to(worst("hbt_switch_swing") * c.hbt_swing_factor, 0.01);
  // MOS pair: the paper's practice, dV ~ V_EFF at half peak-fT density ...
  d.v_eff_half = -1e9;
  for (const char* k : kCorners)
    d.v_eff_half = std::max(d.v_eff_half, in.level("mos_vgs_half_peak", k) - in.level("mos_vt", k));
  d.swing_mos_wanted = ceil_to(d.v_eff_half, 0.01);
  // ... capped so that an emitter follower with its base at the low level (Vce = dV + Vbe) stays below BVceo.
  const double cap = floor_to(rt.npn_bvceo_v - worst("hbt_vbe_peak") - c.vce_design_margin, 0.01);
  d.swing_mos = std::min(d.swing_mos_wanted, cap);

  // One supply: the latch with tail is the tallest stack. At the slow corner and supply - 10 %:
  // tail knee (at the bias's slow VB) + clock Vgs (half peak density) + clock follower Vbe + half the clock swing.
  const double need = d.knee.at("slow") + worst("mos_vgs_half_peak") + worst("hbt_vbe_peak") + d.swing_mos / 2;
  d.vdd = ceil_to(need / (1.0 - c.supply_tolerance), 0.05);

  // nMOS pair density (every pair with a tail): the largest J for which J x (the corner's largest tail current
  // over design, from the bias bench) switches 99 % at swing_mos at every corner.
  d.j_pair = 1e9;
  for (const char* k : kCorners) {
    const double j = pair_density(in, k, d.swing_mos) / d.factor_max.at(k);
    if (j < d.j_pair) {
      d.j_pair = j;
      d.j_pair_corner = k;
    }
  }

  // A current source of about i_ma: even number of reference fingers (at least 2); the design current is what
  // those fingers carry at the bias midpoint.
  auto source = [&](double i_ma, double i_finger) {
    Mos m;
    m.l_um = d.tail_l_um;
    m.ng = std::max(2, 2 * static_cast<int>(std::lround(i_ma / i_finger / 2.0)));
    m.w_um = m.ng * d.tail_finger_w_um;
    return m;
  };
  for (const auto& [drive, i] : c.drive_tail_ma) d.i_drive_ma[drive] = source(i, d.i_finger_ma).ng * d.i_finger_ma;
  // Drain voltage of a follower's current source and of a buffer's tail (no nMOS between the HBT pair and the
  // tail) at typ: their design current is the bias bench's midpoint at that drain voltage.
  const double vds_ef = d.vdd - d.swing_mos / 2 - in.level("hbt_vbe_peak", "typ");
  const double i_finger_ef = d.i_finger_at(in, vds_ef);

  // Emitters: eq. (6) at typ, and the kit's ICMAX at the fast corner (largest tail current over design there).
  // The generator's access (tech::hbt_access_capacity, measured by test_hbt_access) at the fast corner is a
  // hard limit too: the smallest Nx whose terminal access carries the HBT's current there.
  auto access_nx = [&](double i_ma, bool follower, const std::string& what) {
    const int n = tech::hbt_access_nx(i_ma * fmax_all, follower);
    if (n == 0)
      throw std::runtime_error(what + ": " + fmt("%.2f", i_ma * fmax_all) + " mA at the fast corner is more than the access of any"
                               " npn13G2 in the technology table carries (split the device)");
    return n;
  };
  auto nx_for = [&](double i_ma) {
    const int eq6 = std::max(1, ceil_int(i_ma / (1.5 * jhbt) - 1e-6));
    const int icmax = std::max(1, ceil_int(i_ma * fmax_all / rt.npn_icmax_ma_per_emitter - 1e-6));
    return std::max({eq6, icmax, access_nx(i_ma, false, "switching HBT")});
  };
  // Follower: current from the capacitance it drives and the edge rate; emitters at or below peak-fT density
  // (typ) and within ICMAX at the fast corner.
  auto follower = [&](Stage& s, int fingers, double wire_um, double f_ghz) {
    s.ef_load_fingers = fingers;
    s.ef_wire_um = wire_um;
    s.ef_load_ff = fingers * d.c_finger_ff * c.finger_w_um + wire_um * in.wire_cap_ff_per_um;
    const double t_ps = c.follower_slew_fraction * 1e3 / f_ghz;
    const double i_need = s.ef_load_ff * 1e-15 * d.swing_mos / (t_ps * 1e-12) * 1e3;  // mA
    s.ef_source = source(i_need, i_finger_ef);
    if (s.ef_source.ng * i_finger_ef < i_need - 1e-9) s.ef_source.ng += 2, s.ef_source.w_um = s.ef_source.ng * d.tail_finger_w_um;
    s.i_ef_ma = s.ef_source.ng * i_finger_ef;
    s.ef_slew_ps = s.ef_load_ff * 1e-15 * d.swing_mos / (s.i_ef_ma * 1e-3) * 1e12;
    s.nx_ef = std::max({1, ceil_int(s.i_ef_ma / jhbt - 1e-6),
                        ceil_int(s.i_ef_ma * fmax_all / rt.npn_icmax_ma_per_emitter - 1e-6),
                        access_nx(s.i_ef_ma, true, s.cell + " " + s.stage + " follower")});
  };
  auto finish = [&](Stage& s) {  // largest HBT current per emitter at the fast corner (hard limit: ICMAX)
    double w = 0;
    if (s.nx > 0) w = std::max(w, s.i_tail_ma * fmax_all / s.nx);
    if (s.nx_ef > 0) w = std::max(w, s.i_ef_ma * fmax_all / s.nx_ef);
    s.hbt_fast_ma_per_emitter = w;
    if (w > rt.npn_icmax_ma_per_emitter + 1e-9)
      throw std::runtime_error(s.cell + " " + s.stage + ": HBT current " + fmt("%.2f", w) + " mA per emitter at the fast"
                               " corner exceeds ICMAX");
  };
  auto stage = [&](const std::string& cell, const std::string& st, int drive, double i_target, double swing,
                   bool mos_pair, const std::string& note) {
    Stage s;
    s.cell = cell;
    s.stage = st;
    s.note = note;
    s.drive = drive;
    // Tails under an nMOS pair sit in the latch range the bias bench's summary covers; a buffer's tail sits one
    // Vbe under the pair's emitters.
    const double i_finger = mos_pair ? d.i_finger_ma
                                     : d.i_finger_at(in, d.vdd - swing / 2 - in.level("hbt_vbe_balanced", "typ"));
    s.tail = source(i_target, i_finger);
    s.i_tail_ma = s.tail.ng * i_finger;
    // Every nMOS pair with a tail (latch clock pairs included) must switch fully with the capped swing:
    // W = I_tail / J_pair (eq. 5 with the measured 99 % steering density).
    if (mos_pair) s.mos = make_mos(c.finger_w_um, s.i_tail_ma / d.j_pair, c.clock_l_um);
    s.nx = nx_for(s.i_tail_ma);                                           // eq. (6) + ICMAX
    s.load = make_resistor(in, c, c.swing_aim_factor * swing / s.i_tail_ma * 1e3, s.i_tail_ma);  // eq. (1)
    s.swing_v = s.i_tail_ma * s.load.r_drawn_ohm / 1e3;
    return s;
  };
  auto& v = d.stages;
  for (const auto& [drive, i_target] : c.drive_tail_ma) {
    const std::string sfx = "_" + std::to_string(drive);
    const double f = c.drive_f_ghz.at(drive);
    Stage l = stage("rg_latcht" + sfx, "latch", drive, i_target, d.swing_hbt, true, "drives an HBT data pair");
    finish(l);
    v.push_back(l);
    Stage m = stage("rg_dff" + sfx, "master (1x)", drive, i_target, d.swing_hbt, true, "drives the slave's HBT data pair");
    Stage sl = stage("rg_dff" + sfx, "slave (2x)", drive, c.dff_slave_ratio.at(drive) * i_target, d.swing_mos, true,
                     "drives MOS inputs through followers");
    finish(m);
    finish(sl);
    Stage ef;
    ef.cell = "rg_dff" + sfx;
    ef.stage = "clock followers (shared)";
    ef.drive = drive;
    ef.note = "one pair for both latches; each drives one clock device of the master and one of the slave";
    follower(ef, m.mos.ng + sl.mos.ng, c.wire_um_dff, f);
    finish(ef);
    v.push_back(m);
    v.push_back(sl);
    v.push_back(ef);
  }
  const int d1 = c.drive_tail_ma.begin()->first;
  const double i1 = c.drive_tail_ma.begin()->second, f1 = c.drive_f_ghz.at(d1);
  {
    // Latch without tail source (paper Fig. 2(b)): the tail transistor is removed. With this kit's one supply
    // the clock gates sit at the clock drivers' follower level (as for the latch with tail), so the clock
    // pair's sources share a resistor R_T to ground instead of going to ground each (which would put
    // Vgs ~ VDD - Vbe on the on device, over its rating, and let the branch currents follow the clock levels
    // alone: the divider-fed version of cells/rg_latch_1 failed its bench). Clock pair, HBTs and loads as the
    // latch with tail; R_T = (VDD - Vbe - Vgs(J_pfT / 2)) / I_tail: the on device's source at the nominal
    // tail current. The current then moves with VDD - Vbe - Vgs (measured by the stack bench and cdl-bench).
    Stage s = stage("rg_latch_1", "latch (no tail)", d1, i1, d.swing_hbt, true, "clock pair's sources share R_T to ground");
    s.tail = Mos{};
    const double gate = d.vdd - in.level("hbt_vbe_balanced", "typ");
    s.extra = make_resistor(in, c, (gate - in.level("mos_vgs_half_peak", "typ")) / s.i_tail_ma * 1e3, s.i_tail_ma);
    finish(s);
    v.push_back(s);
  }
  for (const char* cell : {"rg_xor2_1", "rg_and2_1"}) {
    Stage s = stage(cell, cell == std::string("rg_xor2_1") ? "xor" : "and", d1, i1, d.swing_hbt, true,
                    "input follower on B (level shift) drives one device of the lower pair");
    follower(s, s.mos.ng, c.wire_um_cell, f1);
    finish(s);
    v.push_back(s);
  }
  {
    Stage s = stage("rg_sel2_1", "selector (2x)", d1, 2 * i1, d.swing_hbt, true, "drives the output buffer");
    finish(s);
    v.push_back(s);
  }
  {
    Stage a = stage("rg_mux2_1", "latch", d1, i1, d.swing_mos, true, "swing of the DFF slave (other input)");
    finish(a);
    v.push_back(a);
    Stage s = stage("rg_mux2_1", "selector (2x)", d1, 2 * i1, d.swing_hbt, true,
                    "select followers: each drives one device of the select pair");
    follower(s, s.mos.ng, c.wire_um_cell, f1);
    finish(s);
    v.push_back(s);
  }
  {
    Stage s = stage("rg_bufclk_1", "clock buffer (2x)", d1, 2 * i1, d.swing_mos, false,
                    "HBT pair; drives the DFFs' clock followers");
    finish(s);
    v.push_back(s);
  }
  {
    // Data buffer: output followers drive the MOS inputs of the next cells: sized for the clock inputs of two
    // _1 DFFs (fanout 2), at the _1 rate.
    Stage s = stage("rg_bufdat_1", "data buffer", d1, i1, d.swing_mos, false,
                    "HBT pair + output followers (load: clock devices of two rg_dff_1)");
    const Stage* dff = nullptr;
    for (const auto& x : v)
      if (x.cell == "rg_dff_1" && x.stage == "clock followers (shared)") dff = &x;
    follower(s, dff ? 2 * dff->ef_load_fingers : s.mos.ng, 2 * c.wire_um_dff, f1);
    finish(s);
    v.push_back(s);
  }
  {
    // 50-ohm output buffer: on-chip 50 ohm in parallel with the external 50 ohm; swing of an HBT input.
    const double rl = c.r_ext_ohm / 2;
    Stage s = stage("rg_bufo50_1", "output buffer", d1, c.swing_aim_factor * d.swing_hbt / rl * 1e3, d.swing_hbt, false,
                    "R_L = 50 on chip || 50 external");
    s.load = make_resistor(in, c, c.r_ext_ohm, s.i_tail_ma);
    s.swing_v = s.i_tail_ma * (s.load.r_drawn_ohm * c.r_ext_ohm / (s.load.r_drawn_ohm + c.r_ext_ohm)) / 1e3;
    finish(s);
    v.push_back(s);
  }
  {
    Stage s;
    s.cell = "rg_bias_1";
    s.stage = "reference";
    s.note = "reference nMOS MR of the hand CDL (cells/rg_bias_1/rg_bias_1.cdl); tails are copies of its finger";
    s.tail = source(2 * d.i_finger_ma, d.i_finger_ma);
    s.i_tail_ma = s.tail.ng * d.i_finger_ma;
    v.push_back(s);
  }
  {
    Stage s;
    s.cell = "rg_term50_1";
    s.stage = "termination";
    s.note = "50 ohm to VDD";
    s.load = make_resistor(in, c, c.r_ext_ohm, d.swing_hbt / (c.r_ext_ohm / 2) * 1e3);
    v.push_back(s);
  }
  return d;
}

namespace {
std::string res_text(const Resistor& r) {
  if (r.r_ohm <= 0) return "-";
  return r.kind + " " + fmt("%.3f", r.w_um) + "/" + fmt("%.3f", r.l_um);
}
std::string mos_text(const Mos& m) {
  if (m.ng == 0) return "-";
  return fmt("%.2f", m.w_um) + " (" + std::to_string(m.ng) + "x" + fmt("%.3f", m.w_um / m.ng) + ")";
}
const char* kCornerText[] = {"typ: mos_tt, hbt_typ, res_typ, 27 C", "slow: mos_ss, hbt_wcs, res_wcs, 85 C",
                             "fast: mos_ff, hbt_bcs, res_bcs, 27 C"};
}  // namespace

std::string sizing_markdown(const Inputs& in, const Design& d) {
  const auto& c = d.choices;
  const auto& rt = tech::sg13g2_ratings();
  std::ostringstream o;
  o << "# Cell sizing v2 (generated)\n\n"
       "Generated by `make size` (`rulegrid size --inputs bench/ft/results --bias bench/bias/results`); do not edit.\n"
       "Inputs are measured tables: `bench/ft/results/` (`make ft`: peak-fT densities, bias levels, tail-device curves,\n"
       "sheet resistance, nMOS pair steering, gate capacitance per finger) and `bench/bias/results/` (`make bias`:\n"
       "the tail current rg_bias_1 gives per reference finger over corners, VDD and drain voltage). Method of the\n"
       "reference paper (docs/reference/000_552d5baa5160c8a2.txt): eq. (1) dV = I_tail R_L, eq. (5) I_tail = W J,\n"
       "eq. (6) I_tail = 1.5 A_E J_pfT,HBT; latch without tail source: I_branch = I_tail/2, W = I_branch/(0.5 J_pfT,MOS),\n"
       "A_E = I_branch/(0.75 J_pfT,HBT). The kit's ratings are hard limits (below).\n\n"
       "Corners: " << kCornerText[0] << "; " << kCornerText[1] << "; " << kCornerText[2] << ".\n\n"
       "## Measured inputs\n\n| quantity | typ | slow | fast |\n|---|---|---|---|\n";
  auto row3 = [&](const std::string& name, const std::map<std::string, double>& m, const char* f) {
    o << "| " << name;
    for (const char* k : kCorners) o << " | " << fmt(f, m.at(k));
    o << " |\n";
  };
  row3("J_pfT sg13_lv_nmos (mA/um)", in.jpk_mos, "%.3g");
  row3("fT peak sg13_lv_nmos (GHz)", in.ft_mos, "%.1f");
  row3("J_pfT npn13G2 (mA/emitter)", in.jpk_hbt_em, "%.3g");
  row3("J_pfT npn13G2 (mA/um2)", in.jpk_hbt_um2, "%.3g");
  row3("fT peak npn13G2 (GHz)", in.ft_hbt, "%.1f");
  for (const char* n : {"mos_vt", "mos_vgs_half_peak", "mos_switch_swing", "hbt_vbe_balanced", "hbt_vbe_peak",
                        "hbt_switch_swing"}) {
    o << "| " << n << " (V)";
    for (const char* k : kCorners) o << " | " << fmt("%.3f", in.level(n, k));
    o << " |\n";
  }
  o << "| VB from rg_bias_1 (V, nominal VDD)";
  for (const char* k : kCorners) o << " | " << fmt("%.3f", d.vb.at(k));
  o << " |\n| tail knee at that VB (V)";
  for (const char* k : kCorners) o << " | " << fmt("%.3f", d.knee.at(k));
  o << " |\n| tail current / design, range over VDD +-10 % and drain voltage";
  for (const char* k : kCorners) o << " | " << fmt("%.3f", d.factor_min.at(k)) << "-" << fmt("%.3f", d.factor_max.at(k));
  o << " |\n";
  for (const auto& s : in.sheet)
    if (std::fabs(s.w_um - 1.0) < 1e-9)
      o << "| " << s.resistor << " sheet resistance, w = 1 um, res_typ (ohm/sq; head " << fmt("%.1f", s.rend_ohm)
        << " ohm) | " << fmt("%.1f", s.rs_ohm_sq) << " | - | - |\n";
  o << "\n## Kit ratings (hard limits; src/tech/ratings.hpp, SG13G2_os_process_spec sections 2.1 and 3.1)\n\n"
    << "- npn13G2: ICMAX " << fmt("%.1f", rt.npn_icmax_ma_per_emitter) << " mA per emitter (AE 0.07 x 0.9 um2), at the"
    << " fast corner with the largest tail current over design the bias bench measured (x" << fmt("%.3f", d.factor_max.at("fast"))
    << " at fast; x";
  double fmax_all = 0;
  for (const auto& [k, f] : d.factor_max) fmax_all = std::max(fmax_all, f);
  o << fmt("%.3f", fmax_all) << " over all corners is used); BVceo " << fmt("%.1f", rt.npn_bvceo_v) << " V (target, the model's"
    << " vce_max; every Vce stays below it), " << fmt("%.1f", rt.npn_bvceo_min_v) << " V minimum (margin reported).\n"
    << "- sg13_lv_nmos: Vgs < " << fmt("%.2f", rt.nmos_vgs_max_v) << " V.\n"
    << "- Today's eq. (6) at J_pfT (typ) gives " << fmt("%.2f", 1.5 * in.jpk_hbt_em.at("typ")) << " mA through one emitter,"
    << " over ICMAX already at typ: eq. (6) is kept only as a lower bound on Nx; the drives set the current.\n\n";
  o << "## Bias and tails\n\n"
    << "- Tails and follower current sources are copies of rg_bias_1's reference finger: " << fmt("%.3f", d.tail_finger_w_um)
    << " x " << fmt("%.3f", d.tail_l_um) << " um, even finger counts. The bias bench's midpoint " << fmt("%.1f", d.i_finger_ma * 1e3)
    << " uA per finger over typ/slow/fast, VDD +-10 % and the tails' drain voltage is the design current: "
    << "I_tail = fingers x " << fmt("%.1f", d.i_finger_ma * 1e3) << " uA (spread +-" << fmt("%.1f", in.bias_value("spread_pct"))
    << " %, bench/bias/results/report.md).\n"
    << "- Drives (suffix grows with current):";
  for (const auto& [drive, i] : c.drive_tail_ma)
    o << " _" << drive << ": target " << fmt("%.1f", i) << " mA -> " << fmt("%.3f", d.i_drive_ma.at(drive)) << " mA ("
      << static_cast<int>(std::lround(d.i_drive_ma.at(drive) / d.i_finger_ma)) << " fingers), built for "
      << fmt("%.0f", c.drive_f_ghz.at(drive)) << " GHz;";
  o << " other cells of the set use the _1 current (2x stages twice it); the DFF slave (the '2x' stage) carries";
  for (const auto& [drive, r] : c.dff_slave_ratio) o << " " << fmt("%.1f", r) << " x the target in _" << drive << ";";
  o << " _1's 2.2: its extracted divider at 40 GHz typ FO1 reached 394 mV of the 405 mV (90 % of 450 mV) the toggle"
    << " bench asks with 2.0, 411 mV with 2.2 (R_L scaled, the same layout).\n"
    << "- Energy per bit from the design currents (hand: latch tail + half of its DFF's two clock followers, at VDD,"
    << " over the drive's rate; the extracted divider measures it):";
  for (const auto& [drive, i] : c.drive_tail_ma) {
    double ef = 0;
    for (const auto& s : d.stages)
      if (s.cell == "rg_dff_" + std::to_string(drive) && s.stage.rfind("clock followers", 0) == 0) ef = s.i_ef_ma;
    const double mw = (d.i_drive_ma.at(drive) + ef) * d.vdd;
    o << " _" << drive << ": (" << fmt("%.3f", d.i_drive_ma.at(drive)) << " + " << fmt("%.3f", ef) << ") mA x "
      << fmt("%.2f", d.vdd) << " V / " << fmt("%.0f", c.drive_f_ghz.at(drive)) << " GHz = "
      << fmt("%.3f", mw / c.drive_f_ghz.at(drive)) << " pJ/bit;";
  }
  o << "\n\n";
  o << "## Derived design values\n\n"
    << "- Emitter " << fmt("%.2f", c.emitter_we_um) << " x " << fmt("%.2f", c.emitter_le_um) << " um2 per Nx (layout);"
    << " switching nMOS fingers of " << fmt("%.2f", c.finger_w_um) << " um, clock L = " << fmt("%.2f", c.clock_l_um) << " um.\n"
    << "- Nx = max(eq. (6) at J_pfT typ, I_tail x " << fmt("%.3f", fmax_all) << " / ICMAX rounded up, the smallest Nx whose"
    << " terminal access carries I x " << fmt("%.3f", fmax_all) << " (technology table, hbt_access_capacity)).\n"
    << "- HBT-input swing: " << fmt("%.2f", c.hbt_swing_factor) << " x the worst-corner 98 % switching swing of an"
    << " HBT pair at 1.5 J_pfT, rounded up to 10 mV: " << fmt("%.2f", d.swing_hbt) << " V.\n"
    << "- MOS-input swing: dV ~ V_EFF at half peak-fT density = " << fmt("%.3f", d.v_eff_half) << " V, capped at BVceo - Vbe(follower) - "
    << fmt("%.2f", c.vce_design_margin) << " V so that a follower with its base at the low level stays below BVceo: "
    << fmt("%.2f", d.swing_mos) << " V.\n"
    << "- nMOS pairs with a tail steer 99 % of the tail at " << fmt("%.2f", d.swing_mos) << " V at every corner with that"
    << " corner's largest tail current (bias bench): J = " << fmt("%.4f", d.j_pair) << " mA/um (pair bench,"
    << " bench/ft/pair_sw.cir.in), set by the " << d.j_pair_corner << " corner; W = I_tail / J.\n"
    << "- Supply VDD = " << fmt("%.2f", d.vdd) << " V (docs/headroom.md): slow tail knee at the bias's VB + clock Vgs +"
    << " follower Vbe + half the MOS swing, over 1 - " << fmt("%.0f", c.supply_tolerance * 100) << " %.\n"
    << "- Load resistors (eq. (1)) and the 50-ohm buffer's tail aim " << fmt("%.2f", c.swing_aim_factor) << " x the stated"
    << " swing, so that the extracted cell reaches the stated swing at typ (the bias gives 3.4 % less than its midpoint"
    << " at typ, a pair steers 99 %; measured before: typ swings 1.6-4.0 % short); the stated swing stays the figure.\n"
    << "- Load resistors: rppd, widened until l >= 0.5 um (then rsil if wider than " << fmt("%.1f", c.res_w_max_um)
    << " um); width from " << fmt("%.1f", c.res_j_max_ma_um) << " mA/um (at least 0.5 um); l on the 0.005 um grid.\n\n";
  o << "## Sizes\n\n"
       "W: each switching nMOS (clock / select / lower pair), total (fingers x finger width), L = clock L. "
       "Nx: emitters of each switching HBT. R_L and resistor w/l (um): each load. Tail: current-source nMOS "
       "(fingers of the bias reference). EF: current of each emitter follower and its Nx. Fast HBT: the largest HBT "
       "current per emitter at the fast corner (limit ICMAX " << fmt("%.1f", rt.npn_icmax_ma_per_emitter) << " mA).\n\n"
       "| cell | stage | I_tail (mA) | swing (V) | W (um) | Nx | R_L (ohm) | resistor w/l | tail W (um) | EF (mA, Nx) |"
       " fast HBT (mA/emitter) | note |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : d.stages) {
    std::string rl = s.load.r_ohm > 0 ? fmt("%.1f", s.load.r_drawn_ohm) : "-";
    std::string note = s.note;
    if (s.extra.r_ohm > 0) note += std::string(s.cell == "rg_latch_1" ? "; source resistor R_T " : "; level-shift resistor ") + fmt("%.1f", s.extra.r_drawn_ohm) + " ohm " + res_text(s.extra);
    if (s.extra2.r_ohm > 0) note += "; follower pull-down " + fmt("%.1f", s.extra2.r_drawn_ohm) + " ohm " + res_text(s.extra2);
    o << "| " << s.cell << " | " << s.stage << " | " << (s.i_tail_ma > 0 && s.stage.rfind("clock followers", 0) != 0 ? fmt("%.3f", s.i_tail_ma) : "-")
      << " | " << (s.swing_v > 0 ? fmt("%.3f", s.swing_v) : "-") << " | " << mos_text(s.mos) << " | "
      << (s.nx > 0 ? std::to_string(s.nx) : "-") << " | " << rl << " | " << res_text(s.load) << " | "
      << (s.stage.rfind("clock followers", 0) == 0 ? "-" : mos_text(s.tail)) << " | "
      << (s.i_ef_ma > 0 ? fmt("%.3f", s.i_ef_ma) + ", " + std::to_string(s.nx_ef) + " (source " + mos_text(s.ef_source) + ")" : "-")
      << " | " << (s.hbt_fast_ma_per_emitter > 0 ? fmt("%.2f", s.hbt_fast_ma_per_emitter) : "-") << " | " << note << " |\n";
  }
  o << "\n## Emitter followers: sized from the capacitance they drive\n\n"
    << "Load = gate fingers x " << fmt("%.3f", d.c_finger_ff) << " fF (largest Cgg of one " << fmt("%.1f", c.finger_w_um)
    << " um finger as its own device over corners and Vgs, bench/ft gate_cap.csv) + wire x " << fmt("%.2f", in.wire_cap_ff_per_um)
    << " fF/um (Metal2 0.2 um between two neighbours at 0.21 um, extracted with klayout-pex: bench/wirecap; alone it is"
    << " about a third of that). Edge rate: the follower's current source"
    << " slews the load through the MOS swing " << fmt("%.2f", d.swing_mos) << " V within " << fmt("%.2f", c.follower_slew_fraction)
    << " of a clock period at the drive's rate: I_EF >= C dV f / " << fmt("%.2f", c.follower_slew_fraction) << ".\n\n"
    << "| cell | stage | fingers driven | wire (um) | C_load (fF) | rate (GHz) | I_EF (mA) | Nx | slew C dV / I (ps) |\n"
    << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : d.stages)
    if (s.ef_load_fingers > 0)
      o << "| " << s.cell << " | " << s.stage << " | " << s.ef_load_fingers << " | " << fmt("%.0f", s.ef_wire_um) << " | "
        << fmt("%.1f", s.ef_load_ff) << " | " << fmt("%.0f", c.drive_f_ghz.at(s.drive)) << " | " << fmt("%.3f", s.i_ef_ma) << " | "
        << s.nx_ef << " | " << fmt("%.1f", s.ef_slew_ps) << " |\n";
  // Design rules learned (measured figures behind them)
  double on_own = 0, on_ng = 0, off_own = 1e9, off_ng = 1e9;
  for (const auto& g : in.gate_cap)
    if (g.corner == "typ") {
      if (g.c_finger_ff > on_own) on_own = g.c_finger_ff, on_ng = g.c_finger_ng_ff;
      if (g.c_finger_ff < off_own) off_own = g.c_finger_ff, off_ng = g.c_finger_ng_ff;
    }
  o << "\n## Design rules learned (issue 9)\n\n"
    << "- **Model fingers as the extraction draws them.** One 1 um clock finger as its own device presents "
    << fmt("%.2f", off_own) << "-" << fmt("%.2f", on_own) << " fF (off-on, typ) against " << fmt("%.2f", off_ng) << "-"
    << fmt("%.2f", on_ng) << " fF per finger of the same fingers written as one ng = 8 device (" << fmt("%.0f", (off_own / off_ng - 1) * 100)
    << "-" << fmt("%.0f", (on_own / on_ng - 1) * 100) << " % more; bench/ft gate_cap.cir.in). The extracted netlist writes"
    << " every finger as a device, so sizing and benches use the per-device figure.\n"
    << "- **Size followers from their load, not from the tail.** A follower's falling edge is its current source"
    << " discharging the gates: slew = C dV / I. Issue 9 measured (extracted rg_latcht_1, `make latch-toggle`) a"
    << " shared clock follower of 3.86 mA driving about 150 fF (slew about " << fmt("%.0f", 150e-15 * d.swing_mos / 3.86e-3 * 1e12)
    << " ps) race through at slow, and the same cells divide up to 80 GHz typ / 50 GHz slow with the follower current doubled.\n"
    << "- **ICMAX bounds the tail, not eq. (6).** eq. (6) at the measured J_pfT gives " << fmt("%.2f", 1.5 * in.jpk_hbt_em.at("typ"))
    << " mA through one emitter (typ) and the supply-referenced mirror raised it 1.40x at fast: 5.3 mA against the"
    << " kit's " << fmt("%.1f", rt.npn_icmax_ma_per_emitter) << " mA. With rg_bias_1 the fast corner is x"
    << fmt("%.3f", d.factor_max.at("fast")) << " and every HBT here stays at or below "
    << fmt("%.2f", [&] { double w = 0; for (const auto& s : d.stages) w = std::max(w, s.hbt_fast_ma_per_emitter); return w; }())
    << " mA per emitter at fast.\n"
    << [&] {
         const auto& ac = tech::hbt_access_capacity();
         double sw = 0, ef = 0;
         int need = 0;  // the largest Nx the access alone asks for, over every stage
         for (const auto& s : d.stages) {
           if (s.nx > 0) need = std::max(need, tech::hbt_access_nx(s.i_tail_ma * fmax_all, false));
           if (s.nx_ef > 0) need = std::max(need, tech::hbt_access_nx(s.i_ef_ma * fmax_all, true));
         }
         std::string sw_at, ef_at;
         for (const auto& s : d.stages) {
           if (s.nx > 0 && s.i_tail_ma / s.nx > sw) sw = s.i_tail_ma / s.nx, sw_at = s.cell + " " + s.stage;
           if (s.nx_ef > 0 && s.i_ef_ma / s.nx_ef > ef) ef = s.i_ef_ma / s.nx_ef, ef_at = s.cell + " " + s.stage;
         }
         std::ostringstream r;
         r << "- **The layout's terminal access is a limit next to ICMAX.** What device access draws onto one npn13G2"
           << " carries at most (tests/unit/test_hbt_access.cpp places probe cells on the kit's probed footprints with a "
           << fmt("%.0f", ac.probe_budget_ma) << " mA budget per terminal and requires these numbers): a switching HBT (routed"
           << " collector: at most three rows of Via1 cuts under a Metal2 pad; emitter: Via2 array on the plate) ";
         for (std::size_t i = 0; i < ac.switching_ma.size(); ++i) r << (i ? " / " : "") << fmt("%.2f", ac.switching_ma[i]);
         r << " mA at Nx = 1/2/3/4; a follower (collector tied to VDD: Via1 rows, a Metal2 plate, a Metal1 tie within the"
           << " ring) ";
         for (std::size_t i = 0; i < ac.follower_ma.size(); ++i) r << (i ? " / " : "") << fmt("%.2f", ac.follower_ma[i]);
         r << " mA. A follower of Nx = 1 is limited to " << fmt("%.2f", ac.follower_ma[0]) << " mA at the fast corner, below"
           << " ICMAX; sizing takes the smallest Nx that carries the fast-corner current. Today's largest at fast: "
           << fmt("%.2f", sw * fmax_all) << " mA per emitter of a switching HBT (" << sw_at << "), " << fmt("%.2f", ef * fmax_all)
           << " mA per emitter of a follower (" << ef_at << "); the access alone asks for at most Nx = " << need << " in any stage. Earlier generators held 4 Via1 cuts"
           << " (1.6 mA) on an Nx = 1 strap, which is why some layouts still draw Nx = 2 where sizes.csv says 1.\n";
         return r.str();
       }()
    << "- **A bias that does not follow VDD.** rg_bias_1 (dVbe/R, PTAT over rppd) holds the tails within +-"
    << fmt("%.1f", in.bias_value("spread_pct")) << " % of the midpoint over typ/slow/fast, VDD +-10 % and drain voltage"
    << " (bench/bias). A Vbe/R reference over rppd falls at slow, where Vbe drops with temperature and rppd rises"
    << " (res_wcs); a PTAT current over rppd rises by a few % at both slow (85 C) and fast (res_bcs) and centres."
    << " The pair density is then sized for x" << fmt("%.3f", d.factor_max.at(d.j_pair_corner)) << " at " << d.j_pair_corner
    << " instead of the guessed x1.40.\n"
    << "- **Count the wire in a dense route.** A 0.2 um Metal2 wire has " << fmt("%.3f", in.wire_cap_alone_ff_per_um)
    << " fF/um alone and " << fmt("%.3f", in.wire_cap_ff_per_um) << " fF/um between two neighbours at 0.21 um (klayout-pex"
    << " 2.5D, bench/wirecap): 40 um of clock wire in a DFF adds " << fmt("%.1f", 40 * in.wire_cap_ff_per_um)
    << " fF, as much as " << fmt("%.0f", 40 * in.wire_cap_ff_per_um / d.c_finger_ff) << " clock fingers.\n"
    << "- **Put the loads over their collectors and the output pins beside them.** rg_dff_1's slave drew its loads and"
    << " Q/QN pins past the slave HBTs: 19.5 fF of extracted wire on Q and QN; with the loads over the data pair's and"
    << " hold pair's collectors 15.0 fF, and the extracted divider's swing at 40 GHz typ FO1 went from 376 to 394 mV"
    << " (405 mV asked); the slave at 2.2 x the target then gave 414 mV and 41 GHz (rg_latcht_1 the same way: 11.1 ->"
    << " 10.1 fF). The clock followers were not the limit there: twice their current moved 376 to 378 mV.\n"
    << "- **A failed simulation is not a failed rate.** rg_dff_1's slow FO1 29 GHz (below FO4 42) was ngspice stopping"
    << " (timestep too small) at 30 GHz where the start-up kick ends; with longer kick edges on retry the same cell"
    << " divides to 54 GHz slow FO1 (FO4 45 GHz): no race.\n";
  return o.str();
}

namespace {
struct Corner {
  std::string name, label;
  double vdd;
};
}  // namespace

std::string headroom_markdown(const Inputs& in, const Design& d) {
  const auto& c = d.choices;
  const auto& rt = tech::sg13g2_ratings();
  std::ostringstream o;
  const std::vector<Corner> corners = {
      {"typ", "typical (mos_tt, hbt_typ, res_typ, 27 C, VDD)", d.vdd},
      {"slow", "slow (mos_ss, hbt_wcs, res_wcs, 85 C, VDD - 10 %)", d.vdd * (1 - c.supply_tolerance)},
      {"fast", "fast (mos_ff, hbt_bcs, res_bcs, 27 C, VDD + 10 %)", d.vdd * (1 + c.supply_tolerance)}};
  double vbep_w = 0;
  for (const char* k : kCorners) vbep_w = std::max(vbep_w, in.level("hbt_vbe_peak", k));
  o << "# One supply and the headroom budget (generated)\n\n"
       "Generated by `make size` (`rulegrid size`) from the measured levels in `bench/ft/results/` and the bias in\n"
       "`bench/bias/results/`; do not edit. Hand budget at balance (zero differential input) at typ, slow and fast;\n"
       "the SPICE stack benches (`make stacks`, bench/stacks/) check it, see the end of this page.\n\n"
    << "**Supply: VDD = " << fmt("%.2f", d.vdd) << " V** (one supply for every cell), set by the latch with tail at"
    << " the slow corner and VDD - 10 %.\n\n"
    << "Levels: a CML output sits at VDD - dV/2 at balance (high VDD, low VDD - dV). HBT inputs take it directly;"
    << " nMOS inputs take it one emitter-follower Vbe lower. Rule kept by every cell: a follower output drives"
    << " only nMOS gates. (An HBT pair behind a follower, as in the paper's buffer, would see Vce = 2 Vbe + dV/2 = "
    << fmt("%.2f", 2 * vbep_w + d.swing_mos / 2) << " V > " << fmt("%.1f", rt.npn_bvceo_v)
    << " V; our buffers therefore take CML levels at the pair and put followers at the output.) Tails sit at the"
    << " VB that rg_bias_1 gives at that corner.\n\n";
  const double dvm = d.swing_mos, dvh = d.swing_hbt;
  for (const auto& k : corners) {
    const double vbeb = in.level("hbt_vbe_balanced", k.name), vbep = in.level("hbt_vbe_peak", k.name);
    const double vgs = in.level("mos_vgs_half_peak", k.name), vt = in.level("mos_vt", k.name);
    const double knee = d.knee.at(k.name);
    const double v = k.vdd;
    o << "## " << k.label << ": VDD = " << fmt("%.3f", v) << " V, VB = " << fmt("%.3f", d.vb.at(k.name)) << " V\n\n"
      << "| stack | R_L drop | HBT Vce | nMOS Vds | tail Vds | tail knee | margin | nMOS Vgs |\n"
      << "|---|---|---|---|---|---|---|---|\n";
    auto row = [&](const std::string& name, double rl, double vce, double vds, double tail, double kn, double vg) {
      const double margin = tail > 0 ? tail - kn : vds - (vg - vt);
      o << "| " << name << " | " << fmt("%.3f", rl) << " | " << fmt("%.3f", vce) << " | "
        << (vds > 0 ? fmt("%.3f", vds) : "-") << " | " << (tail > 0 ? fmt("%.3f", tail) : "-") << " | "
        << (tail > 0 ? fmt("%.3f", kn) : "-") << " | " << fmt("%+.3f", margin) << " | "
        << (vg > 0 ? fmt("%.3f", vg) : "-") << " |\n";
    };
    {
      const double out = v - dvh / 2, ed = (v - dvh / 2) - vbeb, gate = v - dvm / 2 - vbep, t = gate - vgs;
      row("latch with tail (rg_latcht_*, DFF, MUX latch)", dvh / 2, out - ed, ed - t, t, knee, vgs);
    }
    {  // latch without tail: the clock pair at the follower level as with a tail; its sources on R_T
      const double out = v - dvh / 2, ed = (v - dvh / 2) - vbeb, gate = v - dvm / 2 - vbep, t = gate - vgs;
      row("latch without tail (rg_latch_1, sources on R_T)", dvh / 2, out - ed, ed - t, 0, 0, vgs);
    }
    {
      const double out = v - dvh / 2, ed = (v - dvm / 2) - vbeb, gate = v - dvm / 2 - vbep, t = gate - vgs;
      row("XOR/AND with input follower (pair)", dvh / 2, out - ed, ed - t, t, knee, vgs);
      row("XOR/AND input follower", 0, v - gate, 0, gate - 0, knee, 0);
    }
    {
      const double e = v - dvm / 2 - vbeb;
      row("buffer pair (rg_bufclk_1, rg_bufdat_1)", dvm / 2, vbeb, 0, e, knee, 0);
      const double fe = v - dvm / 2 - vbep;
      row("buffer output follower (rg_bufdat_1)", 0, v - fe, 0, fe, knee, 0);
    }
    {
      const double e = v - dvh / 2 - vbeb;
      row("output buffer into 50 ohm (rg_bufo50_1)", dvh / 2, vbeb, 0, e, knee, 0);
    }
    o << "\nMargin: tail Vds minus the tail knee (stacks with a tail), or nMOS Vds - (Vgs - Vt) (no tail). "
         "nMOS Vgs: the clock/select gate over its source.\n\n";
  }
  o << "## Largest HBT Vce (hand estimate, worst of typ, slow and fast levels)\n\n";
  double vbes = 0;
  for (const char* k : kCorners) vbes = std::max(vbes, in.level("hbt_vbe_switched", k));
  const double ef = std::max(dvm, dvh) + vbep_w;
  o << "| device | Vce (V) | margin to " << fmt("%.1f", rt.npn_bvceo_v) << " V | margin to " << fmt("%.1f", rt.npn_bvceo_min_v)
    << " V |\n|---|---|---|---|\n"
    << "| follower, base at the low level (dV = " << fmt("%.2f", std::max(dvm, dvh)) << " V) | " << fmt("%.3f", ef)
    << " | " << fmt("%+.3f", rt.npn_bvceo_v - ef) << " | " << fmt("%+.3f", rt.npn_bvceo_min_v - ef) << " |\n"
    << "| off HBT of a pair at full swing (Vbe of the on device) | " << fmt("%.3f", vbes) << " | "
    << fmt("%+.3f", rt.npn_bvceo_v - vbes) << " | " << fmt("%+.3f", rt.npn_bvceo_min_v - vbes) << " |\n\n"
    << "Levels are referred to VDD, so a supply change moves only the tail Vds; the HBT Vce above do not grow with"
    << " VDD + 10 %. The largest nMOS Vgs is the clock gate (" << fmt("%.3f", [&] { double w = 0; for (const char* k : kCorners) w = std::max(w, in.level("mos_vgs_half_peak", k)); return w; }())
    << " V at balance) or VB (at most " << fmt("%.3f", std::max({d.vb.at("typ"), d.vb.at("slow"), d.vb.at("fast")}))
    << " V) against the " << fmt("%.2f", rt.nmos_vgs_max_v) << " V rating.\n\n";
  return o.str();
}

std::string sizes_csv(const Design& d) {
  std::ostringstream o;
  o << "cell,stage,i_tail_ma,swing_v,mos_w_um,mos_l_um,mos_ng,nx,rl_ohm,rl_kind,rl_w_um,rl_l_um,tail_w_um,tail_l_um,"
       "tail_ng,i_ef_ma,nx_ef,efsrc_w_um,efsrc_ng,extra_ohm,extra_kind,extra_w_um,extra_l_um,drive,ef_load_ff,"
       "hbt_fast_ma_per_emitter,extra2_ohm,extra2_kind,extra2_w_um,extra2_l_um\n";
  for (const auto& s : d.stages) {
    const bool ef_only = s.stage.rfind("clock followers", 0) == 0;
    const Mos tail = ef_only ? Mos{} : s.tail;
    o << s.cell << "," << s.stage << "," << fmt("%.4f", ef_only ? 0.0 : s.i_tail_ma) << "," << fmt("%.4f", s.swing_v) << ","
      << fmt("%.3f", s.mos.w_um) << "," << fmt("%.3f", s.mos.l_um) << "," << s.mos.ng << "," << s.nx << ","
      << fmt("%.2f", s.load.r_drawn_ohm) << "," << (s.load.kind.empty() ? "-" : s.load.kind) << ","
      << fmt("%.3f", s.load.w_um) << "," << fmt("%.3f", s.load.l_um) << "," << fmt("%.3f", tail.w_um) << ","
      << fmt("%.3f", tail.l_um) << "," << tail.ng << "," << fmt("%.4f", s.i_ef_ma) << "," << s.nx_ef << ","
      << fmt("%.3f", s.ef_source.w_um) << "," << s.ef_source.ng << "," << fmt("%.2f", s.extra.r_drawn_ohm) << ","
      << (s.extra.kind.empty() ? "-" : s.extra.kind) << "," << fmt("%.3f", s.extra.w_um) << ","
      << fmt("%.3f", s.extra.l_um) << "," << s.drive << "," << fmt("%.1f", s.ef_load_ff) << ","
      << fmt("%.3f", s.hbt_fast_ma_per_emitter) << "," << fmt("%.2f", s.extra2.r_drawn_ohm) << ","
      << (s.extra2.kind.empty() ? "-" : s.extra2.kind) << "," << fmt("%.3f", s.extra2.w_um) << ","
      << fmt("%.3f", s.extra2.l_um) << "\n";
  }
  return o.str();
}

std::string budget_csv(const Inputs& in, const Design& d) {
  const auto& rt = tech::sg13g2_ratings();
  std::ostringstream o;
  o << "name,value\n"
    << "vdd," << fmt("%.3f", d.vdd) << "\n"
    << "vb," << fmt("%.3f", d.vb.at("typ")) << "\n"
    << "swing_hbt," << fmt("%.3f", d.swing_hbt) << "\n"
    << "swing_mos," << fmt("%.3f", d.swing_mos) << "\n"
    << "supply_tolerance," << fmt("%.3f", d.choices.supply_tolerance) << "\n"
    << "vce_limit," << fmt("%.3f", rt.npn_bvceo_v) << "\n"
    << "vce_min_rating," << fmt("%.3f", rt.npn_bvceo_min_v) << "\n"
    << "vgs_limit," << fmt("%.3f", rt.nmos_vgs_max_v) << "\n"
    << "icmax_ma_per_emitter," << fmt("%.3f", rt.npn_icmax_ma_per_emitter) << "\n"
    << "mos_vt," << fmt("%.3f", in.level("mos_vt", "typ")) << "\n"
    << "tail_tolerance," << fmt("%.3f", d.choices.tail_tolerance) << "\n"
    << "liberty_resim_tolerance," << fmt("%.3f", tech::check_limits().liberty_resim_tolerance) << "\n"
    << "unmet_cover_tolerance," << fmt("%.3f", tech::check_limits().unmet_cover_tolerance) << "\n"
    << "eye_min_fraction," << fmt("%.3f", tech::check_limits().eye_min_fraction) << "\n";
  for (const char* k : kCorners)
    o << "pair_current_factor_" << k << "," << fmt("%.3f", d.factor_max.at(k)) << "\n";
  // The clock emitter follower that drives follower-level inputs (nMOS gates): the current-budget bench
  // (bench/budget) drives a cell's follower-level pins through one such follower (the _1 DFF's).
  for (const auto& s : d.stages)
    if (s.stage.rfind("clock followers", 0) == 0 && s.i_ef_ma > 0) {
      o << "follower_drive_ma," << fmt("%.4f", s.i_ef_ma) << "\n"
        << "follower_drive_nx," << s.nx_ef << "\n";
      break;
    }
  return o.str();
}

}  // namespace rulegrid::sizing
