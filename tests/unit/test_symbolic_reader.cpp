// Symbolic reader: a good file parses; each bad file in tests/cases/sym/ gives an InputError naming
// the file, the line and what is wrong; the command line exits non-zero with that message.
#include <cstdlib>
#include <iostream>
#include <string>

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
  expect_error("unknown_device.sym", 4, "unknown device 'rpoly'");
  expect_error("unknown_net.sym", 5, "unknown net 'NOWHERE'");
  expect_error("off_grid.sym", 4, "off the routing grid");
  expect_error("pin_without_net.sym", 3, "pin 'A' has no net");
  expect_error("unknown_terminal.sym", 5, "has no terminal 'C'");
  expect_error("outside.sym", 4, "outside the cell");
  expect_error("bad_pin_layer.sym", 3, "not a pin layer");
  expect_error("overlap.sym", 6, "overlaps device 'R1'", true);
  expect_error("collector_on_vss.sym", 6, "collector tied to the ground rail", true);

  // An emitter follower: the collector on the VDD rail is drawn by the placement (Via1 up on the strap, Metal2
  // over the ring, Via1 down, Metal1 to the rail), so only B and E are left to the router.
  try {
    SymbolicCell cell = read_symbolic_cell(cases + "follower.sym");
    Placement p = place_cell(cell, read_footprints(cases + "footprints.txt"));
    int vdd_via1 = 0, vdd_m2 = 0;
    bool reaches_rail = false;
    for (const auto& a : p.accesses)
      if (a.net == "VDD") {
        std::cerr << "follower.sym: the collector on VDD was left to the router\n";
        ++failures;
      }
    for (const auto& s : p.shapes) {
      if (s.net != "VDD") continue;
      if (s.shape.layer == tech::layer::Via1) ++vdd_via1;
      if (s.shape.layer == tech::layer::Metal2) ++vdd_m2;
      if (s.shape.layer == tech::layer::Metal1 && s.shape.box.x1 - s.shape.box.x0 < p.width &&
          s.shape.box.y1 >= p.height - tech::cml_template().rail_width / 2)
        reaches_rail = true;
    }
    if (vdd_via1 < 2 || vdd_via1 % 2 != 0 || vdd_m2 != 1 || !reaches_rail) {
      std::cerr << "follower.sym: collector tie wrong (" << vdd_via1 << " Via1, " << vdd_m2 << " Metal2, rail "
                << (reaches_rail ? "reached" : "not reached") << ")\n";
      ++failures;
    }
  } catch (const std::exception& e) {
    std::cerr << "follower.sym: unexpected error " << e.what() << "\n";
    ++failures;
  }

  // Two Nx=2 rings 0.25 um apart form one ring row: bridged on Metal1 (top and bottom band) and tied to the
  // ground rail once.
  try {
    SymbolicCell cell = read_symbolic_cell(cases + "rings_nx2.sym");
    Placement p = place_cell(cell, read_footprints(cases + "footprints.txt"));
    const Coord half_rail = tech::cml_template().rail_width / 2;
    int ties = 0;
    for (const auto& s : p.shapes)
      if (s.net == "VSS" && s.shape.layer == tech::layer::Metal1 && s.shape.box.y0 < half_rail && s.shape.box.x1 - s.shape.box.x0 < p.width)
        ++ties;
    if (p.rings.size() != 2 || p.rings[1].outer.x0 <= p.rings[0].outer.x1 || ties != 1) {
      std::cerr << "rings_nx2.sym: expected two rings apart and one tie to the ground rail, got " << p.rings.size()
                << " rings and " << ties << " ties\n";
      ++failures;
    }
  } catch (const std::exception& e) {
    std::cerr << "rings_nx2.sym: unexpected error " << e.what() << "\n";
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
