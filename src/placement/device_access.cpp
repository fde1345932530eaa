#include <array>
#include "placement/device_access.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "routing/grid_router.hpp"
#include "util/errors.hpp"

namespace rulegrid {
namespace {

using tech::RoutingLayer;
namespace L = tech::layer;

Coord snap(Coord v) {
  const Coord g = tech::sg13g2().grid;
  return static_cast<Coord>(std::llround(static_cast<double>(v) / g)) * g;
}
Coord centre(Coord a, Coord b) { return snap((a + b) / 2); }
int column_nearest(Coord x) {
  const auto& t = tech::sg13g2();
  return static_cast<int>(std::llround(static_cast<double>(x - t.column_offset) / t.track_pitch));
}
Box box_around(Coord x, Coord y, Coord half_w, Coord half_h) { return Box{x - half_w, y - half_h, x + half_w, y + half_h}; }
Box translated(const Box& b, Coord dx, Coord dy) { return Box{b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy}; }
Box vertical_span(Coord x0, Coord x1, Coord ya, Coord yb) { return Box{x0, std::min(ya, yb), x1, std::max(ya, yb)}; }
int row_at_or_above(Coord y) { return static_cast<int>(std::ceil(static_cast<double>(y) / tech::sg13g2().track_pitch)); }
int row_at_or_below(Coord y) { return static_cast<int>(std::floor(static_cast<double>(y) / tech::sg13g2().track_pitch)); }

// (device, terminal) -> net, built once per cell: placement stays linear in the number of devices.
using StubIndex = std::map<std::pair<std::string, std::string>, std::string>;

struct Context {
  const SymbolicCell& cell;
  Placement& placement;
  const SymbolicDevice& device;
  Coord ox, oy;
  const Footprint& fp;
  const StubIndex* stubs = nullptr;
  // (device, terminal) -> its entry in placement.rail_ties (linear placement: no search of the list).
  std::map<std::pair<std::string, std::string>, std::size_t>* tie_index = nullptr;

  std::string net_of(const std::string& terminal) const {
    if (stubs) {
      auto found = stubs->find({device.name, terminal});
      return found == stubs->end() ? std::string() : found->second;
    }
    for (const auto& s : cell.stubs)
      if (s.device == device.name && s.terminal == terminal) return s.net;
    return {};
  }
  bool is_rail(const std::string& net) const {
    const SymbolicPin* p = cell.pin(net);
    return p && (p->kind == PinKind::Power || p->kind == PinKind::Ground);
  }
  bool rail_is_top(const std::string& net) const { return cell.pin(net)->kind == PinKind::Power; }
  [[noreturn]] void fail(const std::string& what) const {
    throw InputError(cell.file, device.line, device.name + ": " + what);
  }
  // A footprint that lacks what device access needs is a damaged probe output: name both places.
  [[noreturn]] void fail_footprint(const std::string& what) const {
    fail("footprint " + fp.key + " (" + fp.where() + ") " + what);
  }
  static std::string layer_text(const LayerPurpose& l) { return std::to_string(l.layer) + "/" + std::to_string(l.datatype); }
  // The footprint's boxes on `layer`, at least `count` of them.
  std::vector<Box> need(const LayerPurpose& layer, const std::string& name, std::size_t count = 1) const {
    auto boxes = fp.on(layer);
    if (boxes.size() < count)
      fail_footprint("has " + std::to_string(boxes.size()) + " " + name + " (" + layer_text(layer) + ") shape(s); " + device.kind +
                     " access needs at least " + std::to_string(count));
    return boxes;
  }
  Box need_bbox(const LayerPurpose& layer, const std::string& name) const {
    need(layer, name);
    return fp.bbox(layer);
  }
  std::vector<Box> placed(const LayerPurpose& layer) const {
    std::vector<Box> boxes;
    for (const auto& b : fp.on(layer)) boxes.push_back(translated(b, ox, oy));
    return boxes;
  }
  void add(const std::string& net, const LayerPurpose& layer, const Box& box) {
    placement.shapes.push_back(NetShape{net, Shape{layer, box}});
  }
  // A Metal1 strap from a terminal shape straight to its rail (VDD above, VSS below).
  void tie_to_rail(const std::string& device_name, const std::string& terminal, const std::string& net, Coord x0, Coord x1,
                   Coord terminal_y0, Coord terminal_y1) {
    const Coord overlap = tech::sg13g2().grid * 2;
    const double ma = tech::wire_current_ma(tech::current_limits().metal1, x1 - x0);
    auto tie = placement.rail_ties.end();
    if (tie_index) {
      auto [at, added] = tie_index->emplace(std::make_pair(device_name, terminal), placement.rail_ties.size());
      if (!added) tie = placement.rail_ties.begin() + static_cast<long>(at->second);
    } else {
      tie = std::find_if(placement.rail_ties.begin(), placement.rail_ties.end(),
                         [&](const RailTie& r) { return r.device == device_name && r.terminal == terminal; });
    }
    if (tie == placement.rail_ties.end()) {
      placement.rail_ties.push_back(RailTie{device_name, terminal, net, 0, ""});
      tie = placement.rail_ties.end() - 1;
    }
    tie->capacity_ma += ma;
    tie->capacity_of += (tie->capacity_of.empty() ? "Metal1 tie(s) " : " + ") + std::to_string(x1 - x0) + " nm";
    // A terminal whose metal already reaches into the rail needs no strap (and would give an empty box).
    if (rail_is_top(net)) {
      const Coord rail_y0 = tech::rail_box(true, placement.width).y0;
      if (terminal_y1 - overlap < rail_y0) add(net, L::Metal1, Box{x0, terminal_y1 - overlap, x1, rail_y0 + overlap});
    } else {
      const Coord rail_y1 = tech::rail_box(false, placement.width).y1;
      if (terminal_y0 + overlap > rail_y1) add(net, L::Metal1, Box{x0, rail_y1 - overlap, x1, terminal_y0 + overlap});
    }
  }
  double budget_of(const std::string& net) const {
    auto found = placement.budget.find(net);
    return found == placement.budget.end() ? 0.0 : found->second;
  }
  // The current one terminal of this device carries: its own budget line (<device>.<terminal>) if the budget
  // has one, else its net's.
  double budget_at(const std::string& terminal) const {
    auto found = placement.budget.find(device.name + "." + terminal);
    return found != placement.budget.end() ? found->second : budget_of(net_of(terminal));
  }
  // Via1 on a horizontal Metal1 terminal (strap or pad `strap`, cut row at y), Metal2 to the next grid row up
  // or down. One cut and a one-track stub while the net's budget fits one Via1 cut; above that a row of Via1
  // cuts along the strap under a Metal2 pad that reaches over a square of k x k grid nodes (k from the budget),
  // where a wide route lands.
  // `outward_limit`: how far (y) beyond the strap, on the side the stub leaves, Metal1 of this net may reach
  // (the wide-metal space to other Metal1 already taken off); up to three rows of cuts fit there.
  void via1_stub(const std::string& terminal, int column, Coord y, bool upwards, const Box& strap, Coord outward_limit) {
    const auto& t = tech::sg13g2();
    const auto& limits = tech::current_limits();
    const Coord x = tech::column_x(column);
    const Coord half_cut = t.via[0].size / 2;
    const Coord half_w = tech::metal(RoutingLayer::Metal2).wire_width / 2;
    const Coord pad = half_cut + t.via[0].endcap;
    const int row = upwards ? row_at_or_above(y) : row_at_or_below(y);
    const std::string net = net_of(terminal);
    const double need = budget_at(terminal);
    if (need <= limits.via1.ma_per_cut) {
      add(net, L::Via1, box_around(x, y, half_cut, half_cut));
      add(net, L::Metal2, box_around(x, y, half_w, pad));
      add(net, L::Metal2, vertical_span(x - half_w, x + half_w, y, tech::row_y(row)));
      TerminalAccess a{device.name, terminal, net, {GridNode{RoutingLayer::Metal2, column, row}}, {}, "Via1", x, y};
      a.capacity_ma = std::min(limits.via1.ma_per_cut, tech::wire_current_ma(limits.metal2, 2 * half_w));
      a.capacity_of = "1 Via1 cut and a Metal2 stub " + std::to_string(2 * half_w) + " nm wide";
      placement.accesses.push_back(a);
      return;
    }
    // The cut row: 0.19 cuts at cut + space pitch, endcaps inside the strap's ends.
    const Coord cut_pitch = t.via[0].size + t.via[0].min_space;
    const Coord span = strap.width() - 2 * pad;
    if (span < 0 || strap.height() < t.via[0].size + 2 * t.via[0].enclosure_below)
      fail("terminal " + terminal + ": its strap holds no Via1 cut");
    const int cuts = static_cast<int>(span / cut_pitch) + 1;
    const Coord first = snap(strap.x0 + pad + (span - (cuts - 1) * cut_pitch) / 2);
    std::vector<Coord> xs;
    for (int i = 0; i < cuts; ++i) xs.push_back(first + i * cut_pitch);
    // Rows of cuts: as many as the budget needs, at most three (no array of more than 3 x 3 cuts, so the
    // 0.22 spacing holds: V1.b1) and as many as Metal1 reaches outwards.
    const Coord enclosed = half_cut + t.via[0].enclosure_below;
    const int needed = static_cast<int>(std::ceil(need / limits.via1.ma_per_cut - 1e-9));
    const Coord room = (upwards ? outward_limit - y : y - outward_limit) - enclosed;
    const int fit = room < 0 ? 1 : 1 + static_cast<int>(room / cut_pitch);
    const int rows = std::max(1, std::min({3, fit, (needed + cuts - 1) / cuts}));
    if (rows > 1) {
      const Coord last = upwards ? y + (rows - 1) * cut_pitch : y - (rows - 1) * cut_pitch;
      add(net, L::Metal1, Box{strap.x0, std::min(strap.y0, last - enclosed), strap.x1, std::max(strap.y1, last + enclosed)});
    }
    current_pad(terminal, net, xs, y, upwards, column, rows);
  }

