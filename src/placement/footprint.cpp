#include "placement/footprint.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "util/errors.hpp"

namespace rulegrid {

std::vector<Box> Footprint::on(const LayerPurpose& layer) const {
  std::vector<Box> boxes;
  for (const auto& s : shapes)
    if (s.layer == layer) boxes.push_back(s.box);
  return boxes;
}

Box Footprint::bbox(const LayerPurpose& layer) const {
  auto boxes = on(layer);
  if (boxes.empty())
    throw std::runtime_error("footprint " + key + " has no shape on layer " + std::to_string(layer.layer) + "/" +
                             std::to_string(layer.datatype));
  Box b = boxes.front();
  for (const auto& o : boxes) b = Box{std::min(b.x0, o.x0), std::min(b.y0, o.y0), std::max(b.x1, o.x1), std::max(b.y1, o.y1)};
  return b;
}

bool drawn_by_rulegrid(const SymbolicDevice& device) { return device.kind == "ptap"; }

std::string pcell_name(const SymbolicDevice& device) { return device.kind; }

std::string footprint_key(const SymbolicDevice& device) {
  std::string key = device.kind;
  for (const auto& [name, value] : device.parameters) key += "," + name + "=" + value;  // std::map: sorted
  return key;
}

std::string pcell_requests(const SymbolicCell& cell) {
  std::set<std::string> lines;
  for (const auto& d : cell.devices) {
    if (drawn_by_rulegrid(d)) continue;
    std::string line = footprint_key(d) + " " + pcell_name(d);
    for (const auto& [name, value] : d.parameters) line += " " + name + "=" + value;
    lines.insert(line);
  }
  std::string text;
  for (const auto& l : lines) text += l + "\n";
  return text;
}

std::map<std::string, Footprint> read_footprints(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open footprint file");
  std::map<std::string, Footprint> footprints;
  Footprint* current = nullptr;
  std::string raw;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    std::istringstream words(raw);
    std::string keyword;
    if (!(words >> keyword) || keyword[0] == '#') continue;
    if (keyword == "footprint") {
      std::string key;
      words >> key;
      current = &footprints[key];
      current->key = key;
    } else if (keyword == "shape") {
      if (!current) throw InputError(path, line, "shape before any footprint");
      Shape s;
      if (!(words >> s.layer.layer >> s.layer.datatype >> s.box.x0 >> s.box.y0 >> s.box.x1 >> s.box.y1))
        throw InputError(path, line, "expected 'shape <layer> <datatype> x0 y0 x1 y1'");
      current->shapes.push_back(s);
    } else if (keyword == "end") {
      current = nullptr;
    } else {
      throw InputError(path, line, "unknown keyword '" + keyword + "'");
    }
  }
  return footprints;
}

}  // namespace rulegrid
