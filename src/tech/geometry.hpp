#pragma once
// Layout geometry in database units (1 dbu = 1 nm, the GDS unit rulegrid writes).
#include <cstdint>
#include <string>
#include <vector>

namespace rulegrid {

using Coord = std::int64_t;  // nanometres

struct LayerPurpose {
  int layer = 0;
  int datatype = 0;
  bool operator<(const LayerPurpose& o) const { return layer != o.layer ? layer < o.layer : datatype < o.datatype; }
  bool operator==(const LayerPurpose& o) const { return layer == o.layer && datatype == o.datatype; }
};

struct Box {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;  // x0 < x1, y0 < y1
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool overlaps(const Box& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
  bool touches(const Box& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
  Box inflated(Coord d) const { return Box{x0 - d, y0 - d, x1 + d, y1 + d}; }
  bool operator<(const Box& o) const {
    if (x0 != o.x0) return x0 < o.x0;
    if (y0 != o.y0) return y0 < o.y0;
    if (x1 != o.x1) return x1 < o.x1;
    return y1 < o.y1;
  }
  bool operator==(const Box& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

struct Shape {
  LayerPurpose layer;
  Box box;
};

struct Label {
  LayerPurpose layer;
  Coord x = 0, y = 0;
  std::string text;
};

// A reference to another structure (GDS SREF): mirrored about the x axis first, then rotated, then moved.
struct StructureRef {
  std::string structure;
  Coord x = 0, y = 0;
  bool mirror_x = false;
  int rotation_degrees = 0;  // 0, 90, 180, 270
};

struct Structure {
  std::string name;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<StructureRef> refs;
};

struct Library {
  std::string name = "rulegrid";
  double user_units_per_dbu = 1e-3;  // 1 dbu = 0.001 um
  double metres_per_dbu = 1e-9;
  std::vector<Structure> structures;
};

}  // namespace rulegrid
