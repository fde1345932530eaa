#pragma once
// Grid router on Metal1 (horizontal), Metal2 (vertical) and Metal3 (horizontal), built on Boost Graph:
// a 3-D grid graph with via edges, nodes blocked near device geometry, costs per layer and via, and
// negotiated rip-up and re-route (PathFinder) until no node is shared by two nets and no two nets meet
// end to end on a track. Its rules come from the technology table, so that the geometry drawn from
// its result (routing/route_geometry.hpp) is DRC-clean by construction. With one direction per layer,
// two cuts on neighbouring crossings always share a track on one of their metals, so the end-to-end rule
// also keeps vias of different nets off neighbouring crossings: no array tighter than V1.b1 / Vn.b1 forms.
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "placement/device_access.hpp"

namespace rulegrid {

struct RouteNet {
  std::string name;
  // Each terminal is a set of alternative grid nodes; one of them must be reached.
  std::vector<std::vector<GridNode>> terminals;
  // A wide net (current budget): every node of its route but its own terminal nodes occupies the square of
  // (2 half_tracks + 1)^2 nodes around it on its layer, with a ring of one free node around that square
  // (the wide-metal space). 0: an ordinary one-track net.
  int half_tracks = 0;
  // Layers the net may run on (terminal nodes are always allowed): a wide net too strong for Metal1 avoids it.
  bool layer_allowed[tech::kRoutingLayerCount] = {true, true, true};
  // Per terminal (parallel to `terminals`, empty: none): 1 if the branch to this terminal may be one track wide
  // (its own current fits one track and one cut). The wide terminals are joined first (the trunk); each such
  // terminal is then reached by a branch of its own, which carries that terminal's current only.
  std::vector<char> thin_terminals;
  // Per terminal (parallel to `terminals`, empty: not known): its own current (mA), and the current one track and
  // one cut carry (0: no limit). A thin branch may join another thin branch only while every part of the
  // branches it runs on stays within that limit; otherwise it leaves from the trunk on a path of its own.
  std::vector<double> thin_ma;
  double thin_limit_ma = 0;
  // Pair routing (the PRBS macro's differential pairs): the net routed before this one whose route it should run
  // beside. A wire edge into a node one track across from the companion's route (same layer) costs
  // companion_discount times its base cost. Empty (every cell net): no effect.
  std::string companion;
  double companion_discount = 1.0;
};

struct RoutingProblem {
  int columns = 0, rows = 0;        // nodes: columns x rows per layer
  std::vector<NetShape> blockers;   // fixed geometry: device shapes, stubs, rails, tracks
  std::vector<RouteNet> nets;
};

using GridEdge = std::pair<GridNode, GridNode>;  // first < second

struct RoutedNet {
  std::string name;
  int half_tracks = 0;
  std::set<GridNode> wide;   // nodes drawn as the full square (the others, terminal nodes, are drawn one track wide)
  std::set<GridNode> nodes;
  std::set<GridEdge> edges;  // wire edges (same layer) and via edges (same position, adjacent layers)
};

struct RoutingResult {
  std::vector<RoutedNet> nets;
  int iterations = 0;
};

class RoutingError : public std::runtime_error {
 public:
  RoutingError(const std::string& what, std::vector<std::string> open_nets)
      : std::runtime_error(what), open_nets_(std::move(open_nets)) {}
  const std::vector<std::string>& open_nets() const { return open_nets_; }

 private:
  std::vector<std::string> open_nets_;
};

// Routes every net; throws RoutingError naming the nets left open or still in conflict (a wide net that
// finds no path is named as such: its current budget cannot be routed).
RoutingResult route(const RoutingProblem& problem, int max_iterations = 60);

// The box a wire through `node` may occupy on its layer (half a pitch along the track, half a wire
// across it). Nodes whose box, grown by the layer's wide-metal space, meets fixed geometry are blocked.
Box node_reach(const GridNode& node);

// The metal a wide net draws around one node of its route: the square of half_tracks tracks each way plus a via
// endcap (so that every cut of a wide via is enclosed). Shared by the router's fit test and the geometry.
Box wide_square_box(const GridNode& node, int half_tracks);

}  // namespace rulegrid
