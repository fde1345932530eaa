#include <cstdio>
#include "routing/route_geometry.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace rulegrid {
namespace {

using tech::RoutingLayer;

Coord along(const GridNode& n) { return tech::metal(n.layer).horizontal ? tech::column_x(n.column) : tech::row_y(n.row); }
int track(const GridNode& n) { return tech::metal(n.layer).horizontal ? n.row : n.column; }
int position(const GridNode& n) { return tech::metal(n.layer).horizontal ? n.column : n.row; }

// A rectangle on `layer` spanning [a0, a1] along the node's track, centred across it.
Box track_box(const GridNode& n, Coord a0, Coord a1) {
  const Coord half = tech::metal(n.layer).wire_width / 2;
  if (tech::metal(n.layer).horizontal) return Box{a0, tech::row_y(n.row) - half, a1, tech::row_y(n.row) + half};
  return Box{tech::column_x(n.column) - half, a0, tech::column_x(n.column) + half, a1};
}

Coord round_up_to_grid(double v) {
  const Coord g = tech::sg13g2().grid;
  return static_cast<Coord>(std::ceil(v / g)) * g;
}

}  // namespace

std::vector<NetShape> route_shapes(const RoutingResult& routing, const std::vector<NetShape>& blockers,
                                   const std::vector<std::pair<std::string, GridNode>>& extra_pads) {
  const auto& t = tech::sg13g2();
  std::vector<NetShape> out;
  // Every node used by any net, to know whether a gap node is free.
  std::map<GridNode, std::string> used_by;
  for (const auto& net : routing.nets)
    for (const auto& n : net.nodes) used_by[n] = net.name;

  for (const auto& net : routing.nets) {
    std::set<GridNode> via_ends;  // nodes with a cut touching this layer
    const int half = net.half_tracks;
    const Coord pitch = t.track_pitch;
    for (const auto& [a, b] : net.edges) {
      if (a.layer == b.layer) continue;
      const auto& cut = t.via[static_cast<int>(std::min(a.layer, b.layer))];
      const Coord h = cut.size / 2;
      if (half > 0 && net.wide.count(a) && net.wide.count(b)) {
        // A wide via: cuts on every crossing of the square whose column + row is even (a checkerboard:
        // no two cuts on neighbouring crossings, so no array tighter than V1.b1 / Vn.b1 forms).
        for (int dc = -half; dc <= half; ++dc)
          for (int dr = -half; dr <= half; ++dr) {
            if ((a.column + dc + a.row + dr) % 2 != 0) continue;
            const Coord x = tech::column_x(a.column + dc), y = tech::row_y(a.row + dr);
            out.push_back(NetShape{net.name, Shape{cut.drawing, Box{x - h, y - h, x + h, y + h}}});
          }
      } else {
        const Coord x = tech::column_x(a.column), y = tech::row_y(a.row);
        out.push_back(NetShape{net.name, Shape{cut.drawing, Box{x - h, y - h, x + h, y + h}}});
      }
      via_ends.insert(a);
      via_ends.insert(b);
    }
    // Wide nodes: the square around each, one box per run of wide nodes joined along a track; the box
    // reaches a via endcap beyond the outer crossings, so every cut of a wide via is enclosed.
    std::vector<NetShape> wide_boxes;
    if (half > 0) {
      const Coord reach = wide_square_box(GridNode{}, half).width() / 2;  // the square's half size (router and geometry agree)
      std::set<GridNode> done;
      for (const auto& n : net.wide) {
        if (done.count(n)) continue;
        GridNode first = n, last = n;
        auto step = [&](GridNode g, int d) {
          (tech::metal(g.layer).horizontal ? g.column : g.row) += d;
          return g;
        };
        auto joined = [&](const GridNode& p, const GridNode& q) {
          return net.wide.count(q) && net.edges.count(p < q ? GridEdge{p, q} : GridEdge{q, p});
        };
        while (joined(first, step(first, -1))) first = step(first, -1);
        while (joined(last, step(last, 1))) last = step(last, 1);
        for (GridNode g = first;; g = step(g, 1)) {
          done.insert(g);
          if (g == last) break;
        }
        const Box box{tech::column_x(first.column) - reach, tech::row_y(first.row) - reach, tech::column_x(last.column) + reach,
                      tech::row_y(last.row) + reach};
        wide_boxes.push_back(NetShape{net.name, Shape{tech::metal(n.layer).drawing, box}});
      }
      // Two pieces of one wide net closer than the wide-metal space: bridge the gap (it lies in the net's halo).
      std::vector<NetShape> bridges;
      for (std::size_t i = 0; i < wide_boxes.size(); ++i)
        for (std::size_t j = i + 1; j < wide_boxes.size(); ++j) {
          const Shape &p = wide_boxes[i].shape, &q = wide_boxes[j].shape;
          if (!(p.layer == q.layer)) continue;
          Coord space = 0;
          for (const auto& m : t.metal)
            if (m.drawing == p.layer) space = m.wide_space;
          const Box &a = p.box, &b = q.box;
          const Coord ox0 = std::max(a.x0, b.x0), ox1 = std::min(a.x1, b.x1), oy0 = std::max(a.y0, b.y0), oy1 = std::min(a.y1, b.y1);
          if (ox0 < ox1 && oy0 > oy1 && oy0 - oy1 < space) bridges.push_back(NetShape{net.name, Shape{p.layer, Box{ox0, oy1, ox1, oy0}}});
          if (oy0 < oy1 && ox0 > ox1 && ox0 - ox1 < space) bridges.push_back(NetShape{net.name, Shape{p.layer, Box{ox1, oy0, ox0, oy1}}});
        }
      out.insert(out.end(), wide_boxes.begin(), wide_boxes.end());
      out.insert(out.end(), bridges.begin(), bridges.end());
    }
    for (const auto& [pad_net, node] : extra_pads)
      if (pad_net == net.name) via_ends.insert(node);

    // Runs: maximal pieces along one track joined by wire edges.
    std::map<std::pair<RoutingLayer, int>, std::vector<GridNode>> by_track;
    for (const auto& n : net.nodes) by_track[{n.layer, track(n)}].push_back(n);
    for (auto& [key, nodes] : by_track) {
      std::sort(nodes.begin(), nodes.end(), [](const GridNode& a, const GridNode& b) { return position(a) < position(b); });
      const auto& metal = tech::metal(key.first);
      std::vector<std::pair<GridNode, GridNode>> runs;
      for (std::size_t i = 0; i < nodes.size(); ++i) {
        bool joined = false;
        if (!runs.empty()) {
          const GridNode& last = runs.back().second;
          GridEdge e = last < nodes[i] ? GridEdge{last, nodes[i]} : GridEdge{nodes[i], last};
          joined = position(nodes[i]) == position(last) + 1 && net.edges.count(e);
          // Two pieces of one net one free node apart would leave a notch: fill the gap.
          if (!joined && position(nodes[i]) == position(last) + 2) {
            GridNode gap = last;
            (metal.horizontal ? gap.column : gap.row) += 1;
            if (!used_by.count(gap)) joined = true;
          }
        }
        if (joined) runs.back().second = nodes[i];
        else runs.push_back({nodes[i], nodes[i]});
      }
      for (const auto& [first, last] : runs) {
        const Coord half = metal.wire_width / 2;
        const Coord pad = t.via[0].size / 2 + t.via[0].endcap;
        Coord a0 = along(first) - (via_ends.count(first) ? pad : half);
        Coord a1 = along(last) + (via_ends.count(last) ? pad : half);
        const double area = static_cast<double>(a1 - a0) * metal.wire_width;
        if (area < metal.min_area_nm2) {
          const Coord grow = round_up_to_grid((metal.min_area_nm2 / static_cast<double>(metal.wire_width) - (a1 - a0)) / 2.0);
          auto clear = [&](Coord lo, Coord hi) {
            const Box b = track_box(first, lo, hi).inflated(metal.min_space);
            for (const auto& blk : blockers)
              if (blk.net != net.name && blk.shape.layer == metal.drawing && blk.shape.box.overlaps(b)) return false;
            return true;
          };
          if (clear(a0 - grow, a0) && clear(a1, a1 + grow)) a0 -= grow, a1 += grow;
          else if (clear(a0 - 2 * grow, a0)) a0 -= 2 * grow;
          else if (clear(a1, a1 + 2 * grow)) a1 += 2 * grow;
          else {
            char where[96];
            std::snprintf(where, sizeof where, " at column %d, row %d (%.3f, %.3f um)", first.column, first.row,
                          tech::column_x(first.column) / 1000.0, tech::row_y(first.row) / 1000.0);
            throw std::runtime_error("net " + net.name + ": short " + metal.name + " piece" + where +
                                     " cannot reach its minimum area (other nets on both sides)");
          }
        }
        out.push_back(NetShape{net.name, Shape{metal.drawing, track_box(first, a0, a1)}});
      }
    }
  }
  // A wire beside fixed geometry of its own net (a pad, a stub), closer than the spacing rule without touching it,
  // would leave a notch the kit's DRC counts as a space (it knows no nets): fill the gap. The gap lies within the
  // keep-out of that geometry, where no other net routes.
  std::vector<NetShape> fills;
  for (const auto& w : out) {
    const tech::MetalRules* m = nullptr;
    for (const auto& r : t.metal)
      if (r.drawing == w.shape.layer) m = &r;
    if (!m) continue;
    for (const auto& b : blockers) {
      if (b.net != w.net || !(b.shape.layer == w.shape.layer)) continue;
      const Box &p = w.shape.box, &q = b.shape.box;
      const Coord ox0 = std::max(p.x0, q.x0), ox1 = std::min(p.x1, q.x1), oy0 = std::max(p.y0, q.y0), oy1 = std::min(p.y1, q.y1);
      const bool wide = std::max(std::min(p.width(), p.height()), std::min(q.width(), q.height())) > 300;
      const Coord space = wide ? m->wide_space : m->min_space;
      if (ox0 < ox1 && oy0 > oy1 && oy0 - oy1 < space) fills.push_back(NetShape{w.net, Shape{w.shape.layer, Box{ox0, oy1, ox1, oy0}}});
      if (oy0 < oy1 && ox0 > ox1 && ox0 - ox1 < space) fills.push_back(NetShape{w.net, Shape{w.shape.layer, Box{ox1, oy0, ox0, oy1}}});
    }
  }
  out.insert(out.end(), fills.begin(), fills.end());
  return out;
}

}  // namespace rulegrid
