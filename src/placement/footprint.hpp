#pragma once
// The drawn shapes of a kit PCell for one parameter set, as KLayout draws it
// (scripts/probe_pcells.py writes them; rulegrid reads them to know where terminals and keep-outs are).
#include <map>
#include <string>
#include <vector>

#include "symbolic/symbolic_cell.hpp"
#include "tech/geometry.hpp"

namespace rulegrid {

struct Footprint {
  std::string key;
  std::vector<Shape> shapes;  // relative to the PCell origin, R0
  std::string file;           // where it was read (probe output) and the line of its 'footprint' keyword
  int line = 0;

  // "file:line" of the footprint, for error messages ("rulegrid" when rulegrid drew it itself).
  std::string where() const;

  std::vector<Box> on(const LayerPurpose& layer) const;
  Box bbox(const LayerPurpose& layer) const;  // throws if the layer is empty
};

// Kinds rulegrid draws itself from the technology table (no kit PCell, nothing to probe).
bool drawn_by_rulegrid(const SymbolicDevice& device);

// The library cell name (SG13_dev) and the parameter string the PCell is asked with.
std::string pcell_name(const SymbolicDevice& device);
// A canonical key for a device's parameter set: kind and sorted parameters.
std::string footprint_key(const SymbolicDevice& device);

// "<key> <pcell> name=value ..." lines, one per distinct parameter set, sorted.
std::string pcell_requests(const SymbolicCell& cell);

// Reads the probe output: "footprint <key>" then "shape <layer> <datatype> x0 y0 x1 y1" lines (nm), "end".
std::map<std::string, Footprint> read_footprints(const std::string& path);

}  // namespace rulegrid
