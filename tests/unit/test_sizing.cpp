// Feeds the sizing code different measured inputs and checks the sizes move as the equations say (v2, issue 9):
// eq. (1) swing = I_tail R_L; nMOS pairs with a tail W = I_tail / J_pair (the measured density that steers 99 % at
// the MOS swing); the tailless latch has that pair and R_T = (VDD - Vbe - Vgs) / I_tail; tails are fingers of the bias reference carrying
// the bias bench's current; Nx from eq. (6) and ICMAX at the fast corner; followers from their load capacitance.
#include <cmath>
#include <iostream>

#include "sizing/sizing.hpp"
#include "tech/technology.hpp"

using namespace rulegrid::sizing;

static int failures = 0;
static void expect(bool ok, const std::string& what) {
  if (!ok) {
    std::cerr << "FAIL: " << what << "\n";
    ++failures;
  }
}
static bool near(double a, double b, double rel) { return std::fabs(a - b) <= rel * std::fabs(b); }

static const Stage& find(const Design& d, const std::string& cell, const std::string& stage) {
  for (const auto& s : d.stages)
    if (s.cell == cell && s.stage == stage) return s;
  throw std::runtime_error("no stage " + cell + " " + stage);
}

int main() {
  const Inputs base = load_inputs(std::string(RULEGRID_SOURCE_DIR) + "/bench/ft/results",
                                  std::string(RULEGRID_SOURCE_DIR) + "/bench/bias/results",
                                  std::string(RULEGRID_SOURCE_DIR) + "/bench/wirecap/results");
  const Design d0 = size_all(base);

  // Half the peak-fT nMOS density: pairs with a tail keep their width (they follow the pair table), the
  // tailless latch's clock pair doubles, I_tail is set by the HBT (eq. 6).
  Inputs mos = base;
  for (auto& [corner, j] : mos.jpk_mos) j /= 2;
  const Design d1 = size_all(mos);
  const auto& a0 = find(d0, "rg_latcht_1", "latch");
  const auto& a1 = find(d1, "rg_latcht_1", "latch");
  expect(near(a1.i_tail_ma, a0.i_tail_ma, 1e-9), "I_tail does not depend on the nMOS density");
  expect(near(a1.mos.w_um, a0.mos.w_um, 1e-9), "latch clock pair follows the pair table, not J_pfT,MOS");
  // The latch without tail has the clock pair of the latch with tail and no tail device; its source resistor
  // puts the on device's source at VDD - Vbe - Vgs(J_pfT / 2) at the design current.
  const auto& b0 = find(d0, "rg_latch_1", "latch (no tail)");
  expect(near(b0.mos.w_um, a0.mos.w_um, 1e-9) && b0.tail.ng == 0, "latch without tail: latch with tail's pair, no tail");
  expect(b0.extra.r_ohm > 0 && near(b0.extra.r_ohm * b0.i_tail_ma / 1e3,
                                    d0.vdd - base.level("hbt_vbe_balanced", "typ") - base.level("mos_vgs_half_peak", "typ"), 1e-6),
         "latch without tail: R_T x I_tail = VDD - Vbe - Vgs(J_pfT / 2)");

  // Half the bias current per finger: tails get twice the fingers for the same drive current, R_L stays.
  Inputs bias = base;
  bias.bias["i_finger_mid_ua"] /= 2;
  const Design d2 = size_all(bias);
  const auto& c2 = find(d2, "rg_latcht_1", "latch");
  expect(near(c2.tail.ng, 2 * a0.tail.ng, 0.15), "tail fingers double when the bias gives half the current per finger");
  expect(c2.tail.ng % 2 == 0 && a0.tail.ng % 2 == 0, "even finger counts");
  expect(std::fabs(c2.i_tail_ma - 1.0) <= 2 * bias.bias.at("i_finger_mid_ua") / 1e3 / 2 + 1e-9 &&
             std::fabs(a0.i_tail_ma - 1.0) <= 2 * base.bias.at("i_finger_mid_ua") / 1e3 / 2 + 1e-9,
         "the drive current is the target within one finger pair");
  expect(near(a0.swing_v, a0.i_tail_ma * a0.load.r_drawn_ohm / 1e3, 1e-9), "swing = I_tail x R_L");
  expect(near(a0.i_tail_ma, a0.tail.ng * base.bias.at("i_finger_mid_ua") / 1e3, 1e-9), "I_tail = fingers x bias current");
  // The fast-corner factor raises Nx when ICMAX would be exceeded (eq. (6) alone says Nx = 1 here).
  // (The clock followers then carry 17 mA at fast, more than any npn13G2's access in the technology table:
  // sizing refuses that and names the follower; a quarter of the gate and wire capacitance keeps them within it.)
  Inputs hot = base;
  hot.bias["factor_max_fast"] = 2.0;
  {
    bool named = false;
    try {
      size_all(hot);
    } catch (const std::runtime_error& e) {
      named = std::string(e.what()).find("follower") != std::string::npos && std::string(e.what()).find("split") != std::string::npos;
    }
    expect(named, "a follower current past every Nx's access is refused, naming the follower");
  }
  for (auto& g : hot.gate_cap) g.c_finger_ff /= 4;
  hot.wire_cap_ff_per_um /= 4;
  DesignChoices hot_choices;  // and a 100 ohm output load halves rg_bufo50_1's tail (24 mA at fast is past any access)
  hot_choices.r_ext_ohm = 100;
  const Design d4 = size_all(hot, hot_choices);
  for (const auto& s : d4.stages)
    if (s.nx_ef > 0)
      expect(rulegrid::tech::hbt_access_capacity().follower_ma[s.nx_ef - 1] >= s.i_ef_ma * 2.0 - 1e-9, s.cell + ": follower access covers its fast current");
  const auto& sl4 = find(d4, "rg_dff_2", "slave (2x)");
  expect(sl4.nx * 3.5 >= sl4.i_tail_ma * 2.0 - 1e-9, "ICMAX x Nx covers the fast-corner current");
  expect(sl4.nx > find(d0, "rg_dff_2", "slave (2x)").nx, "a larger fast-corner current gets more emitters");
  for (const auto& s : d0.stages)
    expect(s.hbt_fast_ma_per_emitter <= 3.5 + 1e-9, s.cell + " " + s.stage + ": over ICMAX at fast");
  // Drives: _2 carries about twice _1.
  expect(find(d0, "rg_latcht_2", "latch").i_tail_ma > 1.6 * a0.i_tail_ma, "_2 carries about twice _1");
  // Followers follow their load: half the gate and wire capacitance -> about half the current (twice the load
  // would ask rg_dff_2's followers for more than any npn13G2's access carries: refused, tested above).
  Inputs cg = base;
  for (auto& g : cg.gate_cap) g.c_finger_ff /= 2;
  cg.wire_cap_ff_per_um /= 2;
  const Design d5 = size_all(cg);
  const auto& e0 = find(d0, "rg_dff_2", "clock followers (shared)");
  const auto& e5 = find(d5, "rg_dff_2", "clock followers (shared)");
  expect(e5.i_ef_ma < 0.6 * e0.i_ef_ma && e5.i_ef_ma > 0.4 * e0.i_ef_ma, "follower current follows its load capacitance: " +
                                            std::to_string(e0.i_ef_ma) + " -> " + std::to_string(e5.i_ef_ma));
  expect(e0.ef_slew_ps <= 0.5 * 1e3 / 70.0 + 1e-9, "follower slews within half a period at the _2 rate");
  // resistors on the 0.005 um grid and at least the kit minimum
  for (const auto& s : d0.stages)
    for (const Resistor* r : {&s.load, &s.extra})
      if (r->r_ohm > 0) {
        expect(std::fabs(r->l_um / 0.005 - std::round(r->l_um / 0.005)) < 1e-6, s.cell + ": l off the 0.005 grid");
        expect(r->w_um >= 0.5 && r->l_um >= 0.5, s.cell + ": resistor below 0.5 um");
      }
  // Pairs with a tail (XOR lower pair, latch clock pair): half the measured pair density at every switching voltage doubles W.
  Inputs pr = base;
  for (auto& [corner, v] : pr.pair)
    for (auto& p : v) p.first /= 2;
  // (twice the clock fingers would ask rg_dff_2's followers for more than any npn13G2's access carries:
  // half the capacitance per finger keeps their load, the pair widths do not depend on it)
  for (auto& g : pr.gate_cap) g.c_finger_ff /= 2;
  const Design d3 = size_all(pr);
  const auto& x0 = find(d0, "rg_xor2_1", "xor");
  const auto& x3 = find(d3, "rg_xor2_1", "xor");
  expect(near(x3.mos.w_um, 2 * x0.mos.w_um, 0.05), "XOR pair W doubles when the pair density halves: " +
                                                      std::to_string(x0.mos.w_um) + " -> " + std::to_string(x3.mos.w_um));
  expect(near(find(d3, "rg_latcht_1", "latch").mos.w_um, 2 * a0.mos.w_um, 0.05), "latch clock pair W doubles with the pair table");
  expect(near(a0.mos.w_um, a0.i_tail_ma / d0.j_pair, 0.03), "latch clock pair W = I_tail / J_pair");
  expect(near(x0.mos.w_um, x0.i_tail_ma / d0.j_pair, 0.03), "XOR pair W = I_tail / J_pair");
  // the HBT current rating reaches the benches through budget.csv
  expect(budget_csv(base, d0).find("\nicmax_ma_per_emitter,3.500\n") != std::string::npos,
         "budget.csv carries the kit's ICMAX per emitter");
  // a damaged input is an error, not a size
  Inputs bad = base;
  bad.tail.clear();
  bool threw = false;
  try {
    size_all(bad);
  } catch (const std::exception&) {
    threw = true;
  }
  expect(threw, "missing tail table is an error");
  if (failures) return 1;
  std::cout << "test_sizing: all checks passed\n";
  return 0;
}
