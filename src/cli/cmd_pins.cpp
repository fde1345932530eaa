// rulegrid pins: the pins of a symbolic cell as the tool reads them (the implicit VB track included), one line each:
//   <name> <kind> <direction> <line>
// kind: input output power ground bias; direction: the LEF DIRECTION the cell's LEF gets (INPUT OUTPUT INOUT);
// line: the .sym line that declares the pin (an implicit bias pin: the file's last line). Read by
// scripts/pindir/pindir.py, which compares every view of a cell (docs/pin-directions.md).
#include <iostream>

#include "cli/command_registry.hpp"
#include "symbolic/symbolic_cell.hpp"

namespace rulegrid::cli {
namespace {

const char* kind_word(PinKind kind) {
  switch (kind) {
    case PinKind::Output: return "output";
    case PinKind::Power: return "power";
    case PinKind::Ground: return "ground";
    case PinKind::Bias: return "bias";
    case PinKind::Input: break;
  }
  return "input";
}

int run_pins(const std::vector<std::string>& args) {
  if (args.size() != 1) {
    std::cerr << "usage: rulegrid pins <cell.sym>\n";
    return 2;
  }
  const SymbolicCell cell = read_symbolic_cell(args[0]);
  std::cout << "cell " << cell.name << "\n";
  for (const auto& pin : cell.pins)
    std::cout << pin.name << " " << kind_word(pin.kind) << " " << lef_direction(pin.direction) << " " << pin.line << "\n";
  return 0;
}

RegisterCommand pins_command("pins", "list a symbolic cell's pins: name, kind, LEF direction, source line", run_pins);

}  // namespace
}  // namespace rulegrid::cli
