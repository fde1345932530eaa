#pragma once
// Placement: puts each device's PCell origin where its grid anchor says, and generates the access
// geometry that brings every terminal onto the routing grid (stubs, vias, gate contacts, guard-ring
// contacts, ties to the rails). Anchors per device kind:
//   nmos (ng=2):  column = the middle (drain) strip, row = bottom of Activ.
//   npn13G2:      column, row = the emitter centre (PCell origin).
//   rppd / rsil:  column = centre of the body, row = bottom of the resistor body.
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "placement/footprint.hpp"
#include "symbolic/symbolic_cell.hpp"
#include "tech/technology.hpp"

namespace rulegrid {

struct GridNode {
  tech::RoutingLayer layer = tech::RoutingLayer::Metal1;
  int column = 0, row = 0;
  bool operator<(const GridNode& o) const {
    if (layer != o.layer) return layer < o.layer;
    if (column != o.column) return column < o.column;
    return row < o.row;
  }
  bool operator==(const GridNode& o) const { return layer == o.layer && column == o.column && row == o.row; }
};

struct NetShape {
  std::string net;  // empty: device-internal geometry (belongs to no routed net)
  Shape shape;
};

// Where a terminal meets the grid: the router may start from any of `nodes`.
struct TerminalAccess {
  std::string device, terminal, net;
  std::vector<GridNode> nodes;
  // A cut drawn at every access node the route actually uses (the HBT emitter's Via2 on its Metal2 plate).
  std::optional<LayerPurpose> cut_at_used_node;
  // The point the .access sidecar reports (a cut or stub end), and its layer name.
  std::string mark_layer;
  Coord mark_x = 0, mark_y = 0;
  // The current the access geometry carries (mA, from the technology table's limits) and what limits it;
  // for cut_at_used_node accesses it is set once the route is known.
  double capacity_ma = 0;
  std::string capacity_of;
};

// A terminal tied straight to a rail on Metal1 (no routing): what the ties carry, summed over its straps.
struct RailTie {
  std::string device, terminal, net;
  double capacity_ma = 0;
  std::string capacity_of;
};

struct PlacedDevice {
  const SymbolicDevice* device = nullptr;
  const Footprint* footprint = nullptr;
  Coord origin_x = 0, origin_y = 0;
  bool drawn_by_rulegrid = false;  // no PCell: its shapes are in Placement::shapes
};

// The Metal1 band drawn on an HBT's p+ guard ring (centre lines and half width).
struct GuardRing {
  std::string device, net;
  Coord left = 0, right = 0, bottom = 0, top = 0, half_width = 0;
  Box outer;  // the ring's Activ outline
  Box psd;    // the ring's pSD outline
};

struct Placement {
  Coord width = 0, height = 0;
  std::vector<PlacedDevice> devices;
  std::vector<TerminalAccess> accesses;  // routed terminals only (rail ties need no routing)
  std::vector<NetShape> shapes;          // device shapes (net ""), access stubs, rails, bias track
  std::vector<Label> labels;             // rail and bias labels
  std::map<std::string, std::vector<GridNode>> fixed_terminals;
  std::vector<GuardRing> rings;
  std::vector<RailTie> rail_ties;
  // Metal1 that widens a resistor head for its current, drawn once every device is placed: its far edge is
  // clipped to the wide-metal space from the Metal1 of other nets and devices (grows_up: the far edge is y1).
  struct HeadWidening {
    std::string net;
    Box box;
    bool grows_up = false;
    Coord head_edge = 0;  // the head's own outer edge: only Metal1 beyond it can be in the way
  };
  std::vector<HeadWidening> head_widenings;
  std::map<std::string, double> budget;  // current budget per net (mA): terminals of a net above one cut get pads
  std::map<std::string, Footprint> drawn_footprints;  // outlines of the devices rulegrid draws itself  // net -> pre-drawn grid nodes (bias track)
};

// Throws InputError (sym file:line) when a device cannot be placed or its access does not fit the grid.
// `budget` (net -> mA): a terminal reached through Via1 on a strap or pad gets a row of Via1 cuts and a Metal2
// pad that a wide route lands on (tech::wide_route_for) when its net needs more than one cut.
Placement place_cell(const SymbolicCell& cell, const std::map<std::string, Footprint>& footprints,
                     const std::map<std::string, double>& budget = {});

}  // namespace rulegrid
