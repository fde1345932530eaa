// Feeds the sizing code a different density and checks the sizes move as the equations say:
// eq. (6) I_tail = 1.5 A_E J_pfT,HBT; eq. (1) swing = I_tail R_L; nMOS pairs with a tail W = I_tail / J_pair
// (the measured density that steers 99 % at the MOS swing); the tailless latch W = I_branch / (0.5 J_pfT,MOS).
#include <cmath>
#include <iostream>

#include "sizing/sizing.hpp"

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
  const Inputs base = load_inputs(std::string(RULEGRID_SOURCE_DIR) + "/bench/ft/results");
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
  expect(near(find(d1, "rg_latch_1", "latch (no tail)").mos.w_um, 2 * find(d0, "rg_latch_1", "latch (no tail)").mos.w_um, 0.05),
         "tailless latch: W doubles when J_pfT,MOS halves");
  const auto& b0 = find(d0, "rg_latch_1", "latch (no tail)");
  expect(near(b0.mos.w_um, (b0.i_tail_ma / 2) / (0.5 * base.jpk_mos.at("typ")), 0.05),
         "latch without tail: W = I_branch / (0.5 J_pfT,MOS)");

  // 1.6x the HBT density: the unit tail current grows 1.6x, R_L shrinks so the swing stays, W follows I_tail.
  Inputs hbt = base;
  for (auto& [corner, j] : hbt.jpk_hbt_um2) j *= 1.6;
  for (auto& [corner, j] : hbt.jpk_hbt_em) j *= 1.6;
  const Design d2 = size_all(hbt);
  const auto& c2 = find(d2, "rg_latcht_1", "latch");
  expect(near(d2.i_unit_ma, 1.6 * d0.i_unit_ma, 1e-6), "I_tail = 1.5 A_E J_pfT,HBT (eq. 6)");
  expect(near(d0.i_unit_ma, 1.5 * 0.063 * base.jpk_hbt_um2.at("typ"), 1e-6), "eq. (6) with the drawn emitter");
  expect(near(c2.load.r_drawn_ohm, a0.load.r_drawn_ohm / 1.6, 0.03), "R_L = swing / I_tail (eq. 1)");
  expect(near(c2.swing_v, a0.swing_v, 0.03), "swing kept when the current changes");
  expect(near(c2.mos.w_um, 1.6 * a0.mos.w_um, 0.06), "W follows I_tail");
  expect(near(a0.swing_v, a0.i_tail_ma * a0.load.r_drawn_ohm / 1e3, 1e-9), "swing = I_tail x R_L");
  // 2x stage: twice the current and twice the emitters
  const auto& s0 = find(d0, "rg_dff_1", "slave (2x)");
  expect(s0.nx == 2 * find(d0, "rg_dff_1", "master (1x)").nx, "slave has twice the emitters");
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
  const Design d3 = size_all(pr);
  const auto& x0 = find(d0, "rg_xor2_1", "xor");
  const auto& x3 = find(d3, "rg_xor2_1", "xor");
  expect(near(x3.mos.w_um, 2 * x0.mos.w_um, 0.05), "XOR pair W doubles when the pair density halves: " +
                                                      std::to_string(x0.mos.w_um) + " -> " + std::to_string(x3.mos.w_um));
  expect(near(find(d3, "rg_latcht_1", "latch").mos.w_um, 2 * a0.mos.w_um, 0.05), "latch clock pair W doubles with the pair table");
  expect(near(a0.mos.w_um, a0.i_tail_ma / d0.j_pair, 0.03), "latch clock pair W = I_tail / J_pair");
  expect(near(x0.mos.w_um, x0.i_tail_ma / d0.j_pair, 0.03), "XOR pair W = I_tail / J_pair");
  // the HBT current rating reaches the benches through budget.csv
  expect(budget_csv(base, d0).find("\nicmax_ma,3.500\n") != std::string::npos, "budget.csv carries icmax_ma");
  Design dc = d0;
  dc.choices.icmax_ma = 2.0;
  expect(budget_csv(base, dc).find("\nicmax_ma,2.000\n") != std::string::npos, "budget.csv icmax_ma follows the choice");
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
