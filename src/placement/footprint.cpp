#include "placement/footprint.hpp"

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "tech/limits.hpp"
#include "util/errors.hpp"

namespace rulegrid {

std::vector<Box> Footprint::on(const LayerPurpose& layer) const {
  std::vector<Box> boxes;
  for (const auto& s : shapes)
    if (s.layer == layer) boxes.push_back(s.box);
  return boxes;
}

std::string Footprint::where() const { return file.empty() ? std::string("rulegrid") : file + ":" + std::to_string(line); }

Box Footprint::bbox(const LayerPurpose& layer) const {
  auto boxes = on(layer);
  if (boxes.empty())
    throw InputError(file, line, "footprint " + key + " has no shape on layer " + std::to_string(layer.layer) + "/" +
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
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError(path, 0, std::string("cannot open footprint file: ") + std::strerror(errno));
  const Coord limit = tech::input_limits().max_footprint_coordinate;
  std::map<std::string, Footprint> footprints;
  Footprint* current = nullptr;
  std::string raw;
  int line = 0;
  while (std::getline(in, raw)) {
    ++line;
    std::istringstream words(raw);
    std::string keyword;
    if (!(words >> keyword) || keyword[0] == '#') continue;
    std::string extra;
    if (keyword == "footprint") {
      if (current) throw InputError(path, line, "footprint " + current->key + " (line " + std::to_string(current->line) + ") has no 'end'");
      std::string key;
      if (!(words >> key) || (words >> extra)) throw InputError(path, line, "expected 'footprint <key>'");
      auto inserted = footprints.emplace(key, Footprint{});
      if (!inserted.second) throw InputError(path, line, "footprint " + key + " given twice (first on line " + std::to_string(inserted.first->second.line) + ")");
      current = &inserted.first->second;
      current->key = key;
      current->file = path;
      current->line = line;
    } else if (keyword == "shape") {
      if (!current) throw InputError(path, line, "shape before any footprint");
      Shape s;
      if (!(words >> s.layer.layer >> s.layer.datatype >> s.box.x0 >> s.box.y0 >> s.box.x1 >> s.box.y1) || (words >> extra))
        throw InputError(path, line, "expected 'shape <layer> <datatype> x0 y0 x1 y1' (whole numbers, nm)");
      if (s.layer.layer < 0 || s.layer.layer > 32767 || s.layer.datatype < 0 || s.layer.datatype > 32767)
        throw InputError(path, line, "layer/datatype " + std::to_string(s.layer.layer) + "/" + std::to_string(s.layer.datatype) + " out of range 0..32767");
      for (Coord v : {s.box.x0, s.box.y0, s.box.x1, s.box.y1})
        if (v < -limit || v > limit)
          throw InputError(path, line, "coordinate " + std::to_string(v) + " nm lies further than " + std::to_string(limit) + " nm from the PCell origin");
      if (!(s.box.x0 < s.box.x1 && s.box.y0 < s.box.y1)) throw InputError(path, line, "empty or inverted box (expected x0 < x1 and y0 < y1)");
      current->shapes.push_back(s);
    } else if (keyword == "end") {
      if (!current) throw InputError(path, line, "'end' without a footprint");
      if (current->shapes.empty()) throw InputError(path, current->line, "footprint " + current->key + " has no shapes (did the PCell fail?)");
      current = nullptr;
    } else {
      throw InputError(path, line, "unknown keyword '" + keyword.substr(0, 40) + "' (expected footprint, shape or end)");
    }
  }
  if (current) throw InputError(path, current->line, "footprint " + current->key + " has no 'end' (truncated file?)");
  return footprints;
}

}  // namespace rulegrid
