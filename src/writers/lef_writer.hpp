#pragma once
// Block LEF (5.8) for one cell: MACRO with CLASS CORE, SIZE, SITE, SYMMETRY, PINs with PORT rectangles, OBS.
// Coordinates are database units (nm) and are written in micrometres with three decimals.
// Deterministic: pins, ports and obstructions in the given order, ports grouped by layer in the order
// each layer first appears.
#include <string>
#include <utility>
#include <vector>

#include "tech/geometry.hpp"

namespace rulegrid {

struct LefPin {
  std::string name;
  std::string direction;  // INPUT, OUTPUT, INOUT
  std::string use;        // SIGNAL, POWER, GROUND, ANALOG, CLOCK
  std::vector<std::pair<std::string, Box>> ports;  // (LEF layer name, e.g. Metal1, rectangle)
};

struct LefMacro {
  std::string name;
  std::string site;
  Coord width = 0, height = 0;
  std::vector<LefPin> pins;
  std::vector<std::pair<std::string, Box>> obstructions;  // (LEF layer name, rectangle)
  // Wide obstructions: written in OBS under "LAYER <name> DESIGNRULEWIDTH <w> ;", so that a block router keeps
  // the wide-metal spacing from them (it takes an obstruction as a minimum-width wire otherwise).
  struct WideObstruction {
    std::string layer;
    Coord design_rule_width = 0;
    Box box;
  };
  std::vector<WideObstruction> wide_obstructions;
};

// A signal pin's LEF port is its pin bar only: `bar` on `bar_layer` becomes the one port rectangle, and every
// other shape of the pin net's metal (its wires, stubs and device straps: internal wiring that a block router
// must not touch) is returned as obstructions, with the bar cut out of the shapes on the bar's layer (so no
// obstruction lies over the bar). Shapes on other layers are returned as they are. Deterministic (input order).
// Throws std::invalid_argument on an empty bar.
struct PinPortSplit {
  std::vector<std::pair<std::string, Box>> port;
  std::vector<std::pair<std::string, Box>> obstructions;
};
PinPortSplit split_pin_port(const std::vector<std::pair<std::string, Box>>& pin_metal, const std::string& bar_layer, const Box& bar);

// Box a minus box b: up to four rectangles (below, above, left, right of b), none when b covers a.
std::vector<Box> box_minus(const Box& a, const Box& b);

// "18900" -> "18.900", "-5" -> "-0.005".
std::string lef_microns(Coord dbu);

// A complete LEF file holding one macro (VERSION, BUSBITCHARS, DIVIDERCHAR, MACRO ... END name, END LIBRARY).
// Throws std::invalid_argument on an unknown direction/use, an empty name, a pin without ports,
// a non-positive size or an empty rectangle.
std::string lef_text(const LefMacro& macro);

// A LEF file holding one SITE definition (VERSION line, CLASS CORE, SYMMETRY Y, SIZE w BY h, END LIBRARY).
std::string lef_site_text(const std::string& name, Coord width, Coord height);

}  // namespace rulegrid
