// Liberty writer: exact text of a small CML library (one latch), determinism, errors.
#include <iostream>
#include <stdexcept>
#include <string>

#include "unit_check.hpp"
#include "writers/liberty_writer.hpp"

using namespace rulegrid;
using unit_check::throws;

namespace {


LibertyLibrary small_library() {
  LibertyLibrary lib;
  lib.name = "rg_cml_typ";
  lib.nom_voltage = 3.3;
  lib.nom_temperature = 27.0;
  LibertyCell c;
  c.name = "rg_latch_1";
  c.area_um2 = 5.76 * 18.9;
  c.static_current_ma = 1.5;
  c.pg_pins = {{"VDD", "primary_power"}, {"VSS", "primary_ground"}};
  c.sequential = LibertySequential{"latch", "IQ", "IQN", "CK", "D"};
  c.pins = {{"D", "input", 4.25, "", false},
            {"CK", "input", 6.5, "", true},
            {"VB", "input", 1.0, "", false},
            {"Q", "output", 0.0, "IQ", false},
            {"QN", "output", 0.0, "IQN", false}};
  lib.cells.push_back(c);
  return lib;
}

const char* const kExpected =
    "library (rg_cml_typ) {\n"
    "  delay_model : table_lookup ;\n"
    "  time_unit : \"1ps\" ;\n"
    "  voltage_unit : \"1V\" ;\n"
    "  current_unit : \"1mA\" ;\n"
    "  capacitive_load_unit (1, ff) ;\n"
    "  leakage_power_unit : \"1uW\" ;\n"
    "  nom_process : 1.00 ;\n"
    "  nom_voltage : 3.30 ;\n"
    "  nom_temperature : 27.0 ;\n"
    "  operating_conditions (typ) {\n"
    "    process : 1.00 ;\n"
    "    voltage : 3.30 ;\n"
    "    temperature : 27.0 ;\n"
    "  }\n"
    "  default_operating_conditions : typ ;\n"
    "  voltage_map (VDD, 3.30) ;\n"
    "  voltage_map (VSS, 0.00) ;\n"
    "\n"
    "  cell (rg_latch_1) {\n"
    "    area : 108.8640 ;\n"
    "    /* static current 1.500 mA from 3.30 V */\n"
    "    cell_leakage_power : 4950.000 ;\n"
    "    pg_pin (VDD) {\n"
    "      voltage_name : VDD ;\n"
    "      pg_type : primary_power ;\n"
    "    }\n"
    "    pg_pin (VSS) {\n"
    "      voltage_name : VSS ;\n"
    "      pg_type : primary_ground ;\n"
    "    }\n"
    "    latch (IQ, IQN) {\n"
    "      enable : \"CK\" ;\n"
    "      data_in : \"D\" ;\n"
    "    }\n"
    "    pin (D) {\n"
    "      direction : input ;\n"
    "      capacitance : 4.2500 ;\n"
    "    }\n"
    "    pin (CK) {\n"
    "      direction : input ;\n"
    "      clock : true ;\n"
    "      capacitance : 6.5000 ;\n"
    "    }\n"
    "    pin (VB) {\n"
    "      direction : input ;\n"
    "      capacitance : 1.0000 ;\n"
    "    }\n"
    "    pin (Q) {\n"
    "      direction : output ;\n"
    "      function : \"IQ\" ;\n"
    "    }\n"
    "    pin (QN) {\n"
    "      direction : output ;\n"
    "      function : \"IQN\" ;\n"
    "    }\n"
    "  }\n"
    "}\n";

void show_first_difference(const std::string& want, const std::string& got) {
  std::size_t i = 0;
  while (i < want.size() && i < got.size() && want[i] == got[i]) ++i;
  std::cerr << "  first difference at byte " << i << ":\n  want: " << want.substr(i, 60) << "\n  got:  "
            << got.substr(i, 60) << "\n";
}
}  // namespace

int main() {
  const LibertyLibrary lib = small_library();
  const std::string text = liberty_text(lib);
  CHECK(text == kExpected);
  if (text != kExpected) show_first_difference(kExpected, text);
  CHECK(liberty_text(lib) == text);  // deterministic

  // A flip-flop and a combinational cell; the pg names are mapped once.
  LibertyLibrary two = lib;
  LibertyCell ff = lib.cells[0];
  ff.name = "rg_dff_1";
  ff.sequential->kind = "ff";
  two.cells.push_back(ff);
  LibertyCell x = lib.cells[0];
  x.name = "rg_xor2_1";
  x.sequential.reset();
  x.pins = {{"A", "input", 2.0, "", false}, {"B", "input", 2.0, "", false}, {"Z", "output", 0.0, "(A^B)", false}};
  two.cells.push_back(x);
  const std::string t2 = liberty_text(two);
  CHECK(t2.find("    ff (IQ, IQN) {\n      clocked_on : \"CK\" ;\n      next_state : \"D\" ;\n    }\n") !=
        std::string::npos);
  CHECK(t2.find("function : \"(A^B)\" ;") != std::string::npos);
  CHECK(t2.find("voltage_map (VDD") == t2.rfind("voltage_map (VDD"));

  // Changing a number changes the text (the exact comparison is not vacuous).
  LibertyLibrary changed = lib;
  changed.cells[0].pins[0].capacitance_ff = 4.26;
  CHECK(liberty_text(changed) != text);

  // Errors.
  LibertyLibrary bad = lib;
  bad.cells[0].pins[0].direction = "in";
  CHECK(throws([&] { liberty_text(bad); }));
  bad = lib;
  bad.cells[0].pg_pins[0].pg_type = "power";
  CHECK(throws([&] { liberty_text(bad); }));
  bad = lib;
  bad.cells[0].sequential->kind = "flop";
  CHECK(throws([&] { liberty_text(bad); }));
  bad = lib;
  bad.cells[0].pins[1].capacitance_ff = -1.0;
  CHECK(throws([&] { liberty_text(bad); }));
  bad = lib;
  bad.cells[0].name = "";
  CHECK(throws([&] { liberty_text(bad); }));
  bad = lib;
  bad.cells[0].pins[3].function = "I\"Q";
  CHECK(throws([&] { liberty_text(bad); }));

  return unit_check::finish("test_liberty_writer");
}
