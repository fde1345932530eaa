#include "routing/grid_router.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <limits>
#include <map>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <boost/graph/filtered_graph.hpp>

namespace rulegrid {
namespace {

using tech::RoutingLayer;
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_index_t, std::size_t>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;
using Edge = boost::graph_traits<Graph>::edge_descriptor;

// Relative costs: one pitch of Metal2/Metal3 is 1; Metal1 is dearer (it is crowded by the devices);
// a via costs about two pitches.
constexpr double kLayerCost[tech::kRoutingLayerCount] = {2.0, 1.0, 1.0};
constexpr double kViaCost = 2.0;
constexpr double kNarrowCost = 1000.0;
constexpr int kFree = -1;
constexpr int kBlockedForAll = -3;

struct Grid {
  int columns, rows;
  int node_count() const { return columns * rows * tech::kRoutingLayerCount; }
  int index(const GridNode& n) const { return (static_cast<int>(n.layer) * rows + n.row) * columns + n.column; }
  GridNode node(int i) const {
    GridNode n;
    n.column = i % columns;
    n.row = (i / columns) % rows;
    n.layer = static_cast<RoutingLayer>(i / (columns * rows));
    return n;
  }
  bool inside(int column, int row) const { return column >= 0 && column < columns && row >= 0 && row < rows; }
  // The two neighbours along the node's track (its layer's only direction).
  std::vector<int> along_track(int i) const {
    GridNode n = node(i);
    std::vector<int> out;
    const bool horizontal = tech::metal(n.layer).horizontal;
    for (int d : {-1, 1}) {
      GridNode m = n;
      (horizontal ? m.column : m.row) += d;
      if (inside(m.column, m.row)) out.push_back(index(m));
    }
    return out;
  }
};

// Dijkstra visitor: stops the search (by exception, boost's way) once every pending node is finished.
// The visitor is copied by value inside boost: its state lives outside it.
struct StopWhenFinished : boost::default_dijkstra_visitor {
  struct Done {};
  std::vector<char>* pending = nullptr;
  int* left = nullptr;
  template <class V, class G>
  void finish_vertex(V v, const G&) {
    if ((*pending)[v] && --*left == 0) throw Done{};
  }
};

struct EdgeFilter {
  const std::vector<char>* enabled = nullptr;
  const boost::property_map<Graph, boost::edge_index_t>::const_type* index = nullptr;
  bool operator()(const Edge& e) const { return (*enabled)[(*index)[e]] != 0; }
};

}  // namespace

Box wide_square_box(const GridNode& node, int half_tracks) {
  const auto& t = tech::sg13g2();
  const Coord reach = half_tracks * t.track_pitch + t.via[0].size / 2 + t.via[0].endcap;
  const Coord x = tech::column_x(node.column), y = tech::row_y(node.row);
  return Box{x - reach, y - reach, x + reach, y + reach};
}

Box node_reach(const GridNode& node) {
  const auto& m = tech::metal(node.layer);
  const Coord x = tech::column_x(node.column), y = tech::row_y(node.row);
  const Coord along = tech::sg13g2().track_pitch / 2, across = m.wire_width / 2;
  return m.horizontal ? Box{x - along, y - across, x + along, y + across} : Box{x - across, y - along, x + across, y + along};
}

RoutingResult route(const RoutingProblem& problem, int max_iterations) {
  const Grid grid{problem.columns, problem.rows};
  const int node_count = grid.node_count();

  // Ownership: a terminal node belongs to its net alone.
  std::vector<int> owner(node_count, kFree);
  for (int n = 0; n < static_cast<int>(problem.nets.size()); ++n)
    for (const auto& terminal : problem.nets[n].terminals)
      for (const auto& node : terminal) {
        if (!grid.inside(node.column, node.row))
          throw RoutingError("net " + problem.nets[n].name + ": terminal node outside the grid", {problem.nets[n].name});
        int& o = owner[grid.index(node)];
        if (o != kFree && o != n)
          throw RoutingError("nets " + problem.nets[o].name + " and " + problem.nets[n].name + " claim the same grid node (" +
                                 tech::metal(node.layer).name + " column " + std::to_string(node.column) + ", row " + std::to_string(node.row) + ")",
                             {problem.nets[o].name, problem.nets[n].name});
        o = n;
      }

  // Blocking: fixed geometry within the wide-metal space of a node's reach; the cell's end columns
  // on horizontal layers and the boundary rows (abutting cells must never meet there).
  std::vector<char> blocked(node_count, 0);
  std::vector<int> reserved(node_count, kFree);
  // Geometry of one routed net only reserves the node for that net (its wire merges with it). Each
  // blocker visits only the nodes near it (not every node every blocker: linear in the blockers).
  std::map<std::string, int> net_index;
  for (int n = 0; n < static_cast<int>(problem.nets.size()); ++n) net_index.emplace(problem.nets[n].name, n);
  const Coord pitch = tech::sg13g2().track_pitch;
  for (const auto& b : problem.blockers) {
    auto net = net_index.find(b.net);
    const int near = net == net_index.end() ? kBlockedForAll : net->second;
    for (int l = 0; l < tech::kRoutingLayerCount; ++l) {
      const auto layer = static_cast<RoutingLayer>(l);
      const auto& m = tech::metal(layer);
      if (!(b.shape.layer == m.drawing)) continue;
      const Coord reach = pitch + m.wide_space;  // more than any node's keep-out half extent
      const int c0 = std::max<Coord>(0, (b.shape.box.x0 - reach - tech::column_x(0)) / pitch - 1);
      const int c1 = std::min<Coord>(grid.columns - 1, (b.shape.box.x1 + reach - tech::column_x(0)) / pitch + 1);
      const int r0 = std::max<Coord>(0, (b.shape.box.y0 - reach) / pitch - 1);
      const int r1 = std::min<Coord>(grid.rows - 1, (b.shape.box.y1 + reach) / pitch + 1);
      for (int r = r0; r <= r1; ++r)
        for (int c = c0; c <= c1; ++c) {
          const GridNode n{layer, c, r};
          if (!b.shape.box.overlaps(node_reach(n).inflated(m.wide_space))) continue;
          int& here = reserved[grid.index(n)];
          if (here == kFree) here = near;
          else if (here != near) here = kBlockedForAll;
        }
    }
  }
  for (int i = 0; i < node_count; ++i) {
    const GridNode n = grid.node(i);
    const auto& m = tech::metal(n.layer);
    if (n.row == 0 || n.row == grid.rows - 1) blocked[i] = 1;
    if (m.horizontal && (n.column == 0 || n.column == grid.columns - 1)) blocked[i] = 1;
    if (owner[i] != kFree) {
      reserved[i] = kFree;  // a terminal node belongs to its net alone
      continue;
    }
    if (reserved[i] == kBlockedForAll) blocked[i] = 1;
  }
  // Nodes next to another net's terminal on the same track are that net's line-end space.
  std::vector<int> beside_owner(node_count, kFree);
  for (int i = 0; i < node_count; ++i)
    if (owner[i] != kFree)
      for (int j : grid.along_track(i))
        if (owner[j] == kFree) beside_owner[j] = (beside_owner[j] == kFree || beside_owner[j] == owner[i]) ? owner[i] : -2;

  if (const char* probe = std::getenv("RULEGRID_DEBUG_RESERVED")) {  // "layer:column:row": why a node is taken
    int l = 0, c = 0, r = 0;
    if (std::sscanf(probe, "%d:%d:%d", &l, &c, &r) == 3 && grid.inside(c, r)) {
      const int i = grid.index(GridNode{static_cast<RoutingLayer>(l), c, r});
      std::fprintf(stderr, "node %d:%d:%d owner %d blocked %d reserved %d beside %d\n", l, c, r, owner[i], blocked[i], reserved[i], beside_owner[i]);
      const auto& m = tech::metal(grid.node(i).layer);
      const Box keep_out = node_reach(grid.node(i)).inflated(m.wide_space);
      for (const auto& b : problem.blockers)
        if (b.shape.layer == m.drawing && b.shape.box.overlaps(keep_out))
          std::fprintf(stderr, "  near %s: %lld %lld %lld %lld\n", b.net.c_str(), (long long)b.shape.box.x0, (long long)b.shape.box.y0,
                       (long long)b.shape.box.x1, (long long)b.shape.box.y1);
    }
  }
  // RULEGRID_DEBUG_GRID=1 prints the usable-node map per layer (. free, # blocked, letters: owners).
  if (std::getenv("RULEGRID_DEBUG_GRID")) {
    for (int l = 0; l < tech::kRoutingLayerCount; ++l) {
      std::fprintf(stderr, "%s\n", tech::sg13g2().metal[l].name.c_str());
      for (int r = grid.rows - 1; r >= 0; --r) {
        std::fprintf(stderr, "%3d ", r);
        for (int c = 0; c < grid.columns; ++c) {
          const int i = grid.index(GridNode{static_cast<RoutingLayer>(l), c, r});
          char ch = blocked[i] ? '#' : '.';
          if (owner[i] != kFree) ch = static_cast<char>('a' + owner[i] % 26);
          else if (beside_owner[i] != kFree) ch = '+';
          std::fputc(ch, stderr);
        }
        std::fputc('\n', stderr);
      }
    }
  }

  // The graph: grid nodes, wire edges along each layer's direction, via edges, and a super source
  // whose edges are switched on for the nodes of the tree grown so far.
  Graph g(node_count + 1);
  const Vertex super_source = node_count;
  std::vector<std::pair<int, int>> edge_ends;
  auto add_edge = [&](int a, int b) {
    boost::add_edge(a, b, edge_ends.size(), g);
    edge_ends.push_back({a, b});
  };
  for (int i = 0; i < node_count; ++i) {
    const GridNode n = grid.node(i);
    for (int j : grid.along_track(i)) add_edge(i, j);
    if (static_cast<int>(n.layer) + 1 < tech::kRoutingLayerCount) {
      GridNode up = n;
      up.layer = static_cast<RoutingLayer>(static_cast<int>(n.layer) + 1);
      add_edge(i, grid.index(up));
      add_edge(grid.index(up), i);
    }
  }
  const std::size_t first_source_edge = edge_ends.size();
  for (int i = 0; i < node_count; ++i) add_edge(super_source, i);
  const auto edge_index = boost::get(boost::edge_index, static_cast<const Graph&>(g));

  std::vector<double> history(node_count, 0.0);
  const int net_count = static_cast<int>(problem.nets.size());
  // Usage: core[i] = nets whose metal covers node i; halo[i] = nets that need node i free of other nets
  // (a one-track net: its neighbours along the track, the end-to-end rule; a wide net: the ring around its square).
  std::vector<std::vector<int>> core(node_count), halo(node_count);
  std::vector<RoutedNet> routed(problem.nets.size());
  std::vector<std::vector<std::pair<int, int>>> net_edges(problem.nets.size());
  double present_factor = 0.5;

  auto thin_usable = [&](int i, int net) {
    if (owner[i] == net) return true;
    if (owner[i] != kFree || blocked[i]) return false;
    if (reserved[i] != kFree && reserved[i] != net) return false;
    return beside_owner[i] == kFree || beside_owner[i] == net;
  };
  // The nodes of the square of half size h around i on its layer (empty if it leaves the grid).
  auto square = [&](int i, int h, std::vector<int>& out) {
    out.clear();
    const GridNode n = grid.node(i);
    for (int dc = -h; dc <= h; ++dc)
      for (int dr = -h; dr <= h; ++dr) {
        if (!grid.inside(n.column + dc, n.row + dr)) {
          out.clear();
          return false;
        }
        out.push_back(grid.index(GridNode{n.layer, n.column + dc, n.row + dr}));
      }
    return true;
  };
  auto ring = [&](int i, int h, std::vector<int>& out) {
    out.clear();
    const GridNode n = grid.node(i);
    for (int dc = -h; dc <= h; ++dc)
      for (int dr = -h; dr <= h; ++dr)
        if ((std::abs(dc) == h || std::abs(dr) == h) && grid.inside(n.column + dc, n.row + dr))
          out.push_back(grid.index(GridNode{n.layer, n.column + dc, n.row + dr}));
  };
  // may_use: the node may be on the net's route; draw_wide: its square fits (drawn wide).
  std::vector<std::vector<char>> may_use(net_count, std::vector<char>(node_count, 0));
  std::vector<std::vector<char>> draw_wide(net_count, std::vector<char>(node_count, 0));
  {
    std::vector<int> sq, rg;
    for (int net = 0; net < net_count; ++net) {
      const RouteNet& rn = problem.nets[net];
      for (int i = 0; i < node_count; ++i) {
        const bool layer_ok = rn.layer_allowed[static_cast<int>(grid.node(i).layer)];
        if (rn.half_tracks == 0) {
          may_use[net][i] = owner[i] == net || (layer_ok && thin_usable(i, net));
          continue;
        }
        bool fits = layer_ok && square(i, rn.half_tracks, sq);
        for (int j : sq)
          if (fits && !thin_usable(j, net)) fits = false;
        if (fits) {  // no other net's terminal node in the ring around the square
          ring(i, rn.half_tracks + 1, rg);
          for (int j : rg)
            if (owner[j] != kFree && owner[j] != net) fits = false;
        }
        if (fits) {  // the drawn square (wide_square_box) keeps the wide-metal space from all other geometry
          const auto& m = tech::metal(grid.node(i).layer);
          const GridNode n = grid.node(i);
          const Box keep = wide_square_box(n, rn.half_tracks).inflated(m.wide_space);
          for (const auto& b : problem.blockers)
            if (b.net != rn.name && b.shape.layer == m.drawing && b.shape.box.overlaps(keep)) {
              fits = false;
              break;
            }
        }
        if (std::getenv("RULEGRID_DEBUG_NODE") && !fits && layer_ok) {
          const GridNode n = grid.node(i);
          if (std::string(std::getenv("RULEGRID_DEBUG_NODE")) == rn.name + ":" + std::to_string(static_cast<int>(n.layer)) + ":" + std::to_string(n.column) + ":" + std::to_string(n.row)) {
            square(i, rn.half_tracks, sq);
            for (int j : sq) {
              const GridNode m = grid.node(j);
              std::fprintf(stderr, "  square %d %d: owner %d blocked %d reserved %d beside %d\n", m.column, m.row, owner[j], blocked[j], reserved[j], beside_owner[j]);
            }
            ring(i, rn.half_tracks + 1, rg);
            for (int j : rg) {
              const GridNode m = grid.node(j);
              std::fprintf(stderr, "  ring %d %d: owner %d reserved %d\n", m.column, m.row, owner[j], reserved[j]);
            }
          }
        }
        draw_wide[net][i] = fits;
        may_use[net][i] = owner[i] == net || fits;
      }
      // Terminal escape: within half_tracks + 1 nodes of one of its terminal nodes (any layer) a wide net may
      // run one track wide where its square does not fit among the device's shapes; such nodes are drawn one
      // track wide, and the current check reports them as the net's narrowest wire.
      if (rn.half_tracks > 0) {
        const int reach = rn.half_tracks + 1;
        for (const auto& terminal : rn.terminals)
          for (const auto& t : terminal)
            for (int l = 0; l < tech::kRoutingLayerCount; ++l)
              if (rn.layer_allowed[l])
              for (int dc = -reach; dc <= reach; ++dc)
                for (int dr = -reach; dr <= reach; ++dr) {
                  if (!grid.inside(t.column + dc, t.row + dr)) continue;
                  const int j = grid.index(GridNode{static_cast<RoutingLayer>(l), t.column + dc, t.row + dr});
                  if (!may_use[net][j] && thin_usable(j, net)) may_use[net][j] = 1;
                }
      }
    }
  }
  // Thin branches of wide nets (to terminals whose own current fits one track): the one-track usable set.
  std::vector<std::vector<char>> may_use_thin(net_count);
  for (int net = 0; net < net_count; ++net) {
    const RouteNet& rn = problem.nets[net];
    if (rn.half_tracks == 0 || std::none_of(rn.thin_terminals.begin(), rn.thin_terminals.end(), [](char c) { return c != 0; })) continue;
    may_use_thin[net].assign(node_count, 0);
    for (int i = 0; i < node_count; ++i) may_use_thin[net][i] = owner[i] == net || thin_usable(i, net);
  }
  // The core and halo nodes a net's route occupies.
  std::vector<std::set<int>> wide_nodes(net_count);  // per net: the route nodes drawn as squares
  auto footprint = [&](int net, const std::set<int>& nodes, std::set<int>& c, std::set<int>& h) {
    std::vector<int> sq, rg;
    const int half = problem.nets[net].half_tracks;
    for (int i : nodes) {
      if (half > 0 && wide_nodes[net].count(i)) {
        square(i, half, sq);
        c.insert(sq.begin(), sq.end());
        ring(i, half + 1, rg);
        h.insert(rg.begin(), rg.end());
      } else {
        c.insert(i);
        for (int j : grid.along_track(i)) h.insert(j);
      }
    }
    for (int i : c) h.erase(i);
  };
  auto congestion = [&](int i, int net) {
    int others = 0;
    auto count = [&](int j) {
      for (int u : core[j]) others += (u != net);
      for (int u : halo[j]) others += (u != net);
    };
    const int half = problem.nets[net].half_tracks;
    if (half > 0 && draw_wide[net][i]) {
      std::vector<int> sq;
      square(i, half + 1, sq);
      if (sq.empty()) count(i);
      for (int j : sq) count(j);
    } else {
      count(i);
      for (int j : grid.along_track(i))
        for (int u : core[j]) others += (u != net);
    }
    return others;
  };

  std::vector<std::string> open_nets;
  int iteration = 0;
  for (; iteration < max_iterations; ++iteration) {
    open_nets.clear();
    for (int net = 0; net < static_cast<int>(problem.nets.size()); ++net) {
      // Rip up.
      for (auto& u : core) u.erase(std::remove(u.begin(), u.end(), net), u.end());
      for (auto& u : halo) u.erase(std::remove(u.begin(), u.end(), net), u.end());
      net_edges[net].clear();
      wide_nodes[net].clear();
      const auto& terminals = problem.nets[net].terminals;
      if (terminals.empty()) continue;

      const RouteNet& rn = problem.nets[net];
      auto is_thin = [&](std::size_t t) { return t < rn.thin_terminals.size() && rn.thin_terminals[t]; };
      const bool has_thin = !may_use_thin[net].empty();
      std::vector<double> weight(edge_ends.size(), 0.0), weight_thin;
      std::vector<char> enabled(edge_ends.size(), 0), enabled_thin;
      if (has_thin) weight_thin.assign(edge_ends.size(), 0.0), enabled_thin.assign(edge_ends.size(), 0);
      // Beside the companion's route (the nodes one track across from it on its layers), if it has one yet.
      std::vector<char> beside_companion;
      if (!rn.companion.empty()) {
        auto c = net_index.find(rn.companion);
        if (c == net_index.end()) throw RoutingError("net " + rn.name + ": companion " + rn.companion + " is not a net", {rn.name});
        if (!net_edges[c->second].empty()) {
          beside_companion.assign(node_count, 0);
          for (const auto& [u, w] : net_edges[c->second])
            for (int x : {u, w}) {
              if (x == static_cast<int>(super_source)) continue;
              const GridNode n = grid.node(x);
              const bool horizontal = tech::metal(n.layer).horizontal;
              for (int d : {-1, 1}) {
                GridNode m = n;
                (horizontal ? m.row : m.column) += d;
                if (grid.inside(m.column, m.row)) beside_companion[grid.index(m)] = 1;
              }
            }
        }
      }
      for (std::size_t e = 0; e < first_source_edge; ++e) {
        auto [a, b] = edge_ends[e];
        const GridNode na = grid.node(a), nb = grid.node(b);
        double base = na.layer == nb.layer ? kLayerCost[static_cast<int>(na.layer)] : kViaCost;
        if (!beside_companion.empty() && na.layer == nb.layer && beside_companion[b]) base *= rn.companion_discount;
        if (has_thin && may_use_thin[net][a] && may_use_thin[net][b]) {
          weight_thin[e] = base * (1.0 + history[b]) + present_factor * congestion(b, net) * 10.0;
          enabled_thin[e] = 1;
        }
        if (!may_use[net][a] || !may_use[net][b]) continue;
        // A wide net avoids its one-track escape nodes where a wide path exists (they are its narrowest wire).
        const double narrow = rn.half_tracks > 0 && !draw_wide[net][b] && owner[b] != net ? kNarrowCost : 1.0;
        weight[e] = base * narrow * (1.0 + history[b]) + present_factor * congestion(b, net) * 10.0;
        enabled[e] = 1;
      }
      std::vector<char> in_tree(node_count, 0);
      std::vector<int> tree;
      // The tree starts at the first wide terminal; wide terminals are joined before thin ones.
      std::size_t start = 0;
      while (start < terminals.size() && is_thin(start)) ++start;
      if (start == terminals.size()) start = 0;
      for (const auto& node : terminals[start]) {
        in_tree[grid.index(node)] = 1;
        tree.push_back(grid.index(node));
      }
      std::vector<char> connected(terminals.size(), 0);
      connected[start] = 1;
      std::size_t wide_left = 0;
      for (std::size_t t = 0; t < terminals.size(); ++t) wide_left += !connected[t] && !is_thin(t);
      // A thin branch joins its trunk once: it leaves from a node of the tree and never runs through (or comes
      // back to) the metal of the trunk's wide squares off the tree. A branch that ran under or inside a square
      // and out of it would touch the trunk's metal (and its via arrays) at more than one place: a second path
      // beside the trunk, able to carry the trunk's current, which the one-track branch cannot.
      bool trunk_masked = false;
      std::vector<char> trunk_metal, own_fixed, own_near, en_thin_step;
      // Thin branch nodes: the node towards the trunk, and the thin terminals' current through each.
      std::vector<int> thin_parent(node_count, -1);
      std::vector<double> thin_load(node_count, 0.0);
      std::vector<char> thin_node(node_count, 0);
      auto thin_ma = [&](std::size_t t) { return t < rn.thin_ma.size() ? rn.thin_ma[t] : 0.0; };
      auto overloads = [&](int join, double add) {  // joining a thin branch at `join` overloads a part of it
        if (rn.thin_limit_ma <= 0) return false;
        for (int v = join; v >= 0 && thin_node[v]; v = thin_parent[v])
          if (thin_load[v] + add > rn.thin_limit_ma + 1e-9) return true;
        return false;
      };
      for (std::size_t step = 1; step < terminals.size(); ++step) {
        const bool thin_step = has_thin && wide_left == 0;
        if (thin_step && !trunk_masked) {
          trunk_masked = true;
          trunk_metal.assign(node_count, 0);
          own_fixed.assign(node_count, 0);
          own_near.assign(node_count, 0);
          std::vector<int> sq;
          // The net's metal so far, per layer: the trunk's squares and the net's own fixed shapes (a drain pad, a
          // collector pad). own_fixed: a node whose wire or via pad touches a fixed shape; own_near: one that touches
          // it or comes within the wide-metal space of a square (a wire there would touch the square or leave a gap
          // below the layer's spacing beside it).
          std::vector<std::pair<RoutingLayer, Box>> metal;
          for (int w : wide_nodes[net]) {
            square(w, rn.half_tracks, sq);
            for (int j : sq) trunk_metal[j] = 1;
            metal.push_back({grid.node(w).layer, wide_square_box(grid.node(w), rn.half_tracks)});
          }
          std::vector<char> is_fixed;
          for (const auto& b : problem.blockers) {
            if (b.net != rn.name) continue;
            for (int l = 0; l < tech::kRoutingLayerCount; ++l)
              if (b.shape.layer == tech::metal(static_cast<RoutingLayer>(l)).drawing) {
                metal.push_back({static_cast<RoutingLayer>(l), b.shape.box});
                is_fixed.resize(metal.size(), 0);
                is_fixed.back() = 1;
              }
          }
          is_fixed.resize(metal.size(), 0);
          const auto& t = tech::sg13g2();
          const Coord via_half = t.via[0].size / 2 + t.via[0].endcap;
          for (std::size_t k = 0; k < metal.size(); ++k) {
            const auto [layer, box] = metal[k];
            const Coord space = tech::metal(layer).wide_space;
            const int c0 = std::max<Coord>(0, (box.x0 - space - tech::column_x(0)) / pitch - 1);
            const int c1 = std::min<Coord>(grid.columns - 1, (box.x1 + space - tech::column_x(0)) / pitch + 1);
            const int r0 = std::max<Coord>(0, (box.y0 - space) / pitch - 1), r1 = std::min<Coord>(grid.rows - 1, (box.y1 + space) / pitch + 1);
            for (int r = r0; r <= r1; ++r)
              for (int c = c0; c <= c1; ++c) {
                const GridNode gn{layer, c, r};
                const Coord x = tech::column_x(c), y = tech::row_y(r);
                const Box reach = node_reach(gn);
                const Box pad{std::min(reach.x0, x - via_half), std::min(reach.y0, y - via_half), std::max(reach.x1, x + via_half), std::max(reach.y1, y + via_half)};
                const int i = grid.index(gn);
                if (is_fixed[k] && box.overlaps(pad)) own_fixed[i] = 1, own_near[i] = 1;
                if (!is_fixed[k] && box.overlaps(pad.inflated(space))) own_near[i] = 1;
              }
          }
        }
        if (thin_step) {
          // Per branch (the tree grows): nodes that touch the net's metal or come within its spacing (own_near),
          // or sit next to a tree node along a track (the drawn wires meet there), may only be the branch's first
          // step off the tree (or off the net's pad it starts on).
          std::vector<char> near(own_near);
          for (int i = 0; i < node_count; ++i)
            if (in_tree[i])
              for (int j : grid.along_track(i)) near[j] = 1;
          en_thin_step = enabled_thin;
          for (std::size_t e = 0; e < first_source_edge; ++e) {
            const auto [a, b] = edge_ends[e];
            if (in_tree[b] || owner[b] == net) continue;
            if (trunk_metal[b] || (near[b] && !in_tree[a] && !own_fixed[a])) en_thin_step[e] = 0;
          }
        }
        std::vector<char>& en = thin_step ? en_thin_step : enabled;
        for (int i : tree) en[first_source_edge + i] = 1;
        std::vector<double> distance(node_count + 1);
        std::vector<Vertex> predecessor(node_count + 1);
        // The search stops once every node it is asked about (`targets`) is finished: their distances and the
        // predecessor chains back to the tree are final then, so the result equals that of a full search.
        std::vector<int> targets;
        auto search = [&] {
          EdgeFilter filter{&en, &edge_index};
          boost::filtered_graph<Graph, EdgeFilter> view(g, filter);
          auto weights = boost::make_iterator_property_map((thin_step ? weight_thin : weight).begin(), edge_index);
          std::vector<char> pending(node_count + 1, 0);
          int left = 0;
          for (int i : targets)
            if (!pending[i]) pending[i] = 1, ++left;
          StopWhenFinished stop;
          stop.pending = &pending, stop.left = &left;
          try {
            boost::dijkstra_shortest_paths(view, super_source,
                                           boost::weight_map(weights)
                                               .distance_map(boost::make_iterator_property_map(distance.begin(), boost::get(boost::vertex_index, g)))
                                               .predecessor_map(boost::make_iterator_property_map(predecessor.begin(), boost::get(boost::vertex_index, g)))
                                               .visitor(stop));
          } catch (const StopWhenFinished::Done&) {
          }
        };
        for (std::size_t t = 0; t < terminals.size(); ++t) {
          if (connected[t] || (!thin_step && wide_left > 0 && is_thin(t))) continue;
          for (const auto& node : terminals[t]) targets.push_back(grid.index(node));
        }
        const std::vector<int> all_targets = targets;
        search();
        // The nearest terminal not yet connected.
        double best = std::numeric_limits<double>::max();
        int best_node = -1, best_terminal = -1;
        for (std::size_t t = 0; t < terminals.size(); ++t) {
          if (connected[t] || (!thin_step && wide_left > 0 && is_thin(t))) continue;
          for (const auto& node : terminals[t]) {
            const int i = grid.index(node);
            if (distance[i] < best) best = distance[i], best_node = i, best_terminal = static_cast<int>(t);
          }
        }
        // A thin branch that would join another thin branch beyond what one track and one cut carry: search again
        // with every thin branch node closed, so that it leaves from the trunk on a path of its own.
        if (thin_step && best_node >= 0) {
          int join = best_node;
          while (!in_tree[join]) join = static_cast<int>(predecessor[join]);
          if (thin_node[join] && overloads(join, thin_ma(static_cast<std::size_t>(best_terminal)))) {
            std::vector<char> saved = en;
            for (std::size_t e = 0; e < first_source_edge; ++e)
              if (thin_node[edge_ends[e].first] || thin_node[edge_ends[e].second]) en[e] = 0;
            for (int i = 0; i < node_count; ++i)
              if (thin_node[i]) en[first_source_edge + i] = 0;
            targets.clear();
            for (const auto& node : terminals[static_cast<std::size_t>(best_terminal)]) targets.push_back(grid.index(node));
            search();
            double again = std::numeric_limits<double>::max();
            int node_again = -1;
            for (const auto& node : terminals[static_cast<std::size_t>(best_terminal)]) {
              const int i = grid.index(node);
              if (distance[i] < again) again = distance[i], node_again = i;
            }
            en = saved;
            if (node_again >= 0) best_node = node_again;
            else targets = all_targets, search();  // no path of its own: keep the shared one (the current check then names it)
          }
        }
        if (best_node < 0) {
          if (std::getenv("RULEGRID_DEBUG_GRID")) {
            int reached = 0;
            for (int i = 0; i < node_count; ++i) reached += distance[i] < std::numeric_limits<double>::max();
            std::fprintf(stderr, "net %s: %d nodes reachable from %zu tree nodes\n", problem.nets[net].name.c_str(), reached, tree.size());
            for (int l = 0; l < tech::kRoutingLayerCount; ++l) {
              for (int r = grid.rows - 1; r >= 0; --r) {
                for (int c = 0; c < grid.columns; ++c) {
                  const int i = grid.index(GridNode{static_cast<RoutingLayer>(l), c, r});
                  std::fputc(owner[i] == net ? 'T' : distance[i] < 1e300 ? 'o' : may_use[net][i] ? ',' : '.', stderr);
                }
                std::fputc('\n', stderr);
              }
              std::fputc('\n', stderr);
            }
          }
          open_nets.push_back(problem.nets[net].name);
          break;
        }
        connected[best_terminal] = 1;
        if (!is_thin(static_cast<std::size_t>(best_terminal)) && wide_left > 0) --wide_left;
        if (!thin_step && rn.half_tracks > 0 && draw_wide[net][best_node]) wide_nodes[net].insert(best_node);
        if (const char* dbg = std::getenv("RULEGRID_DEBUG_PATHS"); dbg && rn.name == dbg) {  // the path of each step
          std::fprintf(stderr, "iter %d net %s step %zu %s terminal %d:", iteration, dbg, step, thin_step ? "thin" : "wide", best_terminal);
          for (int v = best_node; v != static_cast<int>(super_source) && v >= 0; v = static_cast<int>(predecessor[v])) {
            const GridNode x = grid.node(v);
            std::fprintf(stderr, " %d:%d:%d%s", static_cast<int>(x.layer), x.column, x.row, in_tree[v] ? "T" : "");
            if (in_tree[v]) break;
          }
          std::fputc('\n', stderr);
        }
        if (thin_step) {
          int join = best_node;
          while (!in_tree[join]) join = static_cast<int>(predecessor[join]);
          const double add = thin_ma(static_cast<std::size_t>(best_terminal));
          for (int v = join; v >= 0 && thin_node[v]; v = thin_parent[v]) thin_load[v] += add;
          for (int v = best_node; !in_tree[v];) {
            const int p = static_cast<int>(predecessor[v]);
            thin_node[v] = 1, thin_load[v] = add, thin_parent[v] = p == join && !thin_node[join] ? -1 : p;
            v = p;
          }
        }
        for (int v = best_node; !in_tree[v];) {
          const int p = static_cast<int>(predecessor[v]);
          net_edges[net].push_back({std::min(p, v), std::max(p, v)});
          in_tree[v] = 1;
          tree.push_back(v);
          if (!thin_step && rn.half_tracks > 0 && p != static_cast<int>(super_source) && draw_wide[net][p]) wide_nodes[net].insert(p);
          v = p;
        }
        if (!thin_step && rn.half_tracks > 0 && step == 1)
          for (const auto& node : terminals[start])
            if (draw_wide[net][grid.index(node)]) wide_nodes[net].insert(grid.index(node));
      }
      // Record usage.
      std::set<int> nodes;
      for (auto [a, b] : net_edges[net]) nodes.insert(a), nodes.insert(b);
      if (nodes.empty())  // a single-terminal net occupies one node of its terminal
        nodes.insert(grid.index(terminals[0][0]));
      std::set<int> c, h;
      footprint(net, nodes, c, h);
      for (int i : c) core[i].push_back(net);
      for (int i : h) halo[i].push_back(net);
    }
    if (!open_nets.empty()) break;
    // Conflicts: a node covered by two nets, or covered by one and in another's halo (two nets meeting
    // end to end on a track, or a net beside a wide net's square).
    auto conflicting_at = [&](int i) {
      if (core[i].empty()) return false;
      for (int u : core[i])
        if (u != core[i][0]) return true;
      for (int u : halo[i])
        if (u != core[i][0]) return true;
      return false;
    };
    bool conflict = false;
    for (int i = 0; i < node_count; ++i) {
      if (conflicting_at(i)) {
        conflict = true;
        history[i] += 1.0;
      }
    }
    if (!conflict) break;
    present_factor *= 1.6;
  }
  if (!open_nets.empty())
    throw RoutingError("unroutable: no path for net(s) " + [&] {
      std::string s;
      for (const auto& n : open_nets) {
        const auto& rn = *std::find_if(problem.nets.begin(), problem.nets.end(), [&](const RouteNet& r) { return r.name == n; });
        s += (s.empty() ? "" : ", ") + n;
        if (rn.half_tracks > 0)
          s += " (current budget: " + std::to_string(2 * rn.half_tracks + 1) + " tracks wide" +
               (rn.layer_allowed[0] ? "" : ", not on Metal1") + ")";
      }
      return s;
    }(), open_nets);
  if (iteration == max_iterations) {
    std::set<std::string> conflicting;
    for (int i = 0; i < node_count; ++i) {
      std::set<int> here(core[i].begin(), core[i].end());
      if (here.empty()) continue;
      here.insert(halo[i].begin(), halo[i].end());
      if (here.size() > 1)
        for (int u : here) conflicting.insert(problem.nets[u].name);
    }
    std::vector<std::string> names(conflicting.begin(), conflicting.end());
    std::string s;
    for (const auto& n : names) s += (s.empty() ? "" : ", ") + n;
    throw RoutingError("unroutable: nets still in conflict after " + std::to_string(max_iterations) + " iterations: " + s, names);
  }

  RoutingResult result;
  result.iterations = iteration + 1;
  for (int net = 0; net < static_cast<int>(problem.nets.size()); ++net) {
    RoutedNet r;
    r.name = problem.nets[net].name;
    r.half_tracks = problem.nets[net].half_tracks;
    for (auto [a, b] : net_edges[net]) {
      GridNode na = grid.node(a), nb = grid.node(b);
      r.nodes.insert(na);
      r.nodes.insert(nb);
      r.edges.insert(na < nb ? GridEdge{na, nb} : GridEdge{nb, na});
    }
    if (r.nodes.empty() && !problem.nets[net].terminals.empty()) r.nodes.insert(problem.nets[net].terminals[0][0]);
    if (r.half_tracks > 0)
      for (const auto& n : r.nodes)
        if (wide_nodes[net].count(grid.index(n))) r.wide.insert(n);
    result.nets.push_back(r);
  }
  return result;
}

}  // namespace rulegrid
