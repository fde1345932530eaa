// Symbolic reader: a good file parses; each bad file in tests/cases/sym/ gives an InputError naming
// the file, the line and what is wrong; the command line exits non-zero with that message.
#include <cstdlib>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include "placement/device_access.hpp"
#include "unit_check.hpp"
#include "symbolic/symbolic_cell.hpp"
#include "util/errors.hpp"

using namespace rulegrid;

using unit_check::failures;
static const std::string cases = std::string(RULEGRID_SOURCE_DIR) + "/tests/cases/sym/";

static void expect_error(const std::string& file, int line, const std::string& words, bool needs_placement = false) {
  try {
    SymbolicCell cell = read_symbolic_cell(cases + file);
    if (needs_placement) place_cell(cell, read_footprints(cases + "footprints.txt"));
    std::cerr << file << ": expected an error containing '" << words << "', got none\n";
    ++failures;
  } catch (const InputError& e) {
    const std::string what = e.what();
    if (e.line() != line || what.find(words) == std::string::npos || what.find(file) == std::string::npos) {
      std::cerr << file << ": expected line " << line << " and '" << words << "', got: " << what << "\n";
      ++failures;
    }
  }
}

int main() {
  try {
    SymbolicCell cell = read_symbolic_cell(cases + "good.sym");
    if (cell.name != "rg_case_good" || cell.devices.size() != 1 || cell.devices[0].column != 10 || cell.stubs.size() != 2) {
      std::cerr << "good.sym parsed wrongly\n";
      ++failures;
    }
    Placement p = place_cell(cell, read_footprints(cases + "footprints.txt"));
    if (p.accesses.size() != 1 || p.accesses[0].net != "A") {
      std::cerr << "good.sym: expected one routed access for net A\n";
      ++failures;
    }
  } catch (const std::exception& e) {
    std::cerr << "good.sym: unexpected error " << e.what() << "\n";
    ++failures;
  }
  // Rings one column short of abutting (Nx=4 rings are no whole number of columns wide) form one row: bridged,
  // tied to the ground rail once, their narrow gap filled with p+ Activ; three columns apart (1.6 um) they are
  // bridged and tied once too, but the gap is left open.
  auto rail_ties = [](const std::string& file) {
    SymbolicCell c = read_symbolic_cell(cases + file);
    Placement p = place_cell(c, read_footprints(cases + "footprints.txt"));
    int ties = 0;
    for (const auto& s : p.shapes)
      if (s.net == "VSS" && s.shape.layer == tech::layer::Metal1 && s.shape.box.y0 < 1000 && s.shape.box.y1 > 2000 &&
          s.shape.box.width() < p.width)
        ++ties;
    for (const auto& s : p.shapes)  // the gap between the rings of one row is filled with p+ Activ: counted apart
      if (s.net == "VSS" && s.shape.layer == tech::layer::Activ) ties += 100;
    return ties;
  };
  try {
    if (rail_ties("rings_row.sym") != 101) {
      std::cerr << "rings_row.sym: expected one tie and one Activ fill (101), got " << rail_ties("rings_row.sym") << "\n";
      ++failures;
    }
    if (rail_ties("rings_apart.sym") != 1) {
      std::cerr << "rings_apart.sym: expected one tie and no fill (1), got " << rail_ties("rings_apart.sym") << "\n";
      ++failures;
    }
  } catch (const std::exception& e) {
    std::cerr << "rings: unexpected error " << e.what() << "\n";
    ++failures;
  }
  // An emitter on the ground rail: a Metal2 strap, a row of Via1 cuts (more than one on an Nx=4 plate), a Metal1
  // tie into the VSS rail, and no routed emitter access.
  try {
    SymbolicCell c = read_symbolic_cell(cases + "emitter_vss.sym");
    Placement p = place_cell(c, read_footprints(cases + "footprints.txt"));
    int vias = 0, m2 = 0;
    for (const auto& s : p.shapes) {
      if (s.net != "VSS") continue;
      if (s.shape.layer == tech::layer::Via1) ++vias;
      if (s.shape.layer == tech::layer::Metal2) ++m2;
    }
    bool routed_e = false, tie_e = false;
    for (const auto& a : p.accesses) routed_e |= (a.device == "Q1" && a.terminal == "E");
    for (const auto& r : p.rail_ties) tie_e |= (r.device == "Q1" && r.terminal == "E" && r.capacity_ma > 0.4);
    if (vias < 2 || m2 != 1 || routed_e || !tie_e) {
      std::cerr << "emitter_vss.sym: emitter tie to VSS: " << vias << " Via1, " << m2 << " Metal2 strap"
                << (routed_e ? ", a routed emitter access" : "") << (tie_e ? "" : ", no rail tie above one cut") << "\n";
      ++failures;
    }
  } catch (const std::exception& e) {
    std::cerr << "emitter_vss.sym: unexpected error " << e.what() << "\n";
    ++failures;
  }
  expect_error("emitter_vdd.sym", 7, "an emitter can only be tied to the ground rail", true);
  expect_error("unknown_device.sym", 4, "unknown device 'rpoly'");
  expect_error("unknown_net.sym", 5, "unknown net 'NOWHERE'");
  expect_error("off_grid.sym", 4, "off the routing grid");
  expect_error("pin_without_net.sym", 3, "pin 'A' has no net");
  expect_error("unknown_terminal.sym", 5, "has no terminal 'C'");
  expect_error("outside.sym", 4, "outside the cell");
  expect_error("bad_pin_layer.sym", 3, "not a pin layer");
  expect_error("overlap.sym", 6, "overlaps device 'R1'", true);
  expect_error("collector_on_vss.sym", 10, "collector can only be tied to the supply rail", true);
  expect_error("bad_bias_direction.sym", 3, "direction 'inout' is not input or output");
  expect_error("rail_direction.sym", 4, "is a rail or the bias track");

  // Pin directions (issue 20): a signal pin is what its kind says, rails are inout, a bias pin is an input unless
  // the .sym says 'pin VB bias output'; a cell that declares no bias pin gets an input VB track.
  try {
    auto direction_of = [](const SymbolicCell& c, const std::string& name) {
      const SymbolicPin* p = c.pin(name);
      return p ? std::string(lef_direction(p->direction)) : std::string("(none)");
    };
    const SymbolicCell bias = read_symbolic_cell(cases + "bias_output.sym");
    const SymbolicCell good = read_symbolic_cell(cases + "good.sym");
    const std::vector<std::tuple<std::string, std::string, std::string>> want = {
        {"bias_output.sym", "VB", "OUTPUT"}, {"bias_output.sym", "VDD", "INOUT"},
        {"good.sym", "A", "INPUT"}, {"good.sym", "VDD", "INOUT"}, {"good.sym", "VB", "INPUT"}};
    for (const auto& [file, pin, dir] : want) {
      const std::string got = direction_of(file == "good.sym" ? good : bias, pin);
      if (got != dir) {
        std::cerr << file << ": pin " << pin << " direction " << got << ", expected " << dir << "\n";
        ++failures;
      }
    }
  } catch (const std::exception& e) {
    std::cerr << "pin directions: unexpected error " << e.what() << "\n";
    ++failures;
  }

  // Guard rings in one row with a gap between them form one group tied to VSS once (bridged on Metal1);
  // an emitter follower's collector (C on VDD) is tied to the VDD rail and is not a routed terminal.
  try {
    SymbolicCell cell = read_symbolic_cell(cases + "rings_gap.sym");
    Placement p = place_cell(cell, read_footprints(cases + "footprints.txt"));
    const Coord vss_top = tech::rail_box(false, p.width).y1, vdd_bottom = tech::rail_box(true, p.width).y0;
    int vss_ties = 0, vdd_ties = 0, bridges = 0;
    for (const auto& s : p.shapes) {
      if (!(s.shape.layer == tech::layer::Metal1) || s.shape.box.width() >= p.width) continue;
      if (s.net == "VSS" && s.shape.box.y0 < vss_top) ++vss_ties;
      if (s.net == "VDD" && s.shape.box.y1 > vdd_bottom) ++vdd_ties;
      if (s.net == "VSS" && s.shape.box.height() < s.shape.box.width() && s.shape.box.width() > 800) ++bridges;
    }
    if (vss_ties != 1) { std::cerr << "rings_gap.sym: " << vss_ties << " guard-ring ties to VSS, expected 1\n"; ++failures; }
    if (vdd_ties != 1) { std::cerr << "rings_gap.sym: " << vdd_ties << " collector ties to VDD, expected 1\n"; ++failures; }
    if (bridges < 4) { std::cerr << "rings_gap.sym: " << bridges << " Metal1 bridges over the gaps, expected 4\n"; ++failures; }
    for (const auto& a : p.accesses)
      if (a.device == "QF" && a.terminal == "C") { std::cerr << "rings_gap.sym: the follower's collector is routed\n"; ++failures; }
  } catch (const std::exception& e) {
    std::cerr << "rings_gap.sym: unexpected error " << e.what() << "\n";
    ++failures;
  }

  // The follower's collector tie sized from its terminal budget: 2.5 mA needs 7 Via1 cuts, the strap holds 4 per
  // row, so two rows on the strap and two at the tie (16 cuts on VDD), and the tie reports at least 2.5 mA.
  try {
    SymbolicCell cell = read_symbolic_cell(cases + "rings_gap.sym");
    const std::map<std::string, double> budget{{"QF.C", 2.5}};
    Placement p = place_cell(cell, read_footprints(cases + "footprints.txt"), budget);
    int vdd_cuts = 0;
    for (const auto& s : p.shapes)
      if (s.net == "VDD" && s.shape.layer == tech::layer::Via1) ++vdd_cuts;
    double capacity = 0;
    for (const auto& t : p.rail_ties)
      if (t.device == "QF" && t.terminal == "C") capacity = t.capacity_ma;
    if (vdd_cuts != 16) { std::cerr << "rings_gap.sym with QF.C 2.5 mA: " << vdd_cuts << " Via1 cuts on VDD, expected 16\n"; ++failures; }
    if (capacity < 2.5) { std::cerr << "rings_gap.sym with QF.C 2.5 mA: collector tie carries " << capacity << " mA\n"; ++failures; }
  } catch (const std::exception& e) {
    std::cerr << "rings_gap.sym with a budget: unexpected error " << e.what() << "\n";
    ++failures;
  }

  // The command line: non-zero exit and the file:line message on standard error.
  const std::string tool = std::string(RULEGRID_BINARY_DIR) + "/rulegrid";
  const std::string log = std::string(RULEGRID_BINARY_DIR) + "/test_symbolic_reader.log";
  const std::string command = tool + " pcells " + cases + "unknown_net.sym " + RULEGRID_BINARY_DIR + "/x.pcells 2> " + log;
  const int status = std::system(command.c_str());
  if (status == 0) {
    std::cerr << "rulegrid pcells accepted a bad file\n";
    ++failures;
  }
  const std::string grep = "grep -q 'unknown_net.sym:5: unknown net' " + log;
  if (std::system(grep.c_str()) != 0) {
    std::cerr << "rulegrid pcells did not print file:line of the error\n";
    ++failures;
  }
  return unit_check::finish("test_symbolic_reader");
}
