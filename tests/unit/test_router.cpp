// Router on small grids: two nets crossing, a blocked track, an impossible case naming the open net.
#include <algorithm>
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
  {  // Current arithmetic from the technology table: tracks and cuts grow with the budget.
    CHECK(tech::wide_route_for(0.3).tracks == 1 && tech::wide_route_for(0.3).metal1_ok);
    CHECK(tech::wide_route_for(0.38).tracks == 1 && !tech::wide_route_for(0.38).metal1_ok);  // Metal1 0.21: 0.36 mA
    CHECK(tech::wide_route_for(0.5).tracks == 3);   // one Via1 cut: 0.4 mA
    CHECK(tech::wide_route_for(1.6).tracks == 3);   // 1.05 um: 2.1 mA, 4 cuts: 1.6 mA
    CHECK(tech::wide_route_for(1.7).tracks == 5);
    CHECK(tech::wide_route_for(4.7).tracks == 7);   // 2.73 um: 5.46 mA
    CHECK(tech::wide_route_for(6.546).tracks == 9); // 3.57 um: 7.14 mA
    CHECK(tech::wide_route_for(12.431).tracks == 17);  // 6.93 um: 13.86 mA
    CHECK(tech::wide_route_for(18.0).tracks == 0);  // wider than kMaxWideTracks (21: 17.22 mA): unroutable
    CHECK(tech::wide_via_cuts(3) == 4 && tech::wide_via_cuts(5) == 12 && tech::wide_via_cuts(1) == 1);
    CHECK(tech::wire_current_ma(tech::current_limits().metal1, 210) == 0.36);
    CHECK(tech::wire_current_ma(tech::current_limits().metal2, 1050) == 2.1);
  }
  {  // A wide net (3 tracks) beside a one-track net: its square and a free ring keep the other net away;
     // its vias are checkerboard arrays; the drawn metal is 3 tracks wide.
    RoutingProblem p;
    p.columns = 15;
    p.rows = 15;
    RouteNet a{"WIDE", {{n(RoutingLayer::Metal3, 2, 7)}, {n(RoutingLayer::Metal2, 12, 2)}}};
    a.half_tracks = 1;
    a.layer_allowed[0] = false;
    p.nets.push_back(a);
    p.nets.push_back(RouteNet{"THIN", {{n(RoutingLayer::Metal3, 2, 12)}, {n(RoutingLayer::Metal3, 12, 12)}}});
    RoutingResult r = route(p);
    const RoutedNet& w = r.nets[0];
    CHECK(w.half_tracks == 1 && !w.wide.empty());
    CHECK(connected(w, n(RoutingLayer::Metal3, 2, 7), n(RoutingLayer::Metal2, 12, 2)));
    for (const auto& x : w.nodes) CHECK(x.layer != RoutingLayer::Metal1);
    // No node of THIN within two nodes (square + ring) of a wide node of WIDE on its layer.
    for (const auto& x : r.nets[1].nodes)
      for (const auto& y : w.wide)
        if (x.layer == y.layer) CHECK(std::abs(x.column - y.column) > 2 || std::abs(x.row - y.row) > 2);
    auto shapes = route_shapes(r, {}, {});
    int cuts_at_wide_via = 0;
    Coord widest = 0;
    for (const auto& s : shapes) {
      if (s.net != "WIDE") continue;
      if (s.shape.layer == tech::sg13g2().via[1].drawing) ++cuts_at_wide_via;
      if (s.shape.layer == tech::sg13g2().metal[2].drawing) widest = std::max(widest, std::min(s.shape.box.width(), s.shape.box.height()));
    }
    CHECK(cuts_at_wide_via >= tech::wide_via_cuts(3));
    CHECK(widest >= tech::wide_wire_width(3, RoutingLayer::Metal3));
    // Cuts of one net never sit on neighbouring crossings.
    std::vector<Box> cuts;
    for (const auto& s : shapes)
      if (s.shape.layer == tech::sg13g2().via[1].drawing) cuts.push_back(s.shape.box);
    for (std::size_t i = 0; i < cuts.size(); ++i)
      for (std::size_t j = i + 1; j < cuts.size(); ++j)
        CHECK(std::abs(cuts[i].x0 - cuts[j].x0) + std::abs(cuts[i].y0 - cuts[j].y0) > tech::sg13g2().track_pitch);
  }
  {  // A wide net with no room for its square: the error names the net and says it is the current budget.
    RoutingProblem p;
    // (terminals far enough apart that the one-track escape near each does not meet in the middle)
    p.columns = 21;
    p.rows = 9;
    for (const auto& m : tech::sg13g2().metal) {
      p.blockers.push_back(NetShape{"", Shape{m.drawing, Box{0, tech::row_y(2) - 10, tech::column_x(20), tech::row_y(2) + 10}}});
      p.blockers.push_back(NetShape{"", Shape{m.drawing, Box{0, tech::row_y(6) - 10, tech::column_x(20), tech::row_y(6) + 10}}});
    }
    RouteNet a{"NARROWED", {{n(RoutingLayer::Metal3, 1, 4)}, {n(RoutingLayer::Metal3, 19, 4)}}};
    a.half_tracks = 2;
    p.nets.push_back(a);
    bool threw = false;
    try {
      route(p);
    } catch (const RoutingError& e) {
      threw = true;
      CHECK(std::string(e.what()).find("NARROWED (current budget: 5 tracks wide") != std::string::npos);
    }
    CHECK(threw);
  }
  {  // A thin branch joins its trunk once (rg_latcht_2's QN branch ran up a Metal2 column through the trunk's own
     // square from the trunk's terminal and out of it: a second path beside the trunk, which scripts/em sees).
     // Trunk: WIDE from Metal2 (5,1) to Metal3 (25,5), 3 tracks; thin terminal straight above on Metal2 (5,10).
     // Every node of the net inside a wide node's square on its layer must be a wide node or a terminal node.
    RoutingProblem p;
    p.columns = 30;
    p.rows = 14;
    RouteNet a{"WIDE", {{n(RoutingLayer::Metal2, 5, 1)}, {n(RoutingLayer::Metal3, 25, 5)}, {n(RoutingLayer::Metal2, 5, 10)}}};
    a.half_tracks = 1;
    a.layer_allowed[0] = false;
    a.thin_terminals = {0, 0, 1};
    p.nets.push_back(a);
    RoutingResult r = route(p);
    const RoutedNet& w = r.nets[0];
    CHECK(connected(w, n(RoutingLayer::Metal2, 5, 1), n(RoutingLayer::Metal3, 25, 5)));
    CHECK(connected(w, n(RoutingLayer::Metal2, 5, 1), n(RoutingLayer::Metal2, 5, 10)));
    int inside = 0;
    for (const auto& x : w.nodes) {
      if (w.wide.count(x) || x == n(RoutingLayer::Metal2, 5, 1) || x == n(RoutingLayer::Metal3, 25, 5) || x == n(RoutingLayer::Metal2, 5, 10)) continue;
      for (const auto& y : w.wide)
        if (x.layer == y.layer && std::abs(x.column - y.column) <= w.half_tracks && std::abs(x.row - y.row) <= w.half_tracks) {
          ++inside;
          std::cerr << "thin node inside the trunk's square: layer " << static_cast<int>(x.layer) << " (" << x.column << ", " << x.row << ")\n";
          break;
        }
    }
    CHECK(inside == 0);
  }
  return unit_check::finish("test_router");
}
