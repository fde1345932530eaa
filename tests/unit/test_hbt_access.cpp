// The HBT access capacity in the technology table (tech::hbt_access_capacity) equals what device access draws:
// each probe cell (tests/cases/access/probe_nx<N>.sym, N = 1..4: one switching HBT with routed collector and
// emitter, one follower with its collector tied to VDD) is placed on the kit's probed npn13G2 footprints with
// every terminal budgeted above what any access holds; the capacities place_cell reports must equal the table.
#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>

#include "placement/device_access.hpp"
#include "symbolic/symbolic_cell.hpp"
#include "tech/technology.hpp"
#include "unit_check.hpp"

using namespace rulegrid;
using unit_check::failures;
static const std::string cases = std::string(RULEGRID_SOURCE_DIR) + "/tests/cases/access/";

int main() {
  const auto& cap = tech::hbt_access_capacity();
  const auto footprints = read_footprints(cases + "footprints.txt");
  CHECK(cap.switching_ma.size() == 4 && cap.follower_ma.size() == 4);
  for (int nx = 1; nx <= 4; ++nx) {
    const SymbolicCell cell = read_symbolic_cell(cases + "probe_nx" + std::to_string(nx) + ".sym");
    std::map<std::string, double> budget;
    for (const char* t : {"QS.C", "QS.E", "QF.C", "QF.E", "Y", "Z"}) budget[t] = cap.probe_budget_ma;
    const Placement p = place_cell(cell, footprints, budget);
    double qs_c = -1, qs_e = -1, qf_c = -1;
    for (const auto& a : p.accesses) {
      if (a.device == "QS" && a.terminal == "C") qs_c = a.capacity_ma;
      if (a.device == "QS" && a.terminal == "E") qs_e = a.capacity_ma;
    }
    for (const auto& t : p.rail_ties)
      if (t.device == "QF" && t.terminal == "C") qf_c = t.capacity_ma;
    const double sw = std::min(qs_c, qs_e);
    std::cout << "Nx=" << nx << ": switching collector " << qs_c << " mA, emitter " << qs_e << " mA; follower collector tie "
              << qf_c << " mA\n";
    CHECK(qs_c > 0 && qs_e > 0 && qf_c > 0);
    if (std::abs(sw - cap.switching_ma[nx - 1]) > 0.005) {
      std::cerr << "Nx=" << nx << ": switching access draws " << sw << " mA, table says " << cap.switching_ma[nx - 1] << "\n";
      ++failures;
    }
    if (std::abs(qf_c - cap.follower_ma[nx - 1]) > 0.005) {
      std::cerr << "Nx=" << nx << ": follower tie draws " << qf_c << " mA, table says " << cap.follower_ma[nx - 1] << "\n";
      ++failures;
    }
    // the number is the geometry's, not the budget echoed back
    CHECK(std::abs(sw - cap.probe_budget_ma) > 0.005 && std::abs(qf_c - cap.probe_budget_ma) > 0.005);
  }
  // the sizing rule: smallest Nx that carries the current; none past the table
  CHECK(tech::hbt_access_nx(cap.follower_ma[0], true) == 1);
  CHECK(tech::hbt_access_nx(cap.follower_ma[0] + 0.01, true) == 2);
  CHECK(tech::hbt_access_nx(cap.switching_ma[3] + 0.01, false) == 0);
  return unit_check::finish("test_hbt_access");
}