  // A row of Via1 cuts at (xs, y) on this net's Metal1, under a Metal2 pad that reaches `upwards` (or down)
  // over a square of k x k grid nodes centred on `column` (k = tech::wide_route_for(budget)): the access of
  // a terminal whose current needs more than one cut. Where the square would leave the routing rows it is
  // cut short (the route then leaves one track wide and the current check names the terminal).
  void current_pad(const std::string& terminal, const std::string& net, const std::vector<Coord>& xs, Coord y, bool upwards, int column,
                   int rows = 1) {
    const auto& t = tech::sg13g2();
    const auto& templ = tech::cml_template();
    const auto& limits = tech::current_limits();
    const Coord half_cut = t.via[0].size / 2;
    const Coord pad = half_cut + t.via[0].endcap;
    const tech::WideRoute wide = tech::wide_route_for(budget_of(net));
    if (wide.tracks == 0) {
      char ma[32];
      std::snprintf(ma, sizeof ma, "%.3f", budget_of(net));
      fail("net " + net + ": budget " + ma + " mA needs a wire wider than " + std::to_string(tech::kMaxWideTracks) + " tracks (terminal " + terminal + ")");
    }
    const int h = (wide.tracks - 1) / 2;
    const Coord row_pitch = t.via[0].size + t.via[0].min_space;
    for (int r = 0; r < rows; ++r)
      for (Coord x : xs) add(net, L::Via1, box_around(x, upwards ? y + r * row_pitch : y - r * row_pitch, half_cut, half_cut));
    const Coord y_first = y;
    y = upwards ? y + (rows - 1) * row_pitch : y - (rows - 1) * row_pitch;  // the outermost row
    // The landing square of k x k nodes: centred h rows beyond the first row past the cut, moved back towards
    // the cut where it would reach the rows Metal2 may not use (the power via band with its wide-metal space);
    // the pad covers the cut row and the square (routing/grid_router.hpp wide_square_box).
    const auto& m2 = tech::metal(RoutingLayer::Metal2);
    const Coord edge_keep = templ.power_via_band + m2.wide_space + t.track_pitch / 2;
    const int lowest = row_at_or_above(edge_keep) + h, highest = row_at_or_below(templ.height - edge_keep) - h;
    const int r0 = upwards ? row_at_or_above(y + half_cut + t.via[0].enclosure_below + t.grid)
                           : row_at_or_below(y - half_cut - t.via[0].enclosure_below - t.grid);
    const int centre_row = std::clamp(upwards ? r0 + h : r0 - h, lowest, std::max(lowest, highest));
    const Box square = wide_square_box(GridNode{RoutingLayer::Metal2, column, centre_row}, h);
    const Box cuts_box{xs.front() - pad, std::min(y, y_first) - half_cut - t.via[0].enclosure_below, xs.back() + pad,
                       std::max(y, y_first) + half_cut + t.via[0].enclosure_below};
    const Box m2box{std::min(square.x0, cuts_box.x0), std::min(square.y0, cuts_box.y0), std::max(square.x1, cuts_box.x1),
                    std::max(square.y1, cuts_box.y1)};
    add(net, L::Metal2, m2box);
    TerminalAccess a{device.name, terminal, net, {GridNode{RoutingLayer::Metal2, column, centre_row}}, {}, "Metal2", tech::column_x(column), tech::row_y(centre_row)};
    const double cut_ma = static_cast<double>(xs.size() * rows) * limits.via1.ma_per_cut;
    const double pad_ma = tech::wire_current_ma(limits.metal2, std::min(m2box.width(), m2box.height()));
    a.capacity_ma = std::min(cut_ma, pad_ma);
    a.capacity_of = std::to_string(xs.size() * rows) + " Via1 cuts under a Metal2 pad " + std::to_string(m2box.width()) + " x " + std::to_string(m2box.height()) + " nm";
    placement.accesses.push_back(a);
  }
};

// nMOS with any even finger count: strips alternate source, drain, source, ... (drain strips inside).
// Source strips leave downwards (to a Metal1 bar on the first free row, or to the ground rail),
// drain strips upwards past the gate contact row to a Metal1 bar, and a poly bar over the finger
// ends carries the gate to a contact on the column left of the first drain strip.
void place_nmos(Context& c) {
  const auto& t = tech::sg13g2();
  const auto& m1 = t.metal[0];
  const Coord half_w = m1.wire_width / 2;
  auto strips = c.need(L::Metal1, "Metal1");
  std::sort(strips.begin(), strips.end());
  c.need(L::GatPoly, "GatPoly");
  c.need(L::Activ, "Activ");
  if (strips.size() < 3 || strips.size() % 2 == 0)
    c.fail("nmos access needs an even finger count (ng=2, 4, ...); the PCell drew " + std::to_string(strips.size()) + " strips");
  c.ox = tech::column_x(c.device.column) - centre(strips[1].x0, strips[1].x1);
  c.oy = tech::row_y(c.device.row);
  strips = c.placed(L::Metal1);
  std::sort(strips.begin(), strips.end());
  const Box activ = c.fp.bbox(L::Activ);
  const Coord activ_top = c.oy + activ.y1, activ_bottom = c.oy + activ.y0;
  auto fingers = c.placed(L::GatPoly);
  Coord finger_right = fingers.front().x1;
  for (const auto& f : fingers) finger_right = std::max(finger_right, f.x1);
  auto column_left_of = [&](Coord x) {  // the nearest column whose wire ends left of x
    int col = c.device.column;
    while (tech::column_x(col) + half_w > x) --col;
    return col;
  };

  // Gate: contact on the first column that keeps M1.b to the first drain strip.
  const Coord half_cont = t.cont_size / 2;
  const Coord pad_half_h = half_cont + t.metal1_endcap_cont;
  // (high enough that a wire on the gate row keeps the wide-metal space from the strips' tops: the gate leaves
  // sideways on Metal1 when a drain pad covers Metal2 above it)
  const int gate_row = row_at_or_above(activ_top + std::max(m1.min_space + pad_half_h, m1.wide_space + half_w));
  const int gate_column = column_left_of(strips[1].x0 - m1.min_space);
  if (gate_column < 0) c.fail("lies outside the cell: its gate contact needs a column left of the first drain strip (move it right)");
  const Coord gx = tech::column_x(gate_column), gy = tech::row_y(gate_row);
  if (gy - half_cont < activ_top + t.cont_on_poly_to_activ) c.fail("gate contact too close to Activ");
  const Coord poly_half = half_cont + t.poly_encloses_cont;
  const std::string gate_net = c.net_of("G");
  if (c.is_rail(gate_net)) c.fail("a gate tied to a rail is not supported");
  c.add(gate_net, L::GatPoly, Box{std::min(gx - poly_half, fingers.front().x0), activ_top + t.poly_to_activ, finger_right, gy + poly_half});
  c.add(gate_net, L::Cont, box_around(gx, gy, half_cont, half_cont));
  c.add(gate_net, L::Metal1, box_around(gx, gy, half_w, pad_half_h));
  c.placement.accesses.push_back(TerminalAccess{c.device.name, "G", gate_net, {GridNode{RoutingLayer::Metal1, gate_column, gate_row}}, {}, "Cont", gx, gy,
                                                tech::current_limits().cont.ma_per_cut, "1 gate contact"});

  // A Metal1 bar on `row` joining `selected` strips, reaching out to whole columns; returns its access.
  auto bar = [&](const std::string& terminal, const std::string& net, int row, const std::vector<Box>& selected) {
    const Coord y = tech::row_y(row);
    Coord x0 = selected.front().x0, x1 = selected.back().x1;
    const int first = column_nearest(centre(selected.front().x0, selected.front().x1));
    const int last = column_nearest(centre(selected.back().x0, selected.back().x1));
    x0 = std::min(x0, tech::column_x(first) - half_w);
    x1 = std::max(x1, tech::column_x(last) + half_w);
    c.add(net, L::Metal1, Box{x0, y - half_w, x1, y + half_w});
    TerminalAccess a{c.device.name, terminal, net, {}, {}, "Metal1", tech::column_x(first), y,
                     tech::wire_current_ma(tech::current_limits().metal1, 2 * half_w),
                     "a Metal1 bar " + std::to_string(2 * half_w) + " nm wide"};
    for (int col = first; col <= last; ++col) a.nodes.push_back(GridNode{RoutingLayer::Metal1, col, row});
    c.placement.accesses.push_back(a);
  };
  std::vector<Box> sources, drains;
  for (std::size_t k = 0; k < strips.size(); ++k) (k % 2 ? drains : sources).push_back(strips[k]);

  // A terminal whose budget a Metal1 bar cannot carry: each strip ends in a Via1 cut (the strip widened to
  // enclose it, from the cut's pad on) under a Metal2 pad over all strips (Context::current_pad).
  const double bar_ma = tech::wire_current_ma(tech::current_limits().metal1, 2 * half_w);
  auto pads = [&](const std::string& terminal, const std::string& net, int row, const std::vector<Box>& selected, bool upwards) {
    const Coord y = tech::row_y(row);
    const auto& v = t.via[0];
    const Coord half_enc = v.size / 2 + v.enclosure_below, end = v.size / 2 + v.endcap;
    std::vector<Coord> xs;
    for (const auto& strip : selected) {
      const Coord x = centre(strip.x0, strip.x1);
      xs.push_back(x);
      c.add(net, L::Metal1, Box{std::min(strip.x0, x - half_enc), y - end, std::max(strip.x1, x + half_enc), y + end});
    }
    const int column = column_nearest(centre(xs.front(), xs.back()));
    c.current_pad(terminal, net, xs, y, upwards, column);
  };

  // Drains: up past the gate row.
  const std::string drain_net = c.net_of("D");
  if (c.is_rail(drain_net)) c.fail("a drain tied to a rail is not supported");
  const int drain_row = gate_row + 1;
  // (with pads, a strip's extension ends just inside the cut's Metal1 box, so that only that box touches
  // the cut: one path from each strip to its cut)
  const bool drain_pads = c.budget_at("D") > bar_ma;
  const Coord cut_box_half = t.via[0].size / 2 + t.via[0].endcap;
  for (const auto& d : drains)
    c.add(drain_net, L::Metal1, Box{d.x0, activ_top - t.grid * 2, d.x1, tech::row_y(drain_row) - (drain_pads ? cut_box_half - t.grid * 2 : 0)});
  if (drain_pads) pads("D", drain_net, drain_row, drains, true);
  else bar("D", drain_net, drain_row, drains);

  // Sources: down, to the rail or to a bar.
  const std::string source_net = c.net_of("S");
  if (c.is_rail(source_net)) {
    if (c.rail_is_top(source_net)) c.fail("source tied to the upper rail is not supported");
    for (const auto& s : sources) c.tie_to_rail(c.device.name, "S", source_net, s.x0, s.x1, activ_bottom, activ_bottom);
    return;
  }
  const int bar_row = row_at_or_below(activ_bottom - m1.min_space - half_w);
  const bool source_pads = c.budget_at("S") > bar_ma;
  for (const auto& s : sources)
    c.add(source_net, L::Metal1, Box{s.x0, tech::row_y(bar_row) + (source_pads ? cut_box_half - t.grid * 2 : 0), s.x1, activ_bottom + t.grid * 2});
  if (source_pads) pads("S", source_net, bar_row, sources, false);
  else bar("S", source_net, bar_row, sources);
}

void place_npn(Context& c) {
  const auto& t = tech::sg13g2();
  c.ox = tech::column_x(c.device.column);
  c.oy = tech::row_y(c.device.row);
  c.need(L::Metal1, "Metal1", 2);
  c.need(L::Metal2, "Metal2 (emitter plate)");
  c.need(L::Activ, "Activ (guard ring)");
  c.need(LayerPurpose{26, 0}, "TRANS");
  auto straps = c.placed(L::Metal1);
  // Collector strap: the topmost Metal1; base strap: the bottommost; the emitter is the Metal2 plate.
  auto by_bottom = [](const Box& a, const Box& b) { return a.y0 < b.y0; };
  const Box collector = *std::max_element(straps.begin(), straps.end(), by_bottom);
  const Box base = *std::min_element(straps.begin(), straps.end(), by_bottom);
  if (!(base.y1 < collector.y0)) c.fail_footprint("has no separate collector and base Metal1 straps (one above the other)");
  const std::string collector_net = c.net_of("C");
  // How far the collector strap (up) or the base strap (down) may widen on Metal1 for more cuts: to the wide-metal
  // space from the guard ring's Metal1 band (drawn below; same centre lines), else not at all.
  auto strap_limit = [&](bool up) {
    const Box& strap = up ? collector : base;
    auto activs = c.placed(L::Activ);
    auto trans = c.fp.on(LayerPurpose{26, 0});
    if (activs.empty() || trans.empty()) return up ? strap.y1 : strap.y0;
    const Box outer = *std::max_element(activs.begin(), activs.end(), [](const Box& a, const Box& b) {
      return a.width() * a.height() < b.width() * b.height();
    });
    const Box inner = translated(c.fp.bbox(LayerPurpose{26, 0}), c.ox, c.oy);
    const Coord half = t.guard_ring_metal1_width / 2;
    const Coord limit = up ? centre(outer.y1, inner.y1) - half - t.metal[0].wide_space : centre(outer.y0, inner.y0) + half + t.metal[0].wide_space;
    return up ? std::max(limit, strap.y1) : std::min(limit, strap.y0);
  };
  if (c.is_rail(collector_net)) {
    // Emitter follower: collector on the supply. The collector strap lies inside the guard ring's Metal1
    // band, so it leaves on Metal2 (rows of Via1 cuts along the strap, the strap widened towards the band for
    // more rows, under a Metal2 plate) to the first grid row clear of the band, comes back to Metal1 there (the
    // same rows of cuts) and a Metal1 plate runs straight up to the rail (under the VB track, which is Metal2),
    // as wide as the terminal's current needs, at most the ring's width. Rows: as many as the terminal's budget
    // needs, at most three (as device access does on other straps). Capacity of the tie: the smallest of the
    // cut rows, the Metal2 plate and the Metal1 tie; checked against the terminal's budget like every rail tie.
    if (!c.rail_is_top(collector_net)) c.fail("a collector can only be tied to the supply rail (VDD), not to " + collector_net);
    const auto& limits = tech::current_limits();
    auto activs = c.placed(L::Activ);
    const Box ring = *std::max_element(activs.begin(), activs.end(), [](const Box& a, const Box& b) {
      return a.width() * a.height() < b.width() * b.height();
    });
    const Box trans = translated(c.fp.bbox(LayerPurpose{26, 0}), c.ox, c.oy);
    const Coord y = centre(collector.y0, collector.y1);
    const Coord half_cut = t.via[0].size / 2, pad = half_cut + t.via[0].endcap, enclosed = half_cut + t.via[0].enclosure_below;
    const Coord cut_pitch = t.via[0].size + t.via[0].min_space;
    const Coord span = collector.width() - 2 * pad;
    if (span < 0) c.fail("the collector strap holds no Via1 cut");
    const int cuts = static_cast<int>(span / cut_pitch) + 1;
    const Coord first = snap(collector.x0 + pad + (span - (cuts - 1) * cut_pitch) / 2);
    const Coord xa = first - pad, xb = first + (cuts - 1) * cut_pitch + pad;  // plates: the cut rows plus endcaps
    const double need = c.budget_at("C");
    const int needed = static_cast<int>(std::ceil(need / limits.via1.ma_per_cut - 1e-9));
    const Coord strap_top = centre(ring.y1, trans.y1) - t.guard_ring_metal1_width / 2 - t.metal[0].wide_space;
    const Coord room = strap_top - y - enclosed;
    const int fit = room < 0 ? 1 : 1 + static_cast<int>(room / cut_pitch);
    const int rows = std::max(1, std::min({3, fit, (needed + cuts - 1) / cuts}));
    const int row = row_at_or_above(ring.y1 + t.metal[0].wide_space + pad);
    const Coord yv = tech::row_y(row), yv_top = yv + (rows - 1) * cut_pitch;
    if (yv_top + pad >= tech::rail_box(true, c.placement.width).y0)
      c.fail("no room between the guard ring and the supply rail for the collector tie");
    if (rows > 1) c.add(collector_net, L::Metal1, Box{collector.x0, collector.y0, collector.x1, std::max(collector.y1, y + (rows - 1) * cut_pitch + enclosed)});
    for (int r = 0; r < rows; ++r)
      for (int i = 0; i < cuts; ++i) {
        c.add(collector_net, L::Via1, box_around(first + i * cut_pitch, y + r * cut_pitch, half_cut, half_cut));
        c.add(collector_net, L::Via1, box_around(first + i * cut_pitch, yv + r * cut_pitch, half_cut, half_cut));
      }
    c.add(collector_net, L::Metal2, Box{xa, y - pad, xb, yv_top + pad});
    // the Metal1 tie: the cut rows' width, widened (centred, on the grid) for the current, within the ring's width
    const Coord want = static_cast<Coord>(std::ceil(need / limits.metal1.ma_per_um * 1000.0 / t.grid)) * t.grid;
    Coord ta = xa, tb = xb;
    if (want > tb - ta) {
      const Coord grow = snap((want - (tb - ta) + 1) / 2);
      ta = std::max(ring.x0, ta - grow), tb = std::min(ring.x1, tb + grow);
    }
    c.add(collector_net, L::Metal1, Box{ta, yv - pad, tb, yv_top + pad});
    c.tie_to_rail(c.device.name, "C", collector_net, ta, tb, yv - pad, yv_top + pad);
    for (auto& tie : c.placement.rail_ties)
      if (tie.device == c.device.name && tie.terminal == "C") {
        const double cut_ma = rows * cuts * limits.via1.ma_per_cut, m2_ma = tech::wire_current_ma(limits.metal2, xb - xa);
        if (cut_ma < tie.capacity_ma) {
          tie.capacity_ma = cut_ma;
          tie.capacity_of = std::to_string(rows * cuts) + " Via1 cuts per level (strap and tie)";
        }
        if (m2_ma < tie.capacity_ma) {
          tie.capacity_ma = m2_ma;
          tie.capacity_of = "a Metal2 plate " + std::to_string(xb - xa) + " nm wide";
        }
      }
  } else {
    c.via1_stub("C", c.device.column, centre(collector.y0, collector.y1), true, collector, strap_limit(true));
  }
  c.via1_stub("B", c.device.column, centre(base.y0, base.y1), false, base, strap_limit(false));

  // Emitter: Via2 on the Metal2 plate at whichever enclosed grid node the route uses.
  const Box plate = translated(c.fp.bbox(L::Metal2), c.ox, c.oy);
  const std::string emitter_net = c.net_of("E");
  if (c.is_rail(emitter_net)) {
    // Emitter on the ground rail (a diode or a mirror in a bias cell): a Metal2 strap from the plate straight
    // down right of the base stub, over the base strap and the ring's bottom band, to the first row clear of the
    // band; there a row of Via1 cuts onto a Metal1 pad of the strap's width and a Metal1 tie down to the rail.
    if (c.rail_is_top(emitter_net)) c.fail("an emitter can only be tied to the ground rail, not to " + emitter_net);
    auto activs = c.placed(L::Activ);
    const Box ring = *std::max_element(activs.begin(), activs.end(), [](const Box& a, const Box& b) {
      return a.width() * a.height() < b.width() * b.height();
    });
    const auto& v1 = t.via[0];
    const Coord half_cut = v1.size / 2, pad = half_cut + v1.endcap, pitch = v1.size + v1.min_space;
    const Coord stub_right = tech::column_x(c.device.column) + tech::metal(RoutingLayer::Metal2).wire_width / 2;
    // As many Via1 cuts as the terminal's budget needs (at least two), as far as the plate reaches.
    const int cuts = std::max(2, static_cast<int>(std::ceil(c.budget_at("E") / tech::current_limits().via1.ma_per_cut)));
    const Coord x0 = snap(std::max(plate.x0, stub_right + tech::metal(RoutingLayer::Metal2).wide_space));
    const Coord x1 = std::min(plate.x1, x0 + cuts * pitch - v1.min_space + 2 * v1.endcap);
    if (x1 - x0 < v1.size + 2 * v1.endcap) c.fail("no room on the emitter plate beside the base stub for the emitter's rail tie");
    const Coord yv = tech::row_y(row_at_or_below(ring.y0 - t.metal[0].wide_space - pad));
    if (yv - pad <= tech::rail_box(false, c.placement.width).y1) c.fail("no room between the guard ring and the ground rail for the emitter tie");
    c.add(emitter_net, L::Metal2, Box{x0, yv - pad, x1, snap(plate.y0 + (plate.y1 - plate.y0) / 2)});  // on the manufacturing grid (a LEF pin shape)
    const int count = static_cast<int>((x1 - x0 - 2 * v1.endcap - v1.size) / pitch) + 1;
    const Coord first = snap(x0 + v1.endcap + half_cut + ((x1 - x0 - 2 * v1.endcap - v1.size) - (count - 1) * pitch) / 2);
    for (int i = 0; i < count; ++i) c.add(emitter_net, L::Via1, box_around(first + i * pitch, yv, half_cut, half_cut));
    c.add(emitter_net, L::Metal1, Box{x0, yv - pad, x1, yv + pad});
    c.tie_to_rail(c.device.name, "E", emitter_net, x0, x1, yv - pad, yv + pad);
    for (auto& tie : c.placement.rail_ties)
      if (tie.device == c.device.name && tie.terminal == "E") {
        const auto& limits = tech::current_limits();
        tie.capacity_ma = std::min({tie.capacity_ma, count * limits.via1.ma_per_cut, tech::wire_current_ma(limits.metal2, x1 - x0)});
        tie.capacity_of += ", " + std::to_string(count) + " Via1 cuts, a Metal2 strap " + std::to_string(x1 - x0) + " nm wide";
      }
  }
  const Coord inset = t.via[1].size / 2 + t.via[1].endcap;
  TerminalAccess e{c.device.name, "E", c.net_of("E"), {}, L::Via2, "Via2", 0, 0};
  // Only the columns and rows under the plate (not the whole grid: linear in the number of devices).
  const int col_lo = std::max(0, column_nearest(plate.x0) - 1), col_hi = std::min(tech::grid_columns(c.cell.width_sites) - 1, column_nearest(plate.x1) + 1);
  const int row_lo = std::max(0, row_at_or_below(plate.y0)), row_hi = std::min(tech::cml_template().height_tracks, row_at_or_above(plate.y1));
  for (int col = col_lo; col <= col_hi; ++col)
    for (int row = row_lo; row <= row_hi; ++row) {
      const Coord x = tech::column_x(col), y = tech::row_y(row);
      if (x >= plate.x0 + inset && x <= plate.x1 - inset && y >= plate.y0 + inset && y <= plate.y1 - inset)
        e.nodes.push_back(GridNode{RoutingLayer::Metal3, col, row});
    }
  if (e.nodes.empty()) c.fail("no grid node lies on the emitter plate");
  // A budget above one cut: an array of Via2 cuts over the plate (cut + space pitch, at most 3 rows so that
  // the array spacing rule Vn.b1 does not apply; endcaps inside the plate on the x sides) under a Metal3 pad
  // that also covers the access nodes, where the wide route lands.
  const auto& via2 = t.via[1];
  if (!c.is_rail(emitter_net) && c.budget_at("E") > tech::current_limits().via2.ma_per_cut) {
    const Coord h = via2.size / 2, end = h + via2.endcap, side = h + via2.enclosure_below, pitch = via2.size + via2.min_space;
    const Coord span_x = plate.width() - 2 * end, span_y = plate.height() - 2 * side;
    const int cols = span_x < 0 ? 0 : static_cast<int>(span_x / pitch) + 1;
    const int rows = span_y < 0 ? 0 : std::min(3, static_cast<int>(span_y / pitch) + 1);
    if (cols == 0 || rows == 0) c.fail("its emitter plate holds no Via2 cut");
    const Coord x0 = snap(plate.x0 + end + (span_x - (cols - 1) * pitch) / 2), y0 = snap(plate.y0 + side + (span_y - (rows - 1) * pitch) / 2);
    Box cover{x0 - end, y0 - end, x0 + (cols - 1) * pitch + end, y0 + (rows - 1) * pitch + end};
    for (int i = 0; i < cols; ++i)
      for (int k = 0; k < rows; ++k) c.add(e.net, via2.drawing, box_around(x0 + i * pitch, y0 + k * pitch, h, h));
    for (const auto& n : e.nodes) {
      const Box b = box_around(tech::column_x(n.column), tech::row_y(n.row), end, end);
      cover = Box{std::min(cover.x0, b.x0), std::min(cover.y0, b.y0), std::max(cover.x1, b.x1), std::max(cover.y1, b.y1)};
    }
    // The current comes up through the cuts spread along the pad and leaves where the route meets it, possibly
    // at one end: the pad is a wire carrying up to the terminal's whole current along itself (scripts/em bounds
    // it the same way), so it is as wide across (Metal3 runs in x: its height) as the route the budget needs,
    // centred on the cut rows.
    const tech::WideRoute wide = tech::wide_route_for(c.budget_at("E"));
    const Coord across = wide.tracks > 0 ? tech::wide_wire_width(wide.tracks, RoutingLayer::Metal3) : tech::metal(RoutingLayer::Metal3).wire_width;
    if (cover.height() < across) {
      const Coord mid = y0 + (rows - 1) * pitch / 2;
      const Coord lo = snap(mid - across / 2);
      cover = Box{cover.x0, std::min(cover.y0, lo), cover.x1, std::max(cover.y1, lo + across)};
    }
    c.add(e.net, L::Metal3, cover);
    e.cut_at_used_node.reset();
    e.mark_x = x0, e.mark_y = y0;
    const double cuts_ma = cols * rows * tech::current_limits().via2.ma_per_cut;
    const double pad_ma = tech::wire_current_ma(tech::current_limits().metal3, std::min(cover.width(), cover.height()));
    e.capacity_ma = std::min(cuts_ma, pad_ma);
    e.capacity_of = std::to_string(cols * rows) + " Via2 cuts on the emitter plate under a Metal3 pad " + std::to_string(cover.width()) + " x " +
                    std::to_string(cover.height()) + " nm";
  }
  if (!c.is_rail(emitter_net)) c.placement.accesses.push_back(e);  // a rail emitter is tied above, not routed

  // Guard ring: the PCell's p+ ring (Activ outside the TRANS box) gets a contact row and a Metal1 band.
  const std::string ring_net = c.net_of("SUB");
  if (!c.is_rail(ring_net) || c.rail_is_top(ring_net)) c.fail("the guard ring (SUB) must be tied to the ground rail");
  auto activs = c.placed(L::Activ);
  const Box outer = *std::max_element(activs.begin(), activs.end(), [](const Box& a, const Box& b) {
    return a.width() * a.height() < b.width() * b.height();
  });
  const Box inner = translated(c.fp.bbox(LayerPurpose{26, 0}), c.ox, c.oy);  // TRANS marks the device proper
  const Coord xl = centre(outer.x0, inner.x0), xr = centre(outer.x1, inner.x1);
  const Coord yb = centre(outer.y0, inner.y0), yt = centre(outer.y1, inner.y1);
  const Coord band_half = std::min({inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0, outer.y1 - inner.y1}) / 2 -
                          t.activ_encloses_cont + t.cont_size / 2 - t.grid * 0;
  if (!(outer.x0 < inner.x0 && inner.x1 < outer.x1 && outer.y0 < inner.y0 && inner.y1 < outer.y1) || band_half <= 0)
    c.fail_footprint("has no guard ring around the device: the largest Activ box does not enclose TRANS (26/0) with room for a contact row");
  const Coord m1_half = std::min<Coord>(band_half, t.guard_ring_metal1_width / 2);
  c.add(ring_net, L::Metal1, Box{xl - m1_half, yb - m1_half, xr + m1_half, yb + m1_half});
  c.add(ring_net, L::Metal1, Box{xl - m1_half, yt - m1_half, xr + m1_half, yt + m1_half});
  c.add(ring_net, L::Metal1, Box{xl - m1_half, yb - m1_half, xl + m1_half, yt + m1_half});
  c.add(ring_net, L::Metal1, Box{xr - m1_half, yb - m1_half, xr + m1_half, yt + m1_half});
  const Coord pitch = t.cont_size + t.cont_space;
  auto contact_row = [&](Coord a, Coord b, bool horizontal, Coord at) {
    const int count = static_cast<int>((b - a) / pitch) + 1;
    const Coord start = snap(a + ((b - a) - (count - 1) * pitch) / 2);
    for (int i = 0; i < count; ++i) {
      const Coord p = start + i * pitch;
      c.add(ring_net, L::Cont, horizontal ? box_around(p, at, t.cont_size / 2, t.cont_size / 2) : box_around(at, p, t.cont_size / 2, t.cont_size / 2));
    }
  };
  contact_row(xl, xr, true, yb);
  contact_row(xl, xr, true, yt);
  contact_row(yb + pitch, yt - pitch, false, xl);
  contact_row(yb + pitch, yt - pitch, false, xr);
  c.placement.rings.push_back(GuardRing{c.device.name, ring_net, xl, xr, yb, yt, m1_half, outer, c.fp.on(L::pSD).empty() ? outer : translated(c.fp.bbox(L::pSD), c.ox, c.oy)});
}

// Guard rings side by side in one row (same bottom, same net) form one group: a Metal1 bridge joins
// neighbouring bands, whether the rings abut or leave a gap (rings too wide for the grid pitch, such as
// Nx=2, cannot abut), as long as no other Metal1 lies where the bridges run. The group is tied to the
// ground rail at its left end only (the space under the row stays for devices; the ring carries no current).
void tie_guard_rings(Placement& placement, Context& any) {
  auto& rings = placement.rings;
  std::sort(rings.begin(), rings.end(), [](const GuardRing& a, const GuardRing& b) { return a.outer.x0 < b.outer.x0; });
  auto bridges = [](const GuardRing& a, const GuardRing& b) {
    return std::array<Box, 2>{Box{a.right, a.bottom - a.half_width, b.left, a.bottom + a.half_width},
                              Box{a.right, a.top - a.half_width, b.left, a.top + a.half_width}};
  };
  auto free_for = [&](const GuardRing& a, const GuardRing& b) {
    for (const Box& br : bridges(a, b))
      for (const auto& s : placement.shapes)
        if (s.shape.layer == tech::layer::Metal1 && s.net != a.net && s.shape.box.overlaps(br)) return false;
    return true;
  };
  for (std::size_t i = 0; i < rings.size();) {
    std::size_t j = i;
    while (j + 1 < rings.size() && rings[j + 1].outer.x0 >= rings[j].outer.x1 && rings[j + 1].outer.y0 == rings[j].outer.y0 &&
           rings[j + 1].net == rings[j].net && free_for(rings[j], rings[j + 1])) {
      for (const Box& br : bridges(rings[j], rings[j + 1]))
        placement.shapes.push_back(NetShape{rings[j].net, Shape{tech::layer::Metal1, br}});
      // A narrow gap is filled with the rings' p+ Activ and pSD, so the two rings share one bar: a gap of a few
      // tens of nm between their Activ or pSD would break Act.b / pSD.b.
      const GuardRing &a = rings[j], &b = rings[j + 1];
      if (b.outer.x0 > a.outer.x1 && b.outer.x0 - a.outer.x1 <= tech::sg13g2().guard_ring_fill_gap) {
        placement.shapes.push_back(NetShape{a.net, Shape{tech::layer::Activ, Box{a.outer.x1, a.outer.y0, b.outer.x0, a.outer.y1}}});
        placement.shapes.push_back(NetShape{a.net, Shape{tech::layer::pSD, Box{a.outer.x1, std::min(a.psd.y0, b.psd.y0), b.outer.x0, std::max(a.psd.y1, b.psd.y1)}}});
      }
      ++j;
    }
    // The tie is as wide as the ring net's current budget needs on Metal1 (at least the band).
    auto own = placement.budget.find(rings[i].device + ".SUB");
    const double tie_need = own != placement.budget.end() ? own->second : any.budget_of(rings[i].net);
    const Coord half_tie = std::max(rings[i].half_width, tech::metal1_width_for(tie_need) / 2);
    any.tie_to_rail(rings[i].device, "SUB", rings[i].net, rings[i].left - half_tie, rings[i].left + half_tie, rings[i].bottom, rings[i].bottom);
    i = j + 1;
  }
}

void place_resistor(Context& c) {
  const Box body = !c.fp.on(LayerPurpose{128, 0}).empty() ? c.fp.bbox(LayerPurpose{128, 0}) : c.need_bbox(L::GatPoly, "GatPoly (body)");
  c.need(L::Metal1, "Metal1 (contact heads)", 2);
  c.ox = tech::column_x(c.device.column) - centre(body.x0, body.x1);
  c.oy = tech::row_y(c.device.row) - body.y0;
  auto pads = c.placed(L::Metal1);
  auto by_bottom = [](const Box& a, const Box& b) { return a.y0 < b.y0; };
  const Box lower = *std::min_element(pads.begin(), pads.end(), by_bottom);
  const Box upper = *std::max_element(pads.begin(), pads.end(), by_bottom);
  if (!(lower.y1 < upper.y0)) c.fail_footprint("has no two separate Metal1 contact heads (one below the other)");
  for (const auto& [terminal, pad, upwards] : {std::tuple{"A", lower, false}, std::tuple{"B", upper, true}}) {
    const std::string net = c.net_of(terminal);
    if (c.is_rail(net)) {
      if (c.rail_is_top(net) != upwards) c.fail(std::string("terminal ") + terminal + " faces away from its rail " + net);
      c.tie_to_rail(c.device.name, terminal, net, pad.x0, pad.x1, pad.y0, pad.y1);
    } else {
      // A head too narrow on Metal1 for the net's budget is widened outwards (away from the body), as far as
      // the rail's wide-metal space allows: the head's metal then carries the budget along its length.
      const double need = c.budget_at(terminal);
      const auto& m1 = tech::metal(RoutingLayer::Metal1);
      // (drawn after all devices, clipped to their Metal1: Placement::head_widenings; the cuts stay on the head)
      if (tech::wire_current_ma(tech::current_limits().metal1, pad.height()) < need) {
        const Coord grow = tech::metal1_width_for(need) - pad.height();
        const auto& templ = tech::cml_template();
        Box head = upwards ? Box{pad.x0, pad.y0, pad.x1, std::min(pad.y1 + grow, templ.height - templ.rail_inside - m1.wide_space)}
                           : Box{pad.x0, std::max(pad.y0 - grow, templ.rail_inside + m1.wide_space), pad.x1, pad.y1};
        c.placement.head_widenings.push_back(Placement::HeadWidening{net, head, upwards, upwards ? pad.y1 : pad.y0});
      }
      c.via1_stub(terminal, c.device.column, centre(pad.y0, pad.y1), upwards, pad, upwards ? pad.y1 : pad.y0);
    }
  }
}

// Substrate tie (kind ptap, w= l= in um, default 0.78): p+ Activ in pSD with a contact array and a
// Metal1 cover, tied to the ground rail. Drawn from the technology table; returns its outline footprint.
Footprint place_ptap(Context& c) {
  const auto& t = tech::sg13g2();
  auto size = [&](const char* name) {
    auto found = c.device.parameters.find(name);
    if (found == c.device.parameters.end()) return Coord{780};
    std::string v = found->second;
    if (!v.empty() && v.back() == 'u') v.pop_back();
    try {
      return snap(static_cast<Coord>(std::llround(std::stod(v) * 1000.0)));
    } catch (...) {
      c.fail(std::string("ptap parameter ") + name + "='" + found->second + "' is not a length in um");
    }
  };
  const Coord w = size("w"), l = size("l");
  const Coord min_size = t.cont_size + 2 * t.activ_encloses_cont;
  if (w < min_size || l < min_size) c.fail("ptap smaller than one contact with its Activ enclosure");
  const std::string net = c.net_of("SUB");
  if (!c.is_rail(net) || c.rail_is_top(net)) c.fail("a ptap (SUB) must be tied to the ground rail");
  const Coord x = tech::column_x(c.device.column), y = tech::row_y(c.device.row);
  c.ox = snap(x - w / 2);
  c.oy = snap(y - l / 2);
  const Box activ{c.ox, c.oy, c.ox + w, c.oy + l};
  c.add(net, L::Activ, activ);
  c.add(net, L::pSD, activ.inflated(t.psd_encloses_ptap_activ));
  const Coord pitch = t.cont_size + t.cont_space;
  const int nx = static_cast<int>((w - 2 * t.activ_encloses_cont - t.cont_size) / pitch) + 1;
  const int ny = static_cast<int>((l - 2 * t.activ_encloses_cont - t.cont_size) / pitch) + 1;
  const Coord x0 = snap(activ.x0 + (w - (nx - 1) * pitch) / 2), y0 = snap(activ.y0 + (l - (ny - 1) * pitch) / 2);
  const Coord h = t.cont_size / 2;
  for (int i = 0; i < nx; ++i)
    for (int j = 0; j < ny; ++j) c.add(net, L::Cont, box_around(x0 + i * pitch, y0 + j * pitch, h, h));
  const Box cover{x0 - h, y0 - h - t.metal1_endcap_cont, x0 + (nx - 1) * pitch + h, y0 + (ny - 1) * pitch + h + t.metal1_endcap_cont};
  c.add(net, L::Metal1, cover);
  c.tie_to_rail(c.device.name, "SUB", net, cover.x0, cover.x1, cover.y0, cover.y1);
  Footprint outline;
  outline.key = footprint_key(c.device);
  outline.shapes.push_back(Shape{L::Activ, Box{0, 0, w, l}});
  return outline;
}

}  // namespace

Placement place_cell(const SymbolicCell& cell, const std::map<std::string, Footprint>& footprints,
                     const std::map<std::string, double>& budget) {
  const auto& templ = tech::cml_template();
  Placement placement;
  placement.budget = budget;
  const Footprint no_footprint;
  placement.width = cell.width_sites * templ.site_width;
  placement.height = templ.height;
  StubIndex stubs;
  std::map<std::pair<std::string, std::string>, std::size_t> tie_index;
  for (const auto& s : cell.stubs) stubs.emplace(std::make_pair(s.device, s.terminal), s.net);
  // Everything a device draws stays inside the cell: a PCell reaching past the edge would overlap the
  // neighbouring cell, and the LEF SIZE would lie.
  auto check_inside = [&](const SymbolicDevice& device, const Footprint& fp, Coord ox, Coord oy) {
    if (fp.shapes.empty()) return;
    Box b = translated(fp.shapes.front().box, ox, oy);
    for (const auto& s : fp.shapes) {
      const Box t = translated(s.box, ox, oy);
      b = Box{std::min(b.x0, t.x0), std::min(b.y0, t.y0), std::max(b.x1, t.x1), std::max(b.y1, t.y1)};
    }
    const Box cell_box{0, 0, placement.width, placement.height};
    if (b.x0 < cell_box.x0 || b.y0 < cell_box.y0 || b.x1 > cell_box.x1 || b.y1 > cell_box.y1) {
      auto um = [](Coord nm) {
        char text[32];
        std::snprintf(text, sizeof text, "%.3f", static_cast<double>(nm) / 1000.0);
        return std::string(text);
      };
      const Coord beyond = std::max({cell_box.x0 - b.x0, cell_box.y0 - b.y0, b.x1 - cell_box.x1, b.y1 - cell_box.y1});
      throw InputError(cell.file, device.line, device.name + ": the " + device.kind + " lies outside the cell: it spans (" + um(b.x0) + ", " +
                                                   um(b.y0) + ") .. (" + um(b.x1) + ", " + um(b.y1) + ") um, " + um(beyond) +
                                                   " um past the cell edge (cell 0..." + um(cell_box.x1) + " x 0..." + um(cell_box.y1) + " um)");
    }
  };
  for (const auto& device : cell.devices) {
    if (drawn_by_rulegrid(device)) {
      Context c{cell, placement, device, 0, 0, no_footprint, &stubs, &tie_index};
      Footprint outline = place_ptap(c);
      check_inside(device, outline, c.ox, c.oy);
      const Footprint* kept = &(placement.drawn_footprints[device.name] = outline);
      placement.devices.push_back(PlacedDevice{&device, kept, c.ox, c.oy, true});
      continue;
    }
    auto found = footprints.find(footprint_key(device));
    if (found == footprints.end()) throw InputError(cell.file, device.line, device.name + ": no probed footprint for " + footprint_key(device));
    if (device.mirror_x) throw InputError(cell.file, device.line, device.name + ": MX placement is not supported by device access yet");
    Context c{cell, placement, device, 0, 0, found->second, &stubs, &tie_index};
    if (device.kind == "nmos") place_nmos(c);
    else if (device.kind == "npn13G2") place_npn(c);
    else place_resistor(c);
    check_inside(device, found->second, c.ox, c.oy);
    placement.devices.push_back(PlacedDevice{&device, &found->second, c.ox, c.oy});
    for (const auto& s : found->second.shapes)
      placement.shapes.push_back(NetShape{"", Shape{s.layer, translated(s.box, c.ox, c.oy)}});
  }
  if (!placement.rings.empty()) {
    Context c{cell, placement, cell.devices.front(), 0, 0, no_footprint, &stubs, &tie_index};
    tie_guard_rings(placement, c);
  }
  // Resistor heads widened for their current: the far edge stops the wide-metal space short of any other Metal1.
  for (const auto& w : placement.head_widenings) {
    Box box = w.box;
    const Coord space = tech::metal(RoutingLayer::Metal1).wide_space;
    for (const auto& s : placement.shapes) {
      if (!(s.shape.layer == L::Metal1) || s.net == w.net) continue;
      const Box& o = s.shape.box;
      if (o.x1 + space <= box.x0 || o.x0 - space >= box.x1) continue;  // beside, far enough
      if (w.grows_up && o.y0 >= w.head_edge && o.y0 - space < box.y1) box.y1 = std::max(w.head_edge, o.y0 - space);
      if (!w.grows_up && o.y1 <= w.head_edge && o.y1 + space > box.y0) box.y0 = std::min(w.head_edge, o.y1 + space);
    }
    box.y0 = snap(box.y0), box.y1 = snap(box.y1);
    if (box.y0 < box.y1) placement.shapes.push_back(NetShape{w.net, Shape{L::Metal1, box}});
  }
  // Devices may not overlap: the outline of what a PCell draws on Activ, GatPoly, Metal1 and Metal2
  // (implants may overlap; guard rings may abut).
  auto outline = [](const PlacedDevice& d) {
    Box b{0, 0, 0, 0};
    bool first = true;
    for (const auto& s : d.footprint->shapes) {
      if (!(s.layer == L::Activ || s.layer == L::GatPoly || s.layer == L::Metal1 || s.layer == L::Metal2)) continue;
      b = first ? s.box : Box{std::min(b.x0, s.box.x0), std::min(b.y0, s.box.y0), std::max(b.x1, s.box.x1), std::max(b.y1, s.box.y1)};
      first = false;
    }
    return translated(b, d.origin_x, d.origin_y);
  };
  // Devices in file order go into buckets of a coarse grid (8 x 8 tracks); each is compared only with
  // the earlier devices in the buckets it covers. Until the first overlap the devices in one bucket do
  // not overlap, so a bucket holds few of them: linear in the number of devices. The first device (in
  // file order) that overlaps an earlier one is reported, with the earliest device it overlaps.
  const Coord bucket = 8 * tech::sg13g2().track_pitch;
  auto bucket_of = [&](Coord v) { return static_cast<long long>(std::floor(static_cast<double>(v) / static_cast<double>(bucket))); };
  std::map<std::pair<long long, long long>, std::vector<std::pair<Box, const PlacedDevice*>>> buckets;
  std::vector<const PlacedDevice*> in_file_order;
  for (const auto& d : placement.devices) in_file_order.push_back(&d);
  std::stable_sort(in_file_order.begin(), in_file_order.end(), [](const PlacedDevice* a, const PlacedDevice* b) { return a->device->line < b->device->line; });
  const PlacedDevice *first = nullptr, *second = nullptr;
  for (const PlacedDevice* d : in_file_order) {
    const Box box = outline(*d);
    for (long long bx = bucket_of(box.x0); bx <= bucket_of(box.x1); ++bx)
      for (long long by = bucket_of(box.y0); by <= bucket_of(box.y1); ++by)
        for (const auto& [other_box, other] : buckets[{bx, by}])
          if (other_box.overlaps(box) && (!first || other->device->line < first->device->line)) first = other;
    if (first) {
      second = d;
      break;
    }
    for (long long bx = bucket_of(box.x0); bx <= bucket_of(box.x1); ++bx)
      for (long long by = bucket_of(box.y0); by <= bucket_of(box.y1); ++by) buckets[{bx, by}].push_back({box, d});
  }
  if (second)
    throw InputError(cell.file, second->device->line, "device '" + second->device->name + "' overlaps device '" + first->device->name + "' (line " + std::to_string(first->device->line) + ")");
  // Rails on Metal1 centred on the cell edges, and the bias track on its own Metal2 row.
  for (const auto& pin : cell.pins) {
    if (pin.kind == PinKind::Power || pin.kind == PinKind::Ground) {
      const Box rail = tech::rail_box(pin.kind == PinKind::Power, placement.width);
      placement.shapes.push_back(NetShape{pin.name, Shape{tech::layer::Metal1, rail}});
      placement.labels.push_back(Label{tech::layer::Metal1Pin, placement.width / 2, (rail.y0 + rail.y1) / 2, pin.name});
    } else if (pin.kind == PinKind::Bias) {
      const Coord y = tech::row_y(templ.bias_track_row), hw = templ.bias_track_width / 2;
      // A bias cell's own current on VB (rg_bias_1: RJ feeds QY's collector) may run along the track between the
      // net's route and the pin: inside the cell the track is then as wide as that current needs on Metal2 (the
      // technology table's limit; an even number of grid steps, centred on the track). Its ends stay one track
      // wide for two track pitches, so neighbours' wires beside the track keep the template's clearance.
      const auto& m2 = tech::current_limits().metal2;
      bool widened = false;
      if (auto found = budget.find(pin.name); found != budget.end() && found->second > m2.narrow_ma) {
        const Coord g2 = 2 * tech::sg13g2().grid;
        const Coord w = std::max(static_cast<Coord>(std::ceil(found->second / m2.ma_per_um * 1000.0 / static_cast<double>(g2))) * g2,
                                 m2.wide_from_nm + g2);
        const Coord end = 2 * tech::sg13g2().track_pitch;
        if (w > templ.bias_track_width && placement.width > 2 * end) {
          // three shapes: the narrow ends (dead ends inside the cell) and the wide middle
          placement.shapes.push_back(NetShape{pin.name, Shape{tech::layer::Metal2, Box{0, y - hw, end, y + hw}}});
          placement.shapes.push_back(NetShape{pin.name, Shape{tech::layer::Metal2, Box{end, y - w / 2, placement.width - end, y + w / 2}}});
          placement.shapes.push_back(NetShape{pin.name, Shape{tech::layer::Metal2, Box{placement.width - end, y - hw, placement.width, y + hw}}});
          widened = true;
        }
      }
      if (!widened) placement.shapes.push_back(NetShape{pin.name, Shape{tech::layer::Metal2, Box{0, y - hw, placement.width, y + hw}}});
      placement.labels.push_back(Label{tech::layer::Metal2Pin, placement.width / 2, y, pin.name});
      auto& nodes = placement.fixed_terminals[pin.name];
      for (int col = 0; col < tech::grid_columns(cell.width_sites); ++col) nodes.push_back(GridNode{tech::RoutingLayer::Metal2, col, templ.bias_track_row});
    }
  }
  return placement;
}

}  // namespace rulegrid
