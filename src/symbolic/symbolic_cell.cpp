#include "symbolic/symbolic_cell.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <tuple>
#include <set>
#include <sstream>

#include "tech/limits.hpp"
#include "tech/technology.hpp"
#include "util/errors.hpp"

namespace rulegrid {

// Name lookups go through an index (name -> position) extended lazily as devices and pins are added
// (they are only ever appended): a cell with 50,000 devices is read in n log n time.
const SymbolicDevice* SymbolicCell::device(const std::string& n) const {
  if (devices_indexed_ > devices.size()) device_index_.clear(), devices_indexed_ = 0;
  for (; devices_indexed_ < devices.size(); ++devices_indexed_) device_index_.emplace(devices[devices_indexed_].name, devices_indexed_);
  auto found = device_index_.find(n);
  return found == device_index_.end() ? nullptr : &devices[found->second];
}

const SymbolicPin* SymbolicCell::pin(const std::string& n) const {
  if (pins_indexed_ > pins.size()) pin_index_.clear(), pins_indexed_ = 0;
  for (; pins_indexed_ < pins.size(); ++pins_indexed_) pin_index_.emplace(pins[pins_indexed_].name, pins_indexed_);
  auto found = pin_index_.find(n);
  return found == pin_index_.end() ? nullptr : &pins[found->second];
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

// A grid coordinate must be a whole number of tracks: "3.5" or "x" is off-grid. Values are bounded
// by `limit` (inclusive) before any arithmetic, so nothing downstream can overflow.
int parse_grid_coordinate(const std::string& word, const std::string& file, int line, const std::string& what,
                          long long limit) {
  std::size_t digits = word.size() > 0 && (word[0] == '-' || word[0] == '+') ? 1 : 0;
  const bool negative = !word.empty() && word[0] == '-';
  if (digits == word.size() || word.find_first_not_of("0123456789", digits) != std::string::npos)
    throw InputError(file, line, what + " '" + word + "' is off the routing grid (expected a whole track number)");
  if (negative) throw InputError(file, line, what + " '" + word + "' is negative");
  long long value = 0;
  for (std::size_t i = digits; i < word.size(); ++i) {
    value = value * 10 + (word[i] - '0');
    if (value > limit) throw InputError(file, line, what + " '" + word + "' is larger than " + std::to_string(limit));
  }
  return static_cast<int>(value);
}

// Names become GDS structure names, LEF macro/pin names and CDL nodes: letters, digits and '_',
// not starting with a digit, and not longer than the limit of the technology table.
void check_name(const std::string& name, const std::string& what, const std::string& file, int line) {
  const auto& limits = tech::input_limits();
  if (name.size() > limits.max_name_length)
    throw InputError(file, line, what + " name is longer than " + std::to_string(limits.max_name_length) + " characters");
  const bool ok = !name.empty() && !std::isdigit(static_cast<unsigned char>(name[0])) &&
                  std::all_of(name.begin(), name.end(), [](char ch) {
                    return std::isalnum(static_cast<unsigned char>(ch)) || ch == '_';
                  });
  if (!ok) throw InputError(file, line, what + " name '" + name + "' must be letters, digits and '_', not starting with a digit");
}

// "<number>u" -> nm; false when the word is not a plain decimal number followed by 'u'.
bool parse_microns(const std::string& word, double& nm) {
  if (word.size() < 2 || word.back() != 'u') return false;
  const std::string number = word.substr(0, word.size() - 1);
  if (number.find_first_not_of("0123456789.") != std::string::npos || std::count(number.begin(), number.end(), '.') > 1 ||
      number == ".")
    return false;
  nm = std::stod(number) * 1000.0;
  return std::isfinite(nm);
}

std::string microns_text(double nm) {
  std::ostringstream s;
  s << nm / 1000.0 << "u";
  return s.str();
}

// Device parameters against the kit PCell's ranges (src/tech/limits.hpp), before anything is probed.
void check_parameters(const SymbolicDevice& device, const std::string& file) {
  const tech::DeviceRanges* ranges = tech::device_ranges_for(device.kind);
  if (!ranges) return;
  const int line = device.line;
  const std::string who = device.kind + " '" + device.name + "'";
  std::map<std::string, double> values;
  for (const auto& [name, value] : device.parameters) {
    auto range = std::find_if(ranges->parameters.begin(), ranges->parameters.end(),
                              [&](const tech::ParameterRange& r) { return r.name == name; });
    if (range == ranges->parameters.end()) {
      std::string known;
      for (const auto& r : ranges->parameters) known += (known.empty() ? "" : ", ") + r.name;
      throw InputError(file, line, who + ": unknown parameter '" + name + "' (" + device.kind + " takes " + known + ")");
    }
    using K = tech::ParameterRange::Kind;
    if (range->kind == K::Text) {
      if (value != range->text) throw InputError(file, line, who + ": " + name + "='" + value + "' is not supported (expected " + name + "=" + range->text + ")");
      continue;
    }
    double v = 0;
    if (range->kind == K::Length) {
      if (!parse_microns(value, v))
        throw InputError(file, line, who + ": " + name + "='" + value + "' is not a length (expected a number in um, e.g. " + name + "=2u)");
      if (v < range->min || v > range->max)
        throw InputError(file, line, who + ": " + name + "=" + value + " is outside the kit's range " + microns_text(range->min) +
                                         " .. " + microns_text(range->max) + " (" + range->source + ")");
    } else {
      if (value.empty() || value.size() > 9 || value.find_first_not_of("0123456789") != std::string::npos)
        throw InputError(file, line, who + ": " + name + "='" + value + "' is not a whole number");
      v = std::stod(value);
      if (v < range->min || v > range->max)
        throw InputError(file, line, who + ": " + name + "=" + value + " is outside the kit's range " + std::to_string(static_cast<long long>(range->min)) +
                                         " .. " + std::to_string(static_cast<long long>(range->max)) + " (" + range->source + ")");
    }
    values[name] = v;
  }
  for (const auto& r : ranges->parameters)
    if (r.required && !device.parameters.count(r.name))
      throw InputError(file, line, who + " needs the parameter " + r.name + (r.kind == tech::ParameterRange::Kind::Text ? "=" + r.text : "="));
  if (ranges->max_finger_width > 0) {
    const double finger = values.at("w") / values.at("ng");
    if (finger < ranges->min_finger_width || finger > ranges->max_finger_width)
      throw InputError(file, line, who + ": finger width w/ng = " + microns_text(finger) + " is outside the kit's range " +
                                       microns_text(ranges->min_finger_width) + " .. " + microns_text(ranges->max_finger_width) +
                                       " (sg13g2_tech.json nmos_minW / nmos_maxW)");
  }
  if (ranges->even_fingers && static_cast<long long>(values.at("ng")) % 2 != 0)
    throw InputError(file, line, who + ": ng=" + device.parameters.at("ng") + " is odd (device access needs an even finger count: ng=2, 4, ...)");
}

}  // namespace

const char* lef_direction(PinDirection direction) {
  switch (direction) {
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::Inout: return "INOUT";
    case PinDirection::Input: break;
  }
  return "INPUT";
}

namespace {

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
  std::set<std::string> net_names, used_nets;
  std::map<std::pair<std::string, std::string>, int> stub_lines;  // (device, terminal) -> line
  while (std::getline(in, raw)) {
    ++line;
    auto w = split_words(raw);
    if (w.empty()) continue;
    const std::string& keyword = w[0];
    if (keyword == "cell") {
      if (w.size() != 2) throw InputError(file, line, "expected 'cell <name>'");
      if (!cell.name.empty()) throw InputError(file, line, "second 'cell' line (the cell is named on line " + std::to_string(cell.line) + ")");
      check_name(w[1], "cell", file, line);
      cell.name = w[1];
      cell.line = line;
    } else if (keyword == "width") {
      if (w.size() != 2) throw InputError(file, line, "expected 'width <sites>'");
      if (cell.width_sites > 0) throw InputError(file, line, "second 'width' line");
      const int max_width = tech::input_limits().max_width_sites;
      cell.width_sites = parse_grid_coordinate(w[1], file, line, "width", max_width);
      cell.width_line = line;
    } else if (keyword == "pin") {
      // pin <name> <kind> [<layer> <column> <row>]; pin <name> bias [input|output]
      if (w.size() < 3 || w.size() > 6 || w.size() == 5)
        throw InputError(file, line, "expected 'pin <name> <kind>', 'pin <name> bias input|output' or 'pin <name> <kind> <layer> <column> <row>'");
      SymbolicPin pin;
      check_name(w[1], "pin", file, line);
      pin.name = w[1];
      pin.kind = parse_pin_kind(w[2], file, line);
      pin.line = line;
      pin.direction = pin.kind == PinKind::Output ? PinDirection::Output
                      : (pin.kind == PinKind::Power || pin.kind == PinKind::Ground) ? PinDirection::Inout
                                                                                    : PinDirection::Input;
      const bool template_pin = pin.kind == PinKind::Power || pin.kind == PinKind::Ground || pin.kind == PinKind::Bias;
      if (pin.kind == PinKind::Bias && w.size() == 4) {
        // who drives the bias track here: 'input' (a tail gate, the default) or 'output' (the cell drives VB)
        if (w[3] == "output") pin.direction = PinDirection::Output;
        else if (w[3] != "input")
          throw InputError(file, line, "bias pin '" + pin.name + "': direction '" + w[3] + "' is not input or output");
      } else if (template_pin && w.size() != 3) {
        throw InputError(file, line, "pin '" + pin.name + "' is a rail or the bias track: its place is fixed by the template" +
                                         std::string(pin.kind == PinKind::Bias ? " (only a direction may follow: input or output)" : ""));
      }
      if (!template_pin) {
        if (w.size() != 6) throw InputError(file, line, "signal pin '" + pin.name + "' needs <layer> <column> <row>");
        if (w[3] != "Metal2" && w[3] != "Metal3")
          throw InputError(file, line, "pin layer '" + w[3] + "' is not a pin layer (Metal2 or Metal3)");
        pin.layer = w[3];
        pin.column = parse_grid_coordinate(w[4], file, line, "pin column", tech::grid_columns(tech::input_limits().max_width_sites));
        pin.row = parse_grid_coordinate(w[5], file, line, "pin row", tech::cml_template().height_tracks);
      }
      if (!net_names.insert(pin.name).second) throw InputError(file, line, "net '" + pin.name + "' declared twice");
      cell.net_lines[pin.name] = line;
      cell.pins.push_back(pin);
    } else if (keyword == "internal") {
      if (w.size() < 2) throw InputError(file, line, "expected 'internal <net> ...'");
      for (std::size_t i = 1; i < w.size(); ++i) {
        check_name(w[i], "net", file, line);
        if (!net_names.insert(w[i]).second) throw InputError(file, line, "net '" + w[i] + "' declared twice");
        cell.internal_nets.push_back(w[i]);
        cell.net_lines[w[i]] = line;
      }
    } else if (keyword == "device") {
      // device <name> <kind> <param=value>... at <column> <row> [MX]
      auto at = std::find(w.begin(), w.end(), "at");
      if (w.size() < 3 || at == w.end() || std::distance(at, w.end()) < 3)
        throw InputError(file, line, "expected 'device <name> <kind> <param=value>... at <column> <row> [MX]'");
      SymbolicDevice device;
      check_name(w[1], "device", file, line);
      device.name = w[1];
      device.kind = w[2];
      device.line = line;
      if (device_terminals(device.kind).empty())
        throw InputError(file, line, "unknown device '" + device.kind + "' (expected nmos, npn13G2, rppd, rsil or ptap)");
      if (const SymbolicDevice* earlier = cell.device(device.name))
        throw InputError(file, line, "device '" + device.name + "' declared twice (first on line " + std::to_string(earlier->line) + ")");
      for (auto p = w.begin() + 3; p != at; ++p) {
        auto eq = p->find('=');
        if (eq == std::string::npos || eq == 0 || eq + 1 == p->size())
          throw InputError(file, line, "parameter '" + *p + "' is not of the form name=value");
        if (!device.parameters.emplace(p->substr(0, eq), p->substr(eq + 1)).second)
          throw InputError(file, line, "parameter '" + p->substr(0, eq) + "' given twice");
      }
      if (device.kind == "nmos" && device.parameters.count("model") == 0)
        throw InputError(file, line, "nmos '" + device.name + "' needs model=sg13_lv_nmos");
      check_parameters(device, file);
      device.column = parse_grid_coordinate(*(at + 1), file, line, "device column", tech::grid_columns(tech::input_limits().max_width_sites));
      device.row = parse_grid_coordinate(*(at + 2), file, line, "device row", tech::cml_template().height_tracks);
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
      auto stubbed = stub_lines.emplace(std::make_pair(stub.device, stub.terminal), line);
      if (!stubbed.second)
        throw InputError(file, line, "terminal " + w[1] + " already has a net stub (line " + std::to_string(stubbed.first->second) + ")");
      used_nets.insert(stub.net);
      cell.stubs.push_back(stub);
    } else {
      std::string shown;
      for (char ch : keyword.substr(0, 40)) shown += std::isprint(static_cast<unsigned char>(ch)) ? ch : '?';
      throw InputError(file, line, "unknown keyword '" + shown + (keyword.size() > 40 ? "...'" : "'") +
                                       " (expected cell, width, pin, internal, device or net)");
    }
  }
  if (cell.name.empty()) throw InputError(file, line, "missing 'cell <name>'");
  if (cell.width_sites <= 0) throw InputError(file, cell.width_line ? cell.width_line : line, cell.width_line ? "width must be at least 1 site" : "missing 'width <sites>'");
  const auto& templ = tech::cml_template();
  for (const auto& d : cell.devices) {
    if (d.column >= tech::grid_columns(cell.width_sites) || d.row >= templ.height_tracks)
      throw InputError(file, d.line, "device '" + d.name + "' lies outside the cell (column " + std::to_string(d.column) + ", row " +
                                         std::to_string(d.row) + "; the cell has columns 0.." + std::to_string(tech::grid_columns(cell.width_sites) - 1) +
                                         ", rows 0.." + std::to_string(templ.height_tracks - 1) + ")");
    for (const auto& t : device_terminals(d.kind)) {
      if (!stub_lines.count({d.name, t})) throw InputError(file, d.line, "terminal " + d.name + "." + t + " has no net stub");
    }
  }
  // Every cell carries the VB track (the row's bias runs through it even where no device uses it).
  if (std::none_of(cell.pins.begin(), cell.pins.end(), [](const SymbolicPin& p) { return p.kind == PinKind::Bias; })) {
    if (net_names.count(templ.bias_net)) throw InputError(file, line, "net '" + templ.bias_net + "' is the bias track's: declare it as 'pin " + templ.bias_net + " bias'");
    cell.pins.push_back(SymbolicPin{templ.bias_net, PinKind::Bias, "", -1, -1, line});
  }
  // Signal pins (a bar of pin_bar_nodes nodes: Metal2 upwards, Metal3 to the right): inside the cell,
  // off row 0 (a bar there reaches below the cell edge into the neighbouring row), on horizontal layers
  // off the end columns (it would meet the neighbouring cell's pin end to end); two pins never start
  // on the same grid node.
  const int columns = tech::grid_columns(cell.width_sites);
  std::map<std::tuple<std::string, int, int>, const SymbolicPin*> pin_nodes;
  for (const auto& p : cell.pins) {
    if (p.column >= columns || p.row >= templ.height_tracks)
      throw InputError(file, p.line, "pin '" + p.name + "' lies outside the cell (column " + std::to_string(p.column) + ", row " +
                                         std::to_string(p.row) + "; the cell has columns 0.." + std::to_string(columns - 1) +
                                         ", rows 0.." + std::to_string(templ.height_tracks - 1) + ")");
    if (!p.layer.empty()) {
      if (p.row == 0)
        throw InputError(file, p.line, "pin '" + p.name + "' is on row 0, the VSS edge of the cell: its wire would reach below the cell "
                                           "(signal pins use rows 1.." + std::to_string(templ.height_tracks - 1) + ")");
      const int last_column = p.column + templ.pin_bar_nodes - 1;
      if (tech::metal(tech::routing_layer_by_name(p.layer)).horizontal && (p.column == 0 || last_column >= columns - 1))
        throw InputError(file, p.line, "pin '" + p.name + "' on " + p.layer + " reaches the cell's end column (its bar spans columns " +
                                           std::to_string(p.column) + ".." + std::to_string(last_column) +
                                           "): its wire would reach the cell edge (a bar starts on columns 1.." + std::to_string(columns - 1 - templ.pin_bar_nodes) + ")");
      auto placed = pin_nodes.emplace(std::make_tuple(p.layer, p.column, p.row), &p);
      if (!placed.second)
        throw InputError(file, p.line, "pin '" + p.name + "' is on the same grid node as pin '" + placed.first->second->name + "' (line " +
                                           std::to_string(placed.first->second->line) + ")");
    }
    bool used = used_nets.count(p.name) != 0;
    if (!used && p.kind != PinKind::Bias) throw InputError(file, p.line, "pin '" + p.name + "' has no net: no terminal connects to it");
  }
  return cell;
}

SymbolicCell read_symbolic_cell(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, std::string("cannot open symbolic cell file: ") + std::strerror(errno));
  std::stringstream text;
  text << in.rdbuf();
  return parse_symbolic_cell(text.str(), path);
}

}  // namespace rulegrid
