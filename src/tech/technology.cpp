#include "tech/technology.hpp"

#include <stdexcept>

namespace rulegrid::tech {

const Technology& sg13g2() {
  static const Technology technology = [] {
    Technology t;
    // Wire widths: Metal1 0.21 = Via1 + 2 x V1.c; Metal2/3 0.21 so that a one-pitch segment with via
    // endcaps (0.42 + 2 x 0.145) x 0.21 = 0.149 um2 meets Mn.d (0.144); on the 0.42 pitch this leaves
    // 0.21 between parallel wires (M1.b 0.18, Mn.b 0.21).
    t.metal[0] = {"Metal1", layer::Metal1, layer::Metal1Pin, true, 210, 180, 220, 90000};
    t.metal[1] = {"Metal2", layer::Metal2, layer::Metal2Pin, false, 210, 210, 240, 144000};
    t.metal[2] = {"Metal3", layer::Metal3, layer::Metal3Pin, true, 210, 210, 240, 144000};
    t.via[0] = {"Via1", layer::Via1, 190, 220, 10, 50};
    t.via[1] = {"Via2", layer::Via2, 190, 220, 5, 50};
    return t;
  }();
  return technology;
}

const CellTemplate& cml_template() {
  static const CellTemplate cell_template;
  return cell_template;
}

const CurrentLimits& current_limits() {
  static const CurrentLimits limits;
  return limits;
}

RoutingLayer routing_layer_by_name(const std::string& name) {
  for (int i = 0; i < kRoutingLayerCount; ++i)
    if (sg13g2().metal[i].name == name) return static_cast<RoutingLayer>(i);
  throw std::invalid_argument("unknown routing layer '" + name + "' (expected Metal1, Metal2 or Metal3)");
}

}  // namespace rulegrid::tech
