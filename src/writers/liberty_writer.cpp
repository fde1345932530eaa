#include "writers/liberty_writer.hpp"

#include <algorithm>
#include <iomanip>
#include <locale>
#include <sstream>
#include <stdexcept>

namespace rulegrid {
namespace {

std::string fixed(double v, int decimals) {
  std::ostringstream s;
  s.imbue(std::locale::classic());
  s << std::fixed << std::setprecision(decimals) << v;
  std::string out = s.str();
  if (out.find_first_not_of("-0.") == std::string::npos && out[0] == '-') out.erase(0, 1);  // no "-0.00"
  return out;
}

void check_name(const std::string& what, const std::string& name) {
  if (name.empty()) throw std::invalid_argument("Liberty: empty " + what + " name");
  for (char c : name)
    if (c == ' ' || c == '\t' || c == '\n' || c == '"' || c == ',' || c == '(' || c == ')' || c == ';')
      throw std::invalid_argument("Liberty: " + what + " name '" + name + "' contains a separator");
}

void check_non_negative(const std::string& what, double v) {
  if (!(v >= 0.0)) throw std::invalid_argument("Liberty: " + what + " is negative or not a number");
}

}  // namespace

std::string liberty_text(const LibertyLibrary& lib) {
  check_name("library", lib.name);
  check_name("operating conditions", lib.operating_conditions);
  const std::string V = fixed(lib.nom_voltage, 2);
  std::string o;
  o += "library (" + lib.name + ") {\n";
  o += "  delay_model : table_lookup ;\n";
  o += "  time_unit : \"1ps\" ;\n";
  o += "  voltage_unit : \"1V\" ;\n";
  o += "  current_unit : \"1mA\" ;\n";
  o += "  capacitive_load_unit (1, ff) ;\n";
  o += "  leakage_power_unit : \"1uW\" ;\n";
  o += "  nom_process : " + fixed(lib.nom_process, 2) + " ;\n";
  o += "  nom_voltage : " + V + " ;\n";
  o += "  nom_temperature : " + fixed(lib.nom_temperature, 1) + " ;\n";
  o += "  operating_conditions (" + lib.operating_conditions + ") {\n";
  o += "    process : " + fixed(lib.nom_process, 2) + " ;\n";
  o += "    voltage : " + V + " ;\n";
  o += "    temperature : " + fixed(lib.nom_temperature, 1) + " ;\n";
  o += "  }\n";
  o += "  default_operating_conditions : " + lib.operating_conditions + " ;\n";

  // voltage_map: every pg pin name, in order of first appearance.
  std::vector<std::pair<std::string, std::string>> maps;
  for (const LibertyCell& c : lib.cells)
    for (const LibertyPgPin& p : c.pg_pins) {
      check_name("pg_pin", p.name);
      if (p.pg_type != "primary_power" && p.pg_type != "primary_ground")
        throw std::invalid_argument("Liberty: cell " + c.name + " pg_pin " + p.name + ": pg_type '" + p.pg_type + "'");
      auto it = std::find_if(maps.begin(), maps.end(), [&](const auto& m) { return m.first == p.name; });
      if (it == maps.end())
        maps.emplace_back(p.name, p.pg_type);
      else if (it->second != p.pg_type)
        throw std::invalid_argument("Liberty: pg_pin " + p.name + " is both power and ground");
    }
  for (const auto& [name, type] : maps)
    o += "  voltage_map (" + name + ", " + (type == "primary_power" ? V : fixed(0.0, 2)) + ") ;\n";

  for (const LibertyCell& c : lib.cells) {
    check_name("cell", c.name);
    check_non_negative("area of " + c.name, c.area_um2);
    check_non_negative("static current of " + c.name, c.static_current_ma);
    o += "\n  cell (" + c.name + ") {\n";
    o += "    area : " + fixed(c.area_um2, 4) + " ;\n";
    o += "    /* static current " + fixed(c.static_current_ma, 3) + " mA from " + V + " V */\n";
    o += "    cell_leakage_power : " + fixed(c.static_current_ma * lib.nom_voltage * 1000.0, 3) + " ;\n";
    for (const LibertyPgPin& p : c.pg_pins) {
      o += "    pg_pin (" + p.name + ") {\n";
      o += "      voltage_name : " + p.name + " ;\n";
      o += "      pg_type : " + p.pg_type + " ;\n";
      o += "    }\n";
    }
    if (c.sequential) {
      const LibertySequential& s = *c.sequential;
      check_name("state variable", s.var1);
      check_name("state variable", s.var2);
      if (s.clock.empty() || s.data.empty())
        throw std::invalid_argument("Liberty: cell " + c.name + ": " + s.kind + " without clock or data");
      if (s.kind == "latch") {
        o += "    latch (" + s.var1 + ", " + s.var2 + ") {\n";
        o += "      enable : \"" + s.clock + "\" ;\n";
        o += "      data_in : \"" + s.data + "\" ;\n";
      } else if (s.kind == "ff") {
        o += "    ff (" + s.var1 + ", " + s.var2 + ") {\n";
        o += "      clocked_on : \"" + s.clock + "\" ;\n";
        o += "      next_state : \"" + s.data + "\" ;\n";
      } else {
        throw std::invalid_argument("Liberty: cell " + c.name + ": sequential kind '" + s.kind + "'");
      }
      o += "    }\n";
    }
    for (const LibertyPin& p : c.pins) {
      check_name("pin", p.name);
      if (p.direction != "input" && p.direction != "output" && p.direction != "inout")
        throw std::invalid_argument("Liberty: cell " + c.name + " pin " + p.name + ": direction '" + p.direction + "'");
      check_non_negative("capacitance of " + c.name + "/" + p.name, p.capacitance_ff);
      if (p.function.find('"') != std::string::npos)
        throw std::invalid_argument("Liberty: cell " + c.name + " pin " + p.name + ": quote in function");
      o += "    pin (" + p.name + ") {\n";
      o += "      direction : " + p.direction + " ;\n";
      if (p.clock) o += "      clock : true ;\n";
      if (p.direction != "output") o += "      capacitance : " + fixed(p.capacitance_ff, 4) + " ;\n";
      if (!p.function.empty()) o += "      function : \"" + p.function + "\" ;\n";
      o += "    }\n";
    }
    o += "  }\n";
  }
  o += "}\n";
  return o;
}

}  // namespace rulegrid
