// Router on small grids: two nets crossing, a blocked track, an impossible case naming the open net.
#include <cstdlib>
#include <iostream>
#include <string>

#include "unit_check.hpp"
#include "routing/grid_router.hpp"
#include "routing/route_geometry.hpp"

using namespace rulegrid;
using tech::RoutingLayer;


static GridNode n(RoutingLayer l, int c, int r) { return GridNode{l, c, r}; }

static bool connected(const RoutedNet& net, const GridNode& a, const GridNode& b) {
  // Flood fill over the net's edges.
  std::set<GridNode> seen{a};
  std::vector<GridNode> todo{a};
  while (!todo.empty()) {
    GridNode x = todo.back();
    todo.pop_back();
    for (const auto& [p, q] : net.edges) {
      if (p == x && !seen.count(q)) seen.insert(q), todo.push_back(q);
      if (q == x && !seen.count(p)) seen.insert(p), todo.push_back(p);
    }
  }
  return seen.count(b) > 0;
}

int main() {
  {  // Two nets crossing: A left-right on Metal3, B bottom-top on Metal2 through the same centre.
    RoutingProblem p;
    p.columns = 9;
    p.rows = 9;
    p.nets.push_back(RouteNet{"A", {{n(RoutingLayer::Metal3, 1, 4)}, {n(RoutingLayer::Metal3, 7, 4)}}});
    p.nets.push_back(RouteNet{"B", {{n(RoutingLayer::Metal2, 4, 1)}, {n(RoutingLayer::Metal2, 4, 7)}}});
    RoutingResult r = route(p);
    CHECK(connected(r.nets[0], n(RoutingLayer::Metal3, 1, 4), n(RoutingLayer::Metal3, 7, 4)));
    CHECK(connected(r.nets[1], n(RoutingLayer::Metal2, 4, 1), n(RoutingLayer::Metal2, 4, 7)));
    for (const auto& a : r.nets[0].nodes) CHECK(!r.nets[1].nodes.count(a));
    // The drawn geometry holds shapes for both nets and vias only where layers change.
    auto shapes = route_shapes(r, {}, {});
    int wires = 0;
    for (const auto& s : shapes) wires += (s.net == "A" || s.net == "B");
    CHECK(wires >= 2);
  }
  {  // A blocked track: a Metal3 blocker across row 4 between the terminals forces a detour off row 4.
    RoutingProblem p;
    p.columns = 9;
    p.rows = 9;
    p.blockers.push_back(NetShape{"", Shape{tech::layer::Metal3, Box{tech::column_x(4) - 10, tech::row_y(4) - 10, tech::column_x(4) + 10, tech::row_y(4) + 10}}});
    p.nets.push_back(RouteNet{"A", {{n(RoutingLayer::Metal3, 1, 4)}, {n(RoutingLayer::Metal3, 7, 4)}}});
    RoutingResult r = route(p);
    CHECK(connected(r.nets[0], n(RoutingLayer::Metal3, 1, 4), n(RoutingLayer::Metal3, 7, 4)));
    CHECK(!r.nets[0].nodes.count(n(RoutingLayer::Metal3, 4, 4)));
    CHECK(!r.nets[0].nodes.count(n(RoutingLayer::Metal3, 3, 4)));  // within the wide-metal space too
  }
  {  // Impossible: the terminal is walled in on every layer; the error names the open net.
    RoutingProblem p;
    p.columns = 9;
    p.rows = 9;
    for (const auto& m : tech::sg13g2().metal)
      p.blockers.push_back(NetShape{"", Shape{m.drawing, Box{tech::column_x(5) - 10, 0, tech::column_x(5) + 10, tech::row_y(8)}}});
    p.nets.push_back(RouteNet{"LONELY", {{n(RoutingLayer::Metal2, 2, 4)}, {n(RoutingLayer::Metal2, 7, 4)}}});
    bool threw = false;
    try {
      route(p);
    } catch (const RoutingError& e) {
      threw = true;
      CHECK(std::string(e.what()).find("LONELY") != std::string::npos);
      CHECK(e.open_nets().size() == 1 && e.open_nets()[0] == "LONELY");
    }
    CHECK(threw);
  }
  {  // Vias of different nets never sit on neighbouring crossings (V1.b1 / Vn.b1 array spacing).
    RoutingProblem p;
    p.columns = 9;
    p.rows = 9;
    p.nets.push_back(RouteNet{"A", {{n(RoutingLayer::Metal2, 3, 2)}, {n(RoutingLayer::Metal3, 1, 5)}}});
    p.nets.push_back(RouteNet{"B", {{n(RoutingLayer::Metal2, 4, 2)}, {n(RoutingLayer::Metal3, 7, 5)}}});
    RoutingResult r = route(p);
    std::vector<std::pair<std::string, GridNode>> vias;
    for (const auto& net : r.nets)
      for (const auto& [a, b] : net.edges)
        if (a.layer != b.layer) vias.push_back({net.name, a});
    CHECK(!vias.empty());
    for (const auto& [na, a] : vias)
      for (const auto& [nb, b] : vias)
        if (na != nb && a.layer == b.layer) CHECK(std::abs(a.column - b.column) + std::abs(a.row - b.row) > 1);
  }
  return unit_check::finish("test_router");
}
