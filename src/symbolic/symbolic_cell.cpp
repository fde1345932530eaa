#include "symbolic/symbolic_cell.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "tech/technology.hpp"
#include "util/errors.hpp"

namespace rulegrid {

const SymbolicDevice* SymbolicCell::device(const std::string& n) const {
  for (const auto& d : devices)
    if (d.name == n) return &d;
  return nullptr;
}

const SymbolicPin* SymbolicCell::pin(const std::string& n) const {
  for (const auto& p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

const std::vector<std::string>& device_terminals(const std::string& kind) {
  static const std::map<std::string, std::vector<std::string>> terminals = {
      {"nmos", {"D", "G", "S"}},
      {"npn13G2", {"C", "B", "E", "SUB"}},  // SUB: the contacted ptap guard ring
      {"rppd", {"A", "B"}},                 // A: lower contact, B: upper contact
      {"rsil", {"A", "B"}},
      {"ptap", {"SUB"}},                    // a substrate tie rulegrid draws itself (no PCell)
  };
  static const std::vector<std::string> none;
  auto found = terminals.find(kind);
  return found == terminals.end() ? none : found->second;
}

namespace {

std::vector<std::string> split_words(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream in(line.substr(0, line.find('#')));
  for (std::string w; in >> w;) words.push_back(w);
  return words;
}

// A grid coordinate must be a whole number of tracks: "3.5" or "x" is off-grid.
int parse_grid_coordinate(const std::string& word, const std::string& file, int line, const std::string& what) {
  std::size_t used = 0;
  int value = 0;
  try {
    value = std::stoi(word, &used);
  } catch (...) {
    used = 0;
  }
  if (used == 0 || used != word.size())
    throw InputError(file, line, what + " '" + word + "' is off the routing grid (expected a whole track number)");
  if (value < 0) throw InputError(file, line, what + " '" + word + "' is negative");
  return value;
}

PinKind parse_pin_kind(const std::string& word, const std::string& file, int line) {
  static const std::map<std::string, PinKind> kinds = {{"input", PinKind::Input},   {"output", PinKind::Output},
                                                       {"power", PinKind::Power},   {"ground", PinKind::Ground},
                                                       {"bias", PinKind::Bias}};
  auto found = kinds.find(word);
  if (found == kinds.end())
    throw InputError(file, line, "unknown pin kind '" + word + "' (expected input, output, power, ground or bias)");
  return found->second;
}

}  // namespace

SymbolicCell parse_symbolic_cell(const std::string& text, const std::string& file) {
  SymbolicCell cell;
  cell.file = file;
  std::istringstream in(text);
  std::string raw;
  int line = 0;
  std::set<std::string> net_names;
  while (std::getline(in, raw)) {
    ++line;
    auto w = split_words(raw);
    if (w.empty()) continue;
    const std::string& keyword = w[0];
    if (keyword == "cell") {
      if (w.size() != 2) throw InputError(file, line, "expected 'cell <name>'");
      cell.name = w[1];
    } else if (keyword == "width") {
      if (w.size() != 2) throw InputError(file, line, "expected 'width <sites>'");
      cell.width_sites = parse_grid_coordinate(w[1], file, line, "width");
    } else if (keyword == "pin") {
      // pin <name> <kind> [<layer> <column> <row>]
      if (w.size() != 3 && w.size() != 6)
        throw InputError(file, line, "expected 'pin <name> <kind>' or 'pin <name> <kind> <layer> <column> <row>'");
      SymbolicPin pin;
      pin.name = w[1];
      pin.kind = parse_pin_kind(w[2], file, line);
      pin.line = line;
      const bool template_pin = pin.kind == PinKind::Power || pin.kind == PinKind::Ground || pin.kind == PinKind::Bias;
      if (template_pin && w.size() != 3)
        throw InputError(file, line, "pin '" + pin.name + "' is a rail or the bias track: its place is fixed by the template");
      if (!template_pin) {
        if (w.size() != 6) throw InputError(file, line, "signal pin '" + pin.name + "' needs <layer> <column> <row>");
        if (w[3] != "Metal2" && w[3] != "Metal3")
          throw InputError(file, line, "pin layer '" + w[3] + "' is not a pin layer (Metal2 or Metal3)");
        pin.layer = w[3];
        pin.column = parse_grid_coordinate(w[4], file, line, "pin column");
        pin.row = parse_grid_coordinate(w[5], file, line, "pin row");
      }
      if (!net_names.insert(pin.name).second) throw InputError(file, line, "net '" + pin.name + "' declared twice");
      cell.pins.push_back(pin);
    } else if (keyword == "internal") {
      for (std::size_t i = 1; i < w.size(); ++i) {
        if (!net_names.insert(w[i]).second) throw InputError(file, line, "net '" + w[i] + "' declared twice");
        cell.internal_nets.push_back(w[i]);
      }
    } else if (keyword == "device") {
      // device <name> <kind> <param=value>... at <column> <row> [MX]
      auto at = std::find(w.begin(), w.end(), "at");
      if (w.size() < 3 || at == w.end() || std::distance(at, w.end()) < 3)
        throw InputError(file, line, "expected 'device <name> <kind> <param=value>... at <column> <row> [MX]'");
      SymbolicDevice device;
      device.name = w[1];
      device.kind = w[2];
      device.line = line;
      if (device_terminals(device.kind).empty())
        throw InputError(file, line, "unknown device '" + device.kind + "' (expected nmos, npn13G2, rppd, rsil or ptap)");
      if (cell.device(device.name)) throw InputError(file, line, "device '" + device.name + "' declared twice");
      for (auto p = w.begin() + 3; p != at; ++p) {
        auto eq = p->find('=');
        if (eq == std::string::npos || eq == 0 || eq + 1 == p->size())
          throw InputError(file, line, "parameter '" + *p + "' is not of the form name=value");
        device.parameters[p->substr(0, eq)] = p->substr(eq + 1);
      }
      if (device.kind == "nmos" && device.parameters.count("model") == 0)
        throw InputError(file, line, "nmos '" + device.name + "' needs model=sg13_lv_nmos");
      device.column = parse_grid_coordinate(*(at + 1), file, line, "device column");
      device.row = parse_grid_coordinate(*(at + 2), file, line, "device row");
      if (std::distance(at, w.end()) == 4) {
        if (*(at + 3) != "MX") throw InputError(file, line, "unknown orientation '" + *(at + 3) + "' (only MX)");
        device.mirror_x = true;
      } else if (std::distance(at, w.end()) > 4) {
        throw InputError(file, line, "unexpected words after the device position");
      }
      cell.devices.push_back(device);
    } else if (keyword == "net") {
      // net <device>.<terminal> <net>
      if (w.size() != 3) throw InputError(file, line, "expected 'net <device>.<terminal> <net>'");
      auto dot = w[1].find('.');
      if (dot == std::string::npos) throw InputError(file, line, "expected <device>.<terminal>, got '" + w[1] + "'");
      NetStub stub{w[1].substr(0, dot), w[1].substr(dot + 1), w[2], line};
      const SymbolicDevice* device = cell.device(stub.device);
      if (!device) throw InputError(file, line, "unknown device '" + stub.device + "'");
      const auto& terminals = device_terminals(device->kind);
      if (std::find(terminals.begin(), terminals.end(), stub.terminal) == terminals.end())
        throw InputError(file, line, "device '" + stub.device + "' (" + device->kind + ") has no terminal '" + stub.terminal + "'");
      if (!net_names.count(stub.net)) throw InputError(file, line, "unknown net '" + stub.net + "' (declare it as a pin or internal)");
      for (const auto& s : cell.stubs)
        if (s.device == stub.device && s.terminal == stub.terminal)
          throw InputError(file, line, "terminal " + w[1] + " already has a net stub (line " + std::to_string(s.line) + ")");
      cell.stubs.push_back(stub);
    } else {
      throw InputError(file, line, "unknown keyword '" + keyword + "'");
    }
  }
  if (cell.name.empty()) throw InputError(file, line, "missing 'cell <name>'");
  if (cell.width_sites <= 0) throw InputError(file, line, "missing 'width <sites>'");
  const auto& templ = tech::cml_template();
  for (const auto& d : cell.devices) {
    if (d.column >= tech::grid_columns(cell.width_sites) || d.row >= templ.height_tracks)
      throw InputError(file, d.line, "device '" + d.name + "' lies outside the cell");
    for (const auto& t : device_terminals(d.kind)) {
      bool stubbed = std::any_of(cell.stubs.begin(), cell.stubs.end(),
                                 [&](const NetStub& s) { return s.device == d.name && s.terminal == t; });
      if (!stubbed) throw InputError(file, d.line, "terminal " + d.name + "." + t + " has no net stub");
    }
  }
  // Every cell carries the VB track (the row's bias runs through it even where no device uses it).
  if (std::none_of(cell.pins.begin(), cell.pins.end(), [](const SymbolicPin& p) { return p.kind == PinKind::Bias; })) {
    if (net_names.count(templ.bias_net)) throw InputError(file, line, "net '" + templ.bias_net + "' is the bias track's: declare it as 'pin " + templ.bias_net + " bias'");
    cell.pins.push_back(SymbolicPin{templ.bias_net, PinKind::Bias, "", -1, -1, line});
  }
  for (const auto& p : cell.pins) {
    if (p.column >= tech::grid_columns(cell.width_sites) || p.row >= templ.height_tracks)
      throw InputError(file, p.line, "pin '" + p.name + "' lies outside the cell");
    bool used = std::any_of(cell.stubs.begin(), cell.stubs.end(), [&](const NetStub& s) { return s.net == p.name; });
    if (!used && p.kind != PinKind::Bias) throw InputError(file, p.line, "pin '" + p.name + "' has no net: no terminal connects to it");
  }
  return cell;
}

SymbolicCell read_symbolic_cell(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open symbolic cell file");
  std::stringstream text;
  text << in.rdbuf();
  return parse_symbolic_cell(text.str(), path);
}

}  // namespace rulegrid
