#pragma once
// Limits of the technology table that guard rulegrid's inputs: the kit PCells' parameter ranges
// (checked before probing) and the sizes the tool accepts (so that grid arithmetic cannot overflow
// and a run stays short). Lengths in nm (dbu).
#include <string>
#include <vector>

#include "tech/geometry.hpp"

namespace rulegrid::tech {

// One parameter a device kind accepts. Lengths are written with a 'u' suffix (as the PCell takes them:
// "2u"); counts are whole numbers; text parameters must equal `text` exactly.
struct ParameterRange {
  enum class Kind { Length, Count, Text };
  std::string name;
  Kind kind = Kind::Length;
  bool required = true;
  double min = 0, max = 0;  // nm for lengths, plain for counts (inclusive)
  std::string text;         // the only value a Text parameter may have
  std::string source;       // where the range comes from (kit file and key)
};

struct DeviceRanges {
  std::string kind;
  std::vector<ParameterRange> parameters;
  // nmos only: the per-finger width w/ng must lie in [min_finger_width, max_finger_width] (nm).
  double min_finger_width = 0, max_finger_width = 0;
  bool even_fingers = false;  // device access joins drain strips between source strips
};

// Ranges of the SG13_dev PCells rulegrid uses (libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
// techParams and the PCells' RangeConstraints), and of the ptap rulegrid draws itself.
const std::vector<DeviceRanges>& device_ranges();
const DeviceRanges* device_ranges_for(const std::string& kind);

struct InputLimits {
  // The widest cell accepted: 2048 sites of 0.48 um = 983.04 um (2340 routing columns). The router's grid
  // is then 2340 x 46 x 3 nodes; every count and coordinate stays far inside int / int64 (grid indices
  // < 2^31, nm < 2^40). Coordinates are bounded while they are parsed, before any arithmetic.
  int max_width_sites = 2048;
  // A probed footprint's coordinates must lie within +-2 mm of the PCell origin (the kit's longest
  // resistor, maxL 1m = 1 mm, and its heads); anything beyond is a damaged footprint file.
  Coord max_footprint_coordinate = 2000000;
  // The longest name (cell, pin, net, device) accepted: GDS/LEF names stay far below record limits,
  // and <cell>.routed.gds stays within a file name (255 bytes).
  std::size_t max_name_length = 128;
};

const InputLimits& input_limits();

}  // namespace rulegrid::tech
