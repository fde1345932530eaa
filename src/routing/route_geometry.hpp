#pragma once
// Turns routed grid nets into rectangles: wires, via cuts with their endcap pads, Metal-area
// extensions (M1.d, Mn.d) and fills between two pieces of one net that end one node apart on a track.
#include <vector>

#include "routing/grid_router.hpp"

namespace rulegrid {

// `extra_pads` are nodes that carry a cut drawn outside the router (the HBT emitter's Via2):
// they get an endcap pad like any via end. Throws std::runtime_error when a short piece cannot
// be grown to its minimum area without meeting fixed geometry.
std::vector<NetShape> route_shapes(const RoutingResult& routing, const std::vector<NetShape>& blockers,
                                   const std::vector<std::pair<std::string, GridNode>>& extra_pads);

}  // namespace rulegrid
