#include "sizing/sizing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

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

Inputs load_inputs(const std::string& dir) {
  Inputs in;
  const std::string peak = dir + "/peak_ft.csv";
  read_csv(peak, "device,corner,j_peak,unit,ft_peak_ghz", [&](const std::vector<std::string>& f, int n) {
    const double j = number(peak, n, f[2]), ft = number(peak, n, f[4]);
    if (f[1] != "typ" && f[1] != "slow") throw InputError(peak, n, "corner must be typ or slow");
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
  for (const char* c : {"typ", "slow"})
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

Design size_all(const Inputs& in, const DesignChoices& c) {
  Design d;
  d.choices = c;
  const double ae = c.emitter_le_um * c.emitter_we_um;
  const double jmos = in.jpk_mos.at("typ");            // mA/um
  const double jhbt = in.jpk_hbt_um2.at("typ") * ae;   // mA per emitter of the drawn size
  auto worst = [&](const std::string& name) { return std::max(in.level(name, "typ"), in.level(name, "slow")); };

  // Swings. HBT pair: measured 98 % switching swing (incl. R_E drop), worst corner, times a factor.
  d.swing_hbt = ceil_to(worst("hbt_switch_swing") * c.hbt_swing_factor, 0.01);
  // MOS pair: the paper's practice, dV ~ V_EFF at half peak-fT density ...
  d.v_eff_half = std::max(in.level("mos_vgs_half_peak", "typ") - in.level("mos_vt", "typ"),
                          in.level("mos_vgs_half_peak", "slow") - in.level("mos_vt", "slow"));
  d.swing_mos_wanted = ceil_to(d.v_eff_half, 0.01);
  // ... capped so that an emitter follower with its base at the low level (Vce = dV + Vbe) stays below BVceo.
  const double cap = floor_to(c.vce_limit - worst("hbt_vbe_peak") - c.vce_design_margin, 0.01);
  d.swing_mos = std::min(d.swing_mos_wanted, cap);

  // Unit tail current, eq. (6) with the smallest HBT (one emitter).
  d.i_unit_ma = 1.5 * jhbt;

  // Tail source: the largest gate voltage whose slow-corner knee stays within the target.
  const TailRow* pick = nullptr;
  for (const auto& t : in.tail)
    if (t.corner == "slow" && t.knee_v <= c.tail_knee_target + 1e-9 && (!pick || t.vgs > pick->vgs)) pick = &t;
  if (!pick) throw std::runtime_error("no tail bias point with a knee below the target");
  d.vb = pick->vgs;
  d.knee_tail_slow = pick->knee_v;
  for (const auto& t : in.tail)
    if (t.corner == "typ" && std::fabs(t.vgs - d.vb) < 1e-9) d.j_tail = t.j_ma_um;
  if (d.j_tail <= 0) throw std::runtime_error("tail_dc.csv: no typ row at the chosen Vgs");

  // One supply: the latch with tail is the tallest stack. At the slow corner and supply - 10 %:
  // tail knee + clock Vgs (half peak density) + clock follower Vbe + half the clock swing.
  const double need = d.knee_tail_slow + worst("mos_vgs_half_peak") + worst("hbt_vbe_peak") + d.swing_mos / 2;
  d.vdd = ceil_to(need / (1.0 - c.supply_tolerance), 0.05);

  // nMOS pair density (every pair with a tail): the largest J for which J x (corner tail factor) switches 99 % at
  // swing_mos at every measured corner.
  d.j_pair = 1e9;
  for (const auto& [corner, factor] : c.pair_current_factor) {
    const double j = pair_density(in, corner, d.swing_mos) / factor;
    if (j < d.j_pair) {
      d.j_pair = j;
      d.j_pair_corner = corner;
    }
  }
  auto nx_for = [&](double i_tail) { return std::max(1, ceil_int(i_tail / (1.5 * jhbt) - 1e-6)); };
  auto stage = [&](const std::string& cell, const std::string& st, double i_tail, double swing, bool mos_pair,
                   double i_ef, const std::string& note) {
    Stage s;
    s.cell = cell;
    s.stage = st;
    s.note = note;
    s.i_tail_ma = i_tail;
    if (i_tail > 0) {
      // Every nMOS pair with a tail (latch clock pairs included) must switch fully with the capped swing:
      // its density is the measured one at which the pair steers 99 % of the tail at the MOS-input swing, at
      // every corner with that corner's tail current (d.j_pair, below). eq. (5) at J_pfT leaves a latch's clock
      // pair steering ~77 % at 0.45 V, and the extracted rg_latcht_1 then did not hold (make latch-bits).
      if (mos_pair) s.mos = make_mos(c.finger_w_um, i_tail / d.j_pair, c.clock_l_um);
      s.nx = nx_for(i_tail);                                           // eq. (6)
      s.load = make_resistor(in, c, swing / i_tail * 1e3, i_tail);       // eq. (1)
      s.swing_v = i_tail * s.load.r_drawn_ohm / 1e3;
      s.tail = make_mos(c.tail_finger_w_um, i_tail / d.j_tail, c.tail_l_um);
    }
    if (i_ef > 0) {
      s.i_ef_ma = i_ef;
      s.nx_ef = std::max(1, ceil_int(i_ef / jhbt - 1e-6));  // follower at or below peak-fT density
      s.ef_source = make_mos(c.tail_finger_w_um, i_ef / d.j_tail, c.tail_l_um);
    }
    return s;
  };
  const double i1 = d.i_unit_ma, i2 = 2 * d.i_unit_ma;
  auto& v = d.stages;
  v.push_back(stage("rg_latcht_1", "latch", i1, d.swing_hbt, true, 0, "drives an HBT data pair"));
  {
    // Latch without tail source: two branches of I_tail/2 to ground; W = I_branch / (0.5 J_pfT),
    // A_E = I_branch / (0.75 J_pfT). The clock follower adds a level-shift resistor so the clock gate sits at
    // Vgs(J_pfT / 2) above ground from the one supply.
    Stage s = stage("rg_latch_1", "latch (no tail)", i1, d.swing_hbt, true, i1 / 2, "two branches of I_tail/2");
    const double ib = i1 / 2;
    s.mos = make_mos(c.finger_w_um, ib / (0.5 * jmos), c.clock_l_um);
    s.nx = std::max(1, ceil_int(ib / (0.75 * jhbt) - 1e-6));
    s.tail = Mos{};
    const double gate = d.vdd - d.swing_mos / 2 - in.level("hbt_vbe_peak", "typ");
    const double shift = gate - in.level("mos_vgs_half_peak", "typ");
    s.extra = make_resistor(in, c, shift / s.i_ef_ma * 1e3, s.i_ef_ma);
    v.push_back(s);
  }
  v.push_back(stage("rg_dff_1", "master (1x)", i1, d.swing_hbt, true, 0, "drives the slave's HBT data pair"));
  v.push_back(stage("rg_dff_1", "slave (2x)", i2, d.swing_mos, true, 0, "drives MOS inputs through followers"));
  v.push_back(stage("rg_dff_1", "clock followers (shared)", 0, 0, false, i2 / 2, "one pair for both latches"));
  v.push_back(stage("rg_xor2_1", "xor", i1, d.swing_hbt, true, i1 / 2, "input follower on B (level shift)"));
  v.push_back(stage("rg_and2_1", "and", i1, d.swing_hbt, true, i1 / 2, "input follower on B (level shift)"));
  v.push_back(stage("rg_sel2_1", "selector (2x)", i2, d.swing_hbt, true, 0, "drives the output buffer"));
  v.push_back(stage("rg_mux2_1", "latch", i1, d.swing_mos, true, 0, "swing of the DFF slave (other input)"));
  v.push_back(stage("rg_mux2_1", "selector (2x)", i2, d.swing_hbt, true, i2 / 2, "clock followers shared"));
  v.push_back(stage("rg_bufclk_1", "clock buffer (2x)", i2, d.swing_mos, false, 0,
                    "HBT pair; drives the DFFs' clock followers"));
  v.push_back(stage("rg_bufdat_1", "data buffer", i1, d.swing_mos, false, i1 / 2, "HBT pair + output followers"));
  {
    // 50-ohm output buffer: on-chip 50 ohm in parallel with the external 50 ohm; swing of an HBT input.
    const double rl = c.r_ext_ohm / 2;
    const double it = d.swing_hbt / rl * 1e3;
    Stage s = stage("rg_bufo50_1", "output buffer", it, d.swing_hbt, false, 0, "R_L = 50 on chip || 50 external");
    s.load = make_resistor(in, c, c.r_ext_ohm, it);
    s.swing_v = it * (s.load.r_drawn_ohm * c.r_ext_ohm / (s.load.r_drawn_ohm + c.r_ext_ohm)) / 1e3;
    v.push_back(s);
  }
  {
    Stage s;
    s.cell = "rg_bias_1";
    s.stage = "mirror reference";
    s.note = "diode nMOS = 1x tail device, VB on the Metal2 bias track";
    s.i_tail_ma = i1;
    s.tail = make_mos(c.tail_finger_w_um, i1 / d.j_tail, c.tail_l_um);
    s.extra = make_resistor(in, c, (d.vdd - d.vb) / i1 * 1e3, i1);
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
}  // namespace

std::string sizing_markdown(const Inputs& in, const Design& d) {
  const auto& c = d.choices;
  std::ostringstream o;
  o << "# Cell sizing (generated)\n\n"
       "Generated by `make size` (`rulegrid size --inputs bench/ft/results`); do not edit. Inputs are the measured\n"
       "tables in `bench/ft/results/` (`make ft`): peak-fT densities, bias levels, tail-device curves and sheet\n"
       "resistance. Method of the reference paper (docs/reference/000_552d5baa5160c8a2.txt): eq. (1) dV = I_tail R_L,\n"
       "eq. (5) I_tail = W J_pfT,MOS, eq. (6) I_tail = 1.5 A_E J_pfT,HBT; latch without tail source: I_branch =\n"
       "I_tail/2, W = I_branch/(0.5 J_pfT,MOS), A_E = I_branch/(0.75 J_pfT,HBT).\n\n"
       "## Measured inputs (typ: mos_tt/hbt_typ/res_typ 27 C; slow: mos_ss/hbt_wcs 85 C)\n\n"
       "| quantity | typ | slow |\n|---|---|---|\n";
  o << "| J_pfT sg13_lv_nmos (mA/um) | " << fmt("%.3g", in.jpk_mos.at("typ")) << " | "
    << fmt("%.3g", in.jpk_mos.at("slow")) << " |\n";
  o << "| fT peak sg13_lv_nmos (GHz) | " << fmt("%.1f", in.ft_mos.at("typ")) << " | "
    << fmt("%.1f", in.ft_mos.at("slow")) << " |\n";
  o << "| J_pfT npn13G2 (mA/emitter) | " << fmt("%.3g", in.jpk_hbt_em.at("typ")) << " | "
    << fmt("%.3g", in.jpk_hbt_em.at("slow")) << " |\n";
  o << "| J_pfT npn13G2 (mA/um2) | " << fmt("%.3g", in.jpk_hbt_um2.at("typ")) << " | "
    << fmt("%.3g", in.jpk_hbt_um2.at("slow")) << " |\n";
  o << "| fT peak npn13G2 (GHz) | " << fmt("%.1f", in.ft_hbt.at("typ")) << " | "
    << fmt("%.1f", in.ft_hbt.at("slow")) << " |\n";
  for (const char* n : {"mos_vt", "mos_vgs_half_peak", "mos_switch_swing", "hbt_vbe_balanced", "hbt_vbe_peak",
                        "hbt_switch_swing"})
    o << "| " << n << " (V) | " << fmt("%.3f", in.level(n, "typ")) << " | " << fmt("%.3f", in.level(n, "slow"))
      << " |\n";
  for (const auto& s : in.sheet)
    if (std::fabs(s.w_um - 1.0) < 1e-9)
      o << "| " << s.resistor << " sheet resistance, w = 1 um (ohm/sq; head " << fmt("%.1f", s.rend_ohm)
        << " ohm) | " << fmt("%.1f", s.rs_ohm_sq) << " | - |\n";
  o << "\n## Derived design values\n\n"
    << "- Sizing uses the typ densities. Emitter " << fmt("%.2f", c.emitter_we_um) << " x "
    << fmt("%.2f", c.emitter_le_um) << " um2 per Nx (layout), nMOS fingers of about " << fmt("%.2f", c.finger_w_um)
    << " um (as in the fT bench; tail fingers about " << fmt("%.2f", c.tail_finger_w_um) << " um), clock L = " << fmt("%.2f", c.clock_l_um) << " um, tail L = "
    << fmt("%.2f", c.tail_l_um) << " um.\n"
    << "- Unit (1x) tail current, eq. (6) with one emitter: I = 1.5 x " << fmt("%.3g", in.jpk_hbt_em.at("typ"))
    << " mA = " << fmt("%.3f", d.i_unit_ma) << " mA; 2x stages carry twice that.\n"
    << "- HBT-input swing: " << fmt("%.2f", c.hbt_swing_factor) << " x the worst-corner 98 % switching swing of an"
    << " HBT pair at 1.5 J_pfT, rounded up to 10 mV: " << fmt("%.2f", d.swing_hbt) << " V.\n"
    << "- MOS-input swing: the paper's practice dV ~ V_EFF at half peak-fT density = "
    << fmt("%.3f", d.v_eff_half) << " V, capped at vce_max - Vbe(follower) - " << fmt("%.2f", c.vce_design_margin)
    << " V so that a follower with its base at the low level stays below BVceo: " << fmt("%.2f", d.swing_mos)
    << " V" << (d.swing_mos < d.swing_mos_wanted ? " (capped: the clock pair steers less than all of the tail)" : "")
    << ".\n"
    << "- nMOS pairs with a tail (latch clock pairs, XOR/AND lower pair, selectors) must steer all of the tail with"
    << " the capped swing: a gate's leak goes straight into the output (twice: it subtracts from one side and adds"
    << " to the other), and a latch whose clock pair steered ~77 % at eq. (5)'s J_pfT did not hold in the extracted"
    << " simulation (the leaking data pair overrode the hold pair). Their density comes from the pair"
    << " bench (bench/ft/pair_sw.cir.in: the pair in the stack, source on an ideal tail, so with body effect):"
    << " the largest J that steers 99 % of the tail at " << fmt("%.2f", d.swing_mos) << " V with each corner's"
    << " tail current (x";
  for (const auto& [corner, f] : c.pair_current_factor) o << " " << fmt("%.2f", f) << " " << corner;
  o << "; the supply-referenced mirror rises at the fast corner, measured by the stack benches): J = "
    << fmt("%.4f", d.j_pair) << " mA/um, set by the " << d.j_pair_corner << " corner.\n"
    << "- Tail/mirror gate VB = " << fmt("%.3f", d.vb) << " V: the highest Vgs whose slow-corner knee (" << fmt("%.2f", d.knee_tail_slow)
    << " V) is within " << fmt("%.2f", c.tail_knee_target) << " V; tail density " << fmt("%.3g", d.j_tail)
    << " mA/um (typ).\n"
    << "- Supply VDD = " << fmt("%.2f", d.vdd) << " V (see docs/headroom.md).\n"
    << "- Load resistors: rppd, widened until l >= 0.5 um (then rsil if wider than " << fmt("%.1f", c.res_w_max_um)
    << " um); width from " << fmt("%.1f", c.res_j_max_ma_um)
    << " mA/um (at least 0.5 um); l on the 0.005 um grid. Swing below uses the drawn resistor.\n"
    << "- Followers carry I_tail/2 of the stage they drive, at or below peak-fT density; their current sources"
    << " and all tails are the tail device at VB.\n\n";
  o << "## Sizes\n\n"
       "W: each switching nMOS (clock / select / lower pair), total (fingers x finger width), L = clock L. "
       "Nx: emitters of each switching HBT. R_L and resistor w/l (um): each load. Tail: current-source nMOS. "
       "EF: current of each emitter follower and its Nx.\n\n"
       "| cell | stage | I_tail (mA) | swing (V) | W (um) | Nx | R_L (ohm) | resistor w/l | tail W (um) | EF (mA, Nx) | note |\n"
       "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : d.stages) {
    std::string rl = s.load.r_ohm > 0 ? fmt("%.1f", s.load.r_drawn_ohm) : "-";
    std::string res = res_text(s.load);
    std::string note = s.note;
    if (s.extra.r_ohm > 0) {
      note += std::string("; ") + (s.cell == "rg_bias_1" ? "reference" : "level-shift") + " resistor " +
              fmt("%.1f", s.extra.r_drawn_ohm) + " ohm " + res_text(s.extra);
    }
    o << "| " << s.cell << " | " << s.stage << " | " << (s.i_tail_ma > 0 ? fmt("%.3f", s.i_tail_ma) : "-") << " | "
      << (s.swing_v > 0 ? fmt("%.3f", s.swing_v) : "-") << " | " << mos_text(s.mos) << " | "
      << (s.nx > 0 ? std::to_string(s.nx) : "-") << " | " << rl << " | " << res << " | " << mos_text(s.tail)
      << " | " << (s.i_ef_ma > 0 ? fmt("%.3f", s.i_ef_ma) + ", " + std::to_string(s.nx_ef) : "-") << " | " << note
      << " |\n";
  }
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
  std::ostringstream o;
  const std::vector<Corner> corners = {
      {"typ", "typical (mos_tt, hbt_typ, res_typ, 27 C, VDD)", d.vdd},
      {"slow", "slow (mos_ss, hbt_wcs, res_wcs, 85 C, VDD - 10 %)", d.vdd * (1 - c.supply_tolerance)}};
  o << "# One supply and the headroom budget (generated)\n\n"
       "Generated by `make size` (`rulegrid size`) from the measured levels in `bench/ft/results/`; do not edit.\n"
       "Hand budget at balance (zero differential input); the SPICE stack benches (`make stacks`, bench/stacks/)\n"
       "check it and add the fast corner, see the end of this page.\n\n"
    << "**Supply: VDD = " << fmt("%.2f", d.vdd) << " V** (one supply for every cell), set by the latch with tail at"
    << " the slow corner and VDD - 10 %.\n\n"
    << "Levels: a CML output sits at VDD - dV/2 at balance (high VDD, low VDD - dV). HBT inputs take it directly;"
    << " nMOS inputs take it one emitter-follower Vbe lower. Rule kept by every cell: a follower output drives"
    << " only nMOS gates. (An HBT pair behind a follower, as in the paper's buffer, would see Vce = 2 Vbe + dV/2 = "
    << fmt("%.2f", 2 * std::max(in.level("hbt_vbe_peak", "typ"), in.level("hbt_vbe_peak", "slow")) + d.swing_mos / 2)
    << " V > " << fmt("%.1f", c.vce_limit) << " V; our buffers therefore take CML levels at the pair and put"
    << " followers at the output.)\n\n";
  const double dvm = d.swing_mos, dvh = d.swing_hbt;
  for (const auto& k : corners) {
    const double vbeb = in.level("hbt_vbe_balanced", k.name), vbep = in.level("hbt_vbe_peak", k.name);
    const double vgs = in.level("mos_vgs_half_peak", k.name), vt = in.level("mos_vt", k.name);
    double knee = 0;
    for (const auto& t : in.tail)
      if (t.corner == k.name && std::fabs(t.vgs - d.vb) < 1e-9) knee = t.knee_v;
    const double v = k.vdd;
    o << "## " << k.label << ": VDD = " << fmt("%.3f", v) << " V\n\n"
      << "| stack | R_L drop | HBT Vce | nMOS Vds | tail Vds | tail knee | margin | nMOS Vgs |\n"
      << "|---|---|---|---|---|---|---|---|\n";
    auto row = [&](const std::string& name, double rl, double vce, double vds, double tail, double kn, double vg) {
      const double margin = tail > 0 ? tail - kn : vds - (vg - vt);
      o << "| " << name << " | " << fmt("%.3f", rl) << " | " << fmt("%.3f", vce) << " | "
        << (vds > 0 ? fmt("%.3f", vds) : "-") << " | " << (tail > 0 ? fmt("%.3f", tail) : "-") << " | "
        << (tail > 0 ? fmt("%.3f", kn) : "-") << " | " << fmt("%+.3f", margin) << " | "
        << (vg > 0 ? fmt("%.3f", vg) : "-") << " |\n";
    };
    {  // latch with tail: data HBT on top of the clock nMOS on top of the tail; clock from a follower
      const double out = v - dvh / 2, ed = (v - dvh / 2) - vbeb, gate = v - dvm / 2 - vbep, t = gate - vgs;
      row("latch with tail (rg_latcht_1, DFF, MUX latch)", dvh / 2, out - ed, ed - t, t, knee, vgs);
    }
    {  // latch without tail: clock gate held at Vgs(J/2) above ground by the level-shift follower at nominal
       // supply; a supply change moves it 1:1.
      const double out = v - dvh / 2, ed = out - vbeb, gate = vgs + (v - d.vdd);
      row("latch without tail (rg_latch_1)", dvh / 2, out - ed, ed, 0, 0, gate);
    }
    {  // XOR/AND: upper HBT pairs, lower nMOS pair from the input follower, tail
      const double out = v - dvh / 2, ed = (v - dvm / 2) - vbeb, gate = v - dvm / 2 - vbep, t = gate - vgs;
      row("XOR/AND with input follower (pair)", dvh / 2, out - ed, ed - t, t, knee, vgs);
      row("XOR/AND input follower", 0, v - gate, 0, gate - 0, knee, 0);
    }
    {  // buffer: HBT pair at CML input level on a tail; output followers on a current source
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
  // Largest Vce (hand): follower with its base at the low level of the largest swing; off HBT of a pair.
  o << "## Largest HBT Vce (hand estimate, worst of typ and slow levels)\n\n";
  const double vbep = std::max(in.level("hbt_vbe_peak", "typ"), in.level("hbt_vbe_peak", "slow"));
  const double vbes = std::max(in.level("hbt_vbe_switched", "typ"), in.level("hbt_vbe_switched", "slow"));
  const double ef = std::max(dvm, dvh) + vbep;
  o << "| device | Vce (V) | margin to " << fmt("%.1f", c.vce_limit) << " V | margin to " << fmt("%.1f", c.vce_min_rating)
    << " V |\n|---|---|---|---|\n"
    << "| follower, base at the low level (dV = " << fmt("%.2f", std::max(dvm, dvh)) << " V) | " << fmt("%.3f", ef)
    << " | " << fmt("%+.3f", c.vce_limit - ef) << " | " << fmt("%+.3f", c.vce_min_rating - ef) << " |\n"
    << "| off HBT of a pair at full swing (Vbe of the on device) | " << fmt("%.3f", vbes) << " | "
    << fmt("%+.3f", c.vce_limit - vbes) << " | " << fmt("%+.3f", c.vce_min_rating - vbes) << " |\n\n"
    << "Levels are referred to VDD, so a supply change moves only the tail Vds; the HBT Vce above do not grow with"
    << " VDD + 10 %. The largest nMOS Vgs is the tail/mirror VB or the clock gate (" << fmt("%.3f", d.vb) << " V and "
    << fmt("%.3f", std::max(in.level("mos_vgs_half_peak", "typ"), in.level("mos_vgs_half_peak", "slow")))
    << " V at balance) against the " << fmt("%.2f", c.vgs_limit) << " V rating.\n\n";
  return o.str();
}

std::string sizes_csv(const Design& d) {
  std::ostringstream o;
  o << "cell,stage,i_tail_ma,swing_v,mos_w_um,mos_l_um,mos_ng,nx,rl_ohm,rl_kind,rl_w_um,rl_l_um,tail_w_um,tail_l_um,"
       "tail_ng,i_ef_ma,nx_ef,efsrc_w_um,efsrc_ng,extra_ohm,extra_kind,extra_w_um,extra_l_um\n";
  for (const auto& s : d.stages) {
    o << s.cell << "," << s.stage << "," << fmt("%.4f", s.i_tail_ma) << "," << fmt("%.4f", s.swing_v) << ","
      << fmt("%.3f", s.mos.w_um) << "," << fmt("%.3f", s.mos.l_um) << "," << s.mos.ng << "," << s.nx << ","
      << fmt("%.2f", s.load.r_drawn_ohm) << "," << (s.load.kind.empty() ? "-" : s.load.kind) << ","
      << fmt("%.3f", s.load.w_um) << "," << fmt("%.3f", s.load.l_um) << "," << fmt("%.3f", s.tail.w_um) << ","
      << fmt("%.3f", s.tail.l_um) << "," << s.tail.ng << "," << fmt("%.4f", s.i_ef_ma) << "," << s.nx_ef << ","
      << fmt("%.3f", s.ef_source.w_um) << "," << s.ef_source.ng << "," << fmt("%.2f", s.extra.r_drawn_ohm) << ","
      << (s.extra.kind.empty() ? "-" : s.extra.kind) << "," << fmt("%.3f", s.extra.w_um) << ","
      << fmt("%.3f", s.extra.l_um) << "\n";
  }
  return o.str();
}

std::string budget_csv(const Inputs& in, const Design& d) {
  std::ostringstream o;
  o << "name,value\n"
    << "vdd," << fmt("%.3f", d.vdd) << "\n"
    << "vb," << fmt("%.3f", d.vb) << "\n"
    << "swing_hbt," << fmt("%.3f", d.swing_hbt) << "\n"
    << "swing_mos," << fmt("%.3f", d.swing_mos) << "\n"
    << "supply_tolerance," << fmt("%.3f", d.choices.supply_tolerance) << "\n"
    << "vce_limit," << fmt("%.3f", d.choices.vce_limit) << "\n"
    << "vce_min_rating," << fmt("%.3f", d.choices.vce_min_rating) << "\n"
    << "vgs_limit," << fmt("%.3f", d.choices.vgs_limit) << "\n"
    << "mos_vt," << fmt("%.3f", in.level("mos_vt", "typ")) << "\n";
  for (const auto& [corner, f] : d.choices.pair_current_factor)
    o << "pair_current_factor_" << corner << "," << fmt("%.3f", f) << "\n";
  return o.str();
}

}  // namespace rulegrid::sizing
