#include "tech/technology.hpp"

#include <algorithm>
#include <cmath>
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

double wire_current_ma(const WireCurrentLimit& limit, Coord width_nm) {
  if (width_nm > limit.wide_from_nm) return limit.ma_per_um * static_cast<double>(width_nm) / 1000.0;
  return limit.narrow_ma;
}

Box rail_box(bool top, Coord width) {
  const auto& c = cml_template();
  if (top) return Box{0, c.height - c.rail_inside, width, c.height + c.rail_outside};
  return Box{0, -c.rail_outside, width, c.rail_inside};
}

Coord wide_wire_width(int tracks, RoutingLayer layer) {
  return (tracks - 1) * sg13g2().track_pitch + metal(layer).wire_width;
}

int wide_via_cuts(int tracks) { return tracks == 1 ? 1 : tracks * tracks / 2; }

const HbtAccessCapacity& hbt_access_capacity() {
  static const HbtAccessCapacity c;
  return c;
}

int hbt_access_nx(double ma, bool follower) {
  const auto& t = follower ? hbt_access_capacity().follower_ma : hbt_access_capacity().switching_ma;
  for (std::size_t i = 0; i < t.size(); ++i)
    if (t[i] + 1e-9 >= ma) return static_cast<int>(i) + 1;
  return 0;
}

WideRoute wide_route_for(double ma) {
  const auto& c = current_limits();
  for (int k = 1; k <= kMaxWideTracks; k += 2) {
    const double wire = std::min(wire_current_ma(c.metal2, wide_wire_width(k, RoutingLayer::Metal2)),
                                 wire_current_ma(c.metal3, wide_wire_width(k, RoutingLayer::Metal3)));
    const double via = wide_via_cuts(k) * std::min(c.via1.ma_per_cut, c.via2.ma_per_cut);
    if (wire >= ma && via >= ma) return WideRoute{k, wire_current_ma(c.metal1, wide_wire_width(k, RoutingLayer::Metal1)) >= ma};
  }
  return WideRoute{0, false};
}

Coord metal1_width_for(double ma) {
  const auto& lim = current_limits().metal1;
  Coord w = metal(RoutingLayer::Metal1).wire_width;
  if (wire_current_ma(lim, w) >= ma) return w;
  const Coord g2 = 2 * sg13g2().grid;  // an even number of grid steps: centred wires stay on the grid
  w = static_cast<Coord>(std::ceil(ma / lim.ma_per_um * 1000.0 / static_cast<double>(g2))) * g2;
  return std::max(w, lim.wide_from_nm + g2);
}

Coord pin_bar_width(RoutingLayer layer) {
  const auto& c = cml_template();
  const Coord pitch = layer == RoutingLayer::Metal3 ? c.block_metal3_track_pitch : c.block_metal2_track_pitch;
  return pitch + metal(layer).wire_width;
}

int grid_columns(int sites) {
  const Coord width = sites * cml_template().site_width;
  const auto& t = sg13g2();
  if (width < 2 * t.column_offset) return 0;
  return static_cast<int>((width - 2 * t.column_offset) / t.track_pitch) + 1;
}

RoutingLayer routing_layer_by_name(const std::string& name) {
  for (int i = 0; i < kRoutingLayerCount; ++i)
    if (sg13g2().metal[i].name == name) return static_cast<RoutingLayer>(i);
  throw std::invalid_argument("unknown routing layer '" + name + "' (expected Metal1, Metal2 or Metal3)");
}

}  // namespace rulegrid::tech
