#pragma once
// A symbolic cell: devices placed on the routing grid, net stubs on their terminals, and pins.
// Read from cells/<cell>/<cell>.sym (format in docs/symbolic-format.md).
#include <map>
#include <string>
#include <unordered_map>
#include <vector>

namespace rulegrid {

enum class PinKind { Input, Output, Power, Ground, Bias };

// Who drives the pin, as every view of the cell states it (LEF DIRECTION, Liberty direction, Verilog port, CDL
// *.PININFO, .desc): input and output signal pins are what their kind says, rails are inout, a bias pin is an
// input (a tail gate on the row's VB track) unless the .sym says 'pin <name> bias output' (the cell drives it).
enum class PinDirection { Input, Output, Inout };

struct SymbolicPin {
  std::string name;
  PinKind kind = PinKind::Input;
  std::string layer;  // Metal2 or Metal3 for signal pins; rails and the bias track are fixed by the template
  int column = -1, row = -1;
  int line = 0;
  PinDirection direction = PinDirection::Input;
};

// The LEF DIRECTION word of a pin direction: INPUT, OUTPUT or INOUT.
const char* lef_direction(PinDirection direction);

struct SymbolicDevice {
  std::string name;
  std::string kind;  // kit device: nmos (model=sg13_lv_nmos), npn13G2, rppd, rsil
  std::map<std::string, std::string> parameters;  // as the PCell takes them: w=2u, Nx=1, ...
  int column = 0, row = 0;  // anchor on the routing grid (see placement/device_access.hpp)
  bool mirror_x = false;
  int line = 0;
};

struct NetStub {
  std::string device;
  std::string terminal;
  std::string net;
  int line = 0;
};

struct SymbolicCell {
  std::string file;
  std::string name;
  int width_sites = 0;
  int line = 0, width_line = 0;          // lines of 'cell' and 'width'
  std::map<std::string, int> net_lines;  // net -> line that declares it (pin or internal)
  std::vector<SymbolicPin> pins;
  std::vector<std::string> internal_nets;
  std::vector<SymbolicDevice> devices;
  std::vector<NetStub> stubs;

  const SymbolicDevice* device(const std::string& name) const;
  const SymbolicPin* pin(const std::string& name) const;

 private:
  mutable std::unordered_map<std::string, std::size_t> device_index_, pin_index_;
  mutable std::size_t devices_indexed_ = 0, pins_indexed_ = 0;
};

// The terminals each supported kit device offers to net stubs.
const std::vector<std::string>& device_terminals(const std::string& kind);

// Reads and validates a .sym file; throws InputError (file:line: what) on any problem.
SymbolicCell read_symbolic_cell(const std::string& path);
SymbolicCell parse_symbolic_cell(const std::string& text, const std::string& file_name);

}  // namespace rulegrid
