#pragma once
// Sizing of the CML cell set, v2 (issue 9), from measured inputs.
// Method of the reference paper (docs/reference/000_*.txt): swing dV = I_tail * R_L (eq. 1),
// I_tail = W * J (eq. 5; J for pairs with a tail is the measured density that steers 99 % at the MOS swing),
// A_E = I_tail / (1.5 J_pfT,HBT) (eq. 6), and for the latch without tail source I_branch = I_tail / 2,
// W = I_branch / (0.5 J_pfT,MOS), A_E = I_branch / (0.75 J_pfT,HBT).
// v2: the kit's ratings are hard limits (tech/ratings.hpp): every HBT's current at the fast corner <= ICMAX x Nx,
// Vce < BVceo, nMOS Vgs < 1.65 V; tails are copies of rg_bias_1's reference finger and carry the current the bias
// bench measured (bench/bias/results/bias_summary.csv); two drives (_1 near 1 mA, _2 near 2 mA); emitter
// followers sized from the gate capacitance they drive (bench/ft gate_cap.csv: fingers as separate devices, as
// the extraction writes them) plus wire, for a stated edge rate.
// Every number that is not a measured input or a kit rating is a named design choice in DesignChoices.
#include <map>
#include <string>
#include <vector>

namespace rulegrid::sizing {

// Measured inputs (bench/ft/results, written by bench/ft/extract.py; bench/bias/results by bench/bias/bias.py).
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
struct GateCapRow {
  std::string corner;
  double vgs = 0, c_finger_ff = 0, c_finger_ng_ff = 0;  // one 1 um finger as its own device / as one of ng = 8
};
struct Inputs {
  std::map<std::string, double> jpk_mos;      // corner -> mA/um
  std::map<std::string, double> jpk_hbt_em;   // corner -> mA per emitter (Nx = 1)
  std::map<std::string, double> jpk_hbt_um2;  // corner -> mA/um2
  std::map<std::string, double> ft_mos, ft_hbt;  // corner -> GHz
  std::map<std::string, double> levels;       // "name/corner" -> V
  std::vector<TailRow> tail;
  std::vector<SheetRow> sheet;
  std::vector<GateCapRow> gate_cap;
  // nMOS pair in the stack (bench/ft/pair_sw.cir.in): corner -> (pair density mA/um, 99 % switching voltage V)
  std::map<std::string, std::vector<std::pair<double, double>>> pair;
  double wire_cap_ff_per_um = 0;  // bench/wirecap/results/wire_cap.csv: Metal2 0.2 um between two neighbours
  double wire_cap_alone_ff_per_um = 0;  // the same wire alone
  // rg_bias_1 bench summary (bench/bias/results/bias_summary.csv): name -> value
  std::map<std::string, double> bias;
  // rg_bias_1 bench table (bias_tail.csv): corner -> vdd factor -> [(tail Vds, current per finger uA)]
  std::map<std::string, std::map<double, std::vector<std::pair<double, double>>>> bias_tail;
  double level(const std::string& name, const std::string& corner) const;
  double bias_value(const std::string& name) const;
};
// dir: bench/ft/results; bias_dir: bench/bias/results; wirecap_dir: bench/wirecap/results
Inputs load_inputs(const std::string& dir, const std::string& bias_dir, const std::string& wirecap_dir);

// Design choices (not measurements, not kit ratings); each is stated in docs/sizing.md.
struct DesignChoices {
  double emitter_le_um = 0.9, emitter_we_um = 0.07;  // kept by the layout (kit notes)
  double finger_w_um = 1.0;        // switching nMOS finger width, as in the fT and gate-capacitance benches
  double clock_l_um = 0.13;
  double hbt_swing_factor = 1.25;  // swing over the measured 98 % switching swing of an HBT pair
  // Loads (eq. 1) and the 50-ohm buffer's tail aim this much above the stated swing, so that the extracted cell
  // reaches the stated swing at typ: the bias gives 131.6 uA per finger at typ (1.1 V tail drain) against the
  // 136.2 uA midpoint the tails are counted at (-3.4 %), a pair steers 99 % of its tail, and the extracted load
  // path adds wire. Measured before this factor (make char, 2026-12-16): every characterized cell's typ swing
  // 1.6-4.0 % short of its stated swing (rg_dff_1 443/450 mV ... rg_bufo50_1 288/300 mV).
  double swing_aim_factor = 1.05;
  double vce_design_margin = 0.20; // kept below BVceo by the emitter followers
  double supply_tolerance = 0.10;
  double tail_tolerance = 0.10;    // every tail within +-10 % of its design current at every corner (issue 9)
  double res_j_max_ma_um = 0.6;    // resistor current per um of width: the rppd PCell's Imax (0.6 mA at w = 1 um)
  double res_w_max_um = 24.0;      // widest load resistor (drawn across the row, w along x)
  double r_ext_ohm = 50.0;         // output load and termination
  // Drives (the kit's pattern: the suffix grows with current): target tail current and the clock rate the
  // drive is built for (the divider targets: _1 >= 40 GHz, _2 >= 70 GHz typ).
  std::map<int, double> drive_tail_ma = {{1, 1.0}, {2, 2.0}};
  std::map<int, double> drive_f_ghz = {{1, 40.0}, {2, 70.0}};
  // DFF slave current over the drive's target (the '2x' stage). _1: 2.2 (16 fingers, 2.18 mA instead of 14,
  // 1.91 mA): the extracted rg_dff_1 divider at 40 GHz typ FO1 reached 394 mV against the 405 mV (90 % of the
  // stated 450 mV) the toggle bench asks, 411 mV with the slave at 16 fingers and R_L scaled to keep the swing
  // (what-if on the extracted netlist, the slave loads already moved over their collectors; docs/sizing.md).
  std::map<int, double> dff_slave_ratio = {{1, 2.2}, {2, 2.0}};
  // Edge rate of a clock emitter follower: its current source must slew the load through the MOS swing
  // within this fraction of one clock period at the drive's rate (falling edge: the current source discharges
  // the gates; the rising edge is driven by the HBT).
  double follower_slew_fraction = 0.5;
  // Wire length each follower drives (its capacitance per um is measured: bench/wirecap, Metal2 between two
  // neighbours, the dense case).
  double wire_um_dff = 40.0;       // the clock nets of a DFF run over both latches
  double wire_um_cell = 15.0;      // inside one cell (XOR/AND input follower, MUX select)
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
  int drive = 1;
  double i_tail_ma = 0;      // tail (or sum of the two branches): the design (midpoint) current
  double swing_v = 0;        // I_tail * R_L with the drawn resistor
  Mos mos;                   // switching nMOS (each device of the pair)
  Mos tail;                  // tail / current-source nMOS (w = 0: none)
  int nx = 0;                // HBT emitters of each switching HBT
  Resistor load;             // R_L (each side)
  double i_ef_ma = 0;        // emitter-follower current (each follower), 0: none
  int nx_ef = 0;
  Mos ef_source;             // follower current source
  double ef_load_ff = 0;     // capacitance one follower drives (gates as extracted + wire)
  int ef_load_fingers = 0;   // gate fingers one follower drives
  double ef_wire_um = 0;
  double ef_slew_ps = 0;     // C dV / I_ef
  Resistor extra;            // level-shift, reference or (rg_latch_1) source resistor R_T, r_ohm = 0: none
  Resistor extra2;           // a follower's pull-down resistor (instead of a current source); none today
  double hbt_fast_ma_per_emitter = 0;  // largest HBT current per emitter at the fast corner (switching or follower)
};

struct Design {
  DesignChoices choices;
  double vdd = 0;
  double swing_hbt = 0, swing_mos = 0, swing_mos_wanted = 0, v_eff_half = 0;
  double i_finger_ma = 0;        // tail current per reference finger (bias bench midpoint)
  double tail_finger_w_um = 0, tail_l_um = 0;
  std::map<std::string, double> vb;        // corner -> VB from rg_bias_1 (nominal VDD)
  std::map<std::string, double> knee;      // corner -> tail knee at that VB
  std::map<std::string, double> factor_max, factor_min;  // corner -> tail current / design (bias bench)
  double c_finger_ff = 0, c_finger_ng_ff = 0;  // largest Cgg of one finger (own device / in an ng = 8 device)
  std::map<int, double> i_drive_ma;  // drive -> tail current
  // Tail current per finger (mA) for a tail whose drain sits at vds at nominal VDD (and moves with VDD): the
  // midpoint over corners and VDD +-10 % of the bias bench table, and the spread around it (fraction).
  double i_finger_at(const Inputs& in, double vds, double* spread = nullptr) const;
  double j_pair = 0;             // design density of an nMOS pair with a tail (mA/um)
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
