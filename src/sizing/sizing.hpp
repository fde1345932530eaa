#pragma once
// Sizing of the CML cell set from measured peak-fT current densities (issue 3).
// Method of the reference paper (docs/reference/000_*.txt): swing dV = I_tail * R_L (eq. 1),
// I_tail = W * J_pfT,MOS (eq. 5), I_tail = 1.5 * A_E * J_pfT,HBT (eq. 6), and for the latch
// without tail source I_branch = I_tail / 2, W = I_branch / (0.5 J_pfT,MOS), A_E = I_branch / (0.75 J_pfT,HBT).
// Every number that is not a measured input is a named design choice in DesignChoices.
#include <map>
#include <string>
#include <vector>

namespace rulegrid::sizing {

// Measured inputs (bench/ft/results, written by bench/ft/extract.py).
struct SheetRow {
  std::string resistor;  // rppd or rsil
  double w_um = 0;
  double rs_ohm_sq = 0;
  double rend_ohm = 0;
};
struct TailRow {
  std::string corner;
  double vgs = 0, j_ma_um = 0, knee_v = 0;
};
struct Inputs {
  std::map<std::string, double> jpk_mos;      // corner -> mA/um
  std::map<std::string, double> jpk_hbt_em;   // corner -> mA per emitter (Nx = 1)
  std::map<std::string, double> jpk_hbt_um2;  // corner -> mA/um2
  std::map<std::string, double> ft_mos, ft_hbt;  // corner -> GHz
  std::map<std::string, double> levels;       // "name/corner" -> V
  std::vector<TailRow> tail;
  std::vector<SheetRow> sheet;
  // nMOS pair in the stack (bench/ft/pair_sw.cir.in): corner -> (pair density mA/um, 99 % switching voltage V)
  std::map<std::string, std::vector<std::pair<double, double>>> pair;
  double level(const std::string& name, const std::string& corner) const;
};
Inputs load_inputs(const std::string& dir);

// Design choices (not measurements); each is stated in docs/sizing.md.
struct DesignChoices {
  double emitter_le_um = 0.9, emitter_we_um = 0.07;  // kept by the layout (kit notes)
  double finger_w_um = 1.0;        // switching nMOS finger width, as in the fT bench
  double tail_finger_w_um = 4.0;   // tail / current-source nMOS finger width
  double clock_l_um = 0.13, tail_l_um = 0.5;
  double hbt_swing_factor = 1.25;  // swing over the measured 98 % switching swing of an HBT pair
  double vce_limit = 1.6;          // npn13G2 BVceo target (model vce_max)
  double vce_min_rating = 1.4;     // BVceo minimum
  double icmax_ma = 3.5;           // npn13G2 ICMAX per Nx=1 emitter, 0.07 x 0.9 um2 (SG13G2_os_process_spec 3.1)
  double vce_design_margin = 0.20; // kept below vce_limit by the emitter followers
  double tail_knee_target = 0.40;  // largest tail saturation knee accepted (V, slow corner)
  double supply_tolerance = 0.10;
  double res_j_max_ma_um = 0.6;    // resistor current per um of width: the rppd PCell's Imax (0.6 mA at w = 1 um)
  double res_w_max_um = 24.0;      // widest load resistor (drawn across the row, w along x)
  double r_ext_ohm = 50.0;         // output load and termination
  double vgs_limit = 1.65;
  // Tail current of a stack at each corner over its design value, for the non-regenerative nMOS pairs (XOR,
  // AND, selectors): the mirror is referenced to the supply, so VDD + 10 % with ff devices raises it; the
  // stack benches measure it (and fail if the XOR tail exceeds it).
  std::map<std::string, double> pair_current_factor = {{"typ", 1.10}, {"slow", 1.0}, {"fast", 1.40}};
};

struct Resistor {
  std::string kind;  // rppd or rsil
  double r_ohm = 0, w_um = 0, l_um = 0, r_drawn_ohm = 0;
};
struct Mos {
  double w_um = 0, l_um = 0;
  int ng = 0;
};
struct Stage {
  std::string cell, stage, note;
  double i_tail_ma = 0;      // tail (or sum of the two branches)
  double swing_v = 0;        // I_tail * R_L with the drawn resistor
  Mos mos;                   // switching nMOS (each device of the pair)
  Mos tail;                  // tail / current-source nMOS (w = 0: none)
  int nx = 0;                // HBT emitters of each switching HBT
  Resistor load;             // R_L (each side)
  double i_ef_ma = 0;        // emitter-follower current (each follower), 0: none
  int nx_ef = 0;
  Mos ef_source;             // follower current source
  Resistor extra;            // level-shift or reference resistor, r_ohm = 0: none
};

struct Design {
  DesignChoices choices;
  double vdd = 0;
  double swing_hbt = 0, swing_mos = 0, swing_mos_wanted = 0, v_eff_half = 0;
  double i_unit_ma = 0;  // 1x tail current: eq. (6) with one emitter
  double vb = 0, j_tail = 0, knee_tail_slow = 0;
  double j_pair = 0;             // design density of a non-regenerative nMOS pair (mA/um)
  std::string j_pair_corner;     // corner that sets it
  std::vector<Stage> stages;
};

Design size_all(const Inputs& in, const DesignChoices& choices = {});
Resistor make_resistor(const Inputs& in, const DesignChoices& c, double r_ohm, double i_ma);
Mos make_mos(double finger_w_um, double w_um, double l_um);
// Largest pair density whose 99 % switching voltage at `corner` is within dv (linear interpolation).
double pair_density(const Inputs& in, const std::string& corner, double dv);

std::string sizing_markdown(const Inputs& in, const Design& d);
std::string headroom_markdown(const Inputs& in, const Design& d);
std::string sizes_csv(const Design& d);
std::string budget_csv(const Inputs& in, const Design& d);

double round_to(double x, double grid);
double ceil_to(double x, double grid);
double floor_to(double x, double grid);

}  // namespace rulegrid::sizing
