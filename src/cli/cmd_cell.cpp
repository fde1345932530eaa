// rulegrid pcells / rulegrid cell: symbolic cell -> placement -> routing -> GDS, LEF and sidecars.
#include <algorithm>
#include <cerrno>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <cstdio>
#include <cstring>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <sys/stat.h>

#include "cli/command_registry.hpp"
#include "placement/device_access.hpp"
#include "routing/grid_router.hpp"
#include "routing/route_geometry.hpp"
#include "symbolic/symbolic_cell.hpp"
#include "util/atomic_file.hpp"
#include "util/errors.hpp"
#include "writers/gds_writer.hpp"
#include "writers/lef_writer.hpp"

namespace rulegrid::cli {
namespace {

std::string microns(Coord nm) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3f", static_cast<double>(nm) / 1000.0);
  return buffer;
}

int run_pcells(const std::vector<std::string>& args) {
  if (args.size() != 2) {
    std::cerr << "usage: rulegrid pcells <cell.sym> <requests-out>\n";
    return 2;
  }
  const SymbolicCell cell = read_symbolic_cell(args[0]);
  write_file_atomically(args[1], pcell_requests(cell));
  return 0;
}

struct CellOutputs {
  Library library;
  std::string placement_text, access_text, lef, current_text;
};

// The bar a signal pin is drawn as: pin_bar_nodes grid nodes along its layer from the pin's node,
// with via endcaps at both ends (tech/technology.hpp, CellTemplate::pin_bar_nodes).
std::vector<GridNode> pin_bar_nodes(const SymbolicPin& pin) {
  const auto layer = tech::routing_layer_by_name(pin.layer);
  std::vector<GridNode> nodes;
  for (int k = 0; k < tech::cml_template().pin_bar_nodes; ++k) {
    GridNode n{layer, pin.column, pin.row};
    (tech::metal(layer).horizontal ? n.column : n.row) += k;
    nodes.push_back(n);
  }
  return nodes;
}
// `half_tracks` > 0: the bar of a wide net, as wide as its route (2 half_tracks + 1 tracks).
Box pin_bar_box(const SymbolicPin& pin, int half_tracks = 0) {
  const auto nodes = pin_bar_nodes(pin);
  const auto& m = tech::metal(nodes.front().layer);
  const Coord pad = tech::sg13g2().via[1].size / 2 + tech::sg13g2().via[1].endcap;
  // Across its layer the bar always holds a whole block track of that layer (tech::pin_bar_width), so a block
  // router has an access point on its own tracks in both directions wherever the cell sits.
  const Coord across = tech::pin_bar_width(nodes.front().layer) / 2;
  const Coord half = std::max(across, half_tracks > 0 ? half_tracks * tech::sg13g2().track_pitch + pad : m.wire_width / 2);
  const Coord x0 = tech::column_x(nodes.front().column), y0 = tech::row_y(nodes.front().row);
  const Coord x1 = tech::column_x(nodes.back().column), y1 = tech::row_y(nodes.back().row);
  return m.horizontal ? Box{x0 - pad, y0 - half, x1 + pad, y0 + half} : Box{x0 - half, y0 - pad, x0 + half, y1 + pad};
}

// A signal pin's wire may not touch geometry of another net or of a device (the router would accept
// its node as a terminal and draw a short). Shapes are bucketed by x so the test stays linear.
void check_pins_clear(const SymbolicCell& cell, const Placement& placement) {
  const Coord bucket = 8 * tech::sg13g2().track_pitch;
  std::map<std::pair<int, Coord>, std::vector<const NetShape*>> by_bucket;  // (layer, x bucket) -> shapes
  for (const auto& pin : cell.pins)
    if (!pin.layer.empty()) by_bucket[{static_cast<int>(tech::routing_layer_by_name(pin.layer)), -1}];
  if (by_bucket.empty()) return;
  for (const auto& s : placement.shapes)
    for (int l = 0; l < tech::kRoutingLayerCount; ++l)
      if (s.shape.layer == tech::sg13g2().metal[l].drawing && by_bucket.count({l, -1}))
        for (Coord b = std::max<Coord>(0, s.shape.box.x0 / bucket); b <= std::max<Coord>(0, s.shape.box.x1 / bucket); ++b) by_bucket[{l, b}].push_back(&s);
  for (const auto& pin : cell.pins) {
    if (pin.layer.empty()) continue;
    const auto layer = tech::routing_layer_by_name(pin.layer);
    const auto& m = tech::metal(layer);
    const Box keep_out = pin_bar_box(pin).inflated(m.wide_space);
    for (Coord b = std::max<Coord>(0, keep_out.x0 / bucket); b <= std::max<Coord>(0, keep_out.x1 / bucket); ++b) {
      auto found = by_bucket.find({static_cast<int>(layer), b});
      if (found == by_bucket.end()) continue;
      for (const NetShape* s : found->second)
        if (s->net != pin.name && s->shape.box.overlaps(keep_out))
          throw InputError(cell.file, pin.line, "pin '" + pin.name + "' on " + pin.layer + " at column " + std::to_string(pin.column) + ", row " +
                                                    std::to_string(pin.row) + " (its bar) is within " + microns(m.wide_space) + " um of " +
                                                    (s->net.empty() ? std::string("a device's own ") + pin.layer : "the " + pin.layer + " of net " + s->net) +
                                                    ": its wire would short or break the spacing rule; move it to a free node");
    }
  }
}

bool is_cut_layer(const LayerPurpose& l) {
  const auto& t = tech::sg13g2();
  return l == tech::layer::Cont || l == t.via[0].drawing || l == t.via[1].drawing;
}
std::string lef_layer_name(const LayerPurpose& l) {
  const auto& t = tech::sg13g2();
  if (l == tech::layer::Cont) return "Cont";
  for (const auto& v : t.via)
    if (l == v.drawing) return v.name;
  for (const auto& m : t.metal)
    if (l == m.drawing) return m.name;
  return {};
}

// Merges the boxes of one layer for the LEF: boxes inside another box are dropped; cuts closer than
// their spacing rule are grouped into their bounding box (an obstruction may cover more than the cuts,
// never less).
// `keep_clear`: boxes (the pins' bars) that a merged cut box may not grow over.
std::vector<std::pair<std::string, Box>> merged_for_lef(std::vector<std::pair<std::string, Box>> rects, const std::vector<Box>& keep_clear = {}) {
  std::map<std::string, std::vector<Box>> by_layer;
  std::vector<std::string> order;
  for (const auto& [l, b] : rects) {
    if (!by_layer.count(l)) order.push_back(l);
    by_layer[l].push_back(b);
  }
  std::vector<std::pair<std::string, Box>> out;
  const auto& t = tech::sg13g2();
  for (const auto& l : order) {
    auto boxes = by_layer[l];
    const bool cut = l == "Cont" || l == t.via[0].name || l == t.via[1].name;
    if (cut) {
      const Coord reach = (l == "Cont" ? t.cont_space : t.via[0].min_space) / 2 + t.grid;
      bool changed = true;
      while (changed) {
        changed = false;
        for (std::size_t i = 0; i < boxes.size() && !changed; ++i)
          for (std::size_t j = i + 1; j < boxes.size(); ++j)
            if (boxes[i].inflated(reach).touches(boxes[j].inflated(reach))) {
              const Box u{std::min(boxes[i].x0, boxes[j].x0), std::min(boxes[i].y0, boxes[j].y0), std::max(boxes[i].x1, boxes[j].x1),
                          std::max(boxes[i].y1, boxes[j].y1)};
              if (std::any_of(keep_clear.begin(), keep_clear.end(), [&](const Box& k) {
                    return u.overlaps(k) && !boxes[i].overlaps(k) && !boxes[j].overlaps(k);
                  }))
                continue;
              boxes[i] = u;
              boxes.erase(boxes.begin() + static_cast<long>(j));
              changed = true;
              break;
            }
      }
    }
    std::sort(boxes.begin(), boxes.end());
    boxes.erase(std::unique(boxes.begin(), boxes.end()), boxes.end());
    for (std::size_t i = 0; i < boxes.size(); ++i) {
      bool inside = false;
      for (std::size_t j = 0; j < boxes.size() && !inside; ++j)
        inside = j != i && boxes[j].x0 <= boxes[i].x0 && boxes[j].y0 <= boxes[i].y0 && boxes[j].x1 >= boxes[i].x1 &&
                 boxes[j].y1 >= boxes[i].y1 && !(boxes[j] == boxes[i]);
      if (!inside) out.push_back({l, boxes[i]});
    }
  }
  return out;
}

// Current budget: "<net> <mA>" lines, '#' comments (bench/budget/budget.py writes it from simulation).
std::map<std::string, double> read_budget(const std::string& path, const SymbolicCell& cell) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, std::string("cannot open current budget file: ") + std::strerror(errno));
  std::map<std::string, double> budget;
  std::set<std::string> nets(cell.internal_nets.begin(), cell.internal_nets.end());
  for (const auto& p : cell.pins) nets.insert(p.name);
  std::string raw;
  for (int line = 1; std::getline(in, raw); ++line) {
    const auto hash = raw.find('#');
    std::istringstream words(hash == std::string::npos ? raw : raw.substr(0, hash));
    std::string net, value, extra;
    if (!(words >> net)) continue;
    if (!(words >> value) || (words >> extra)) throw InputError(path, line, "expected '<net> <mA>'");
    double ma = 0;
    try {
      std::size_t used = 0;
      ma = std::stod(value, &used);
      if (used != value.size()) throw std::invalid_argument(value);
    } catch (const std::exception&) {
      throw InputError(path, line, "current '" + value + "' of net " + net + " is not a number (mA)");
    }
    if (!(ma >= 0) || ma > 1e6) throw InputError(path, line, "current of net " + net + " must be a finite number >= 0 mA");
    // "<device>.<terminal> <mA>": one terminal's own current (the terminal name in any case: budget.py writes
    // "MT.d"); it sizes that terminal's access, the net's line sizes the net's wires.
    if (const auto dot = net.find('.'); dot != std::string::npos) {
      const SymbolicDevice* device = cell.device(net.substr(0, dot));
      if (!device) throw InputError(path, line, "'" + net + "': no device '" + net.substr(0, dot) + "' in cell " + cell.name);
      std::string terminal = net.substr(dot + 1), found;
      for (const auto& t : device_terminals(device->kind)) {
        std::string a = t, b = terminal;
        for (auto& ch : a) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
        for (auto& ch : b) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
        if (a == b) found = t;
      }
      if (found.empty()) throw InputError(path, line, "'" + net + "': device " + device->name + " (" + device->kind + ") has no terminal '" + terminal + "'");
      if (!budget.emplace(device->name + "." + found, ma).second) throw InputError(path, line, "terminal " + net + " has a budget twice");
      continue;
    }
    if (!nets.count(net)) throw InputError(path, line, "net '" + net + "' is not a net of cell " + cell.name);
    if (!budget.emplace(net, ma).second) throw InputError(path, line, "net '" + net + "' has a budget twice");
  }
  return budget;
}

std::string milliamps(double ma) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3f", ma);
  return buffer;
}

// The current a terminal's access carries: its own budget line if there is one, else its net's (0: none).
// A substrate tie rulegrid draws itself (ptap) is no device of the netlist the budget is simulated from: it
// carries no current there, and its SUB terminal gets none unless the budget names it.
double need_at(const SymbolicCell& cell, const std::map<std::string, double>& budget, const std::string& device, const std::string& terminal,
               const std::string& net) {
  auto own = budget.find(device + "." + terminal);
  if (own != budget.end()) return own->second;
  if (const SymbolicDevice* d = cell.device(device); d && drawn_by_rulegrid(*d)) return 0.0;
  auto whole = budget.find(net);
  return whole == budget.end() ? 0.0 : whole->second;
}

CellOutputs generate(const SymbolicCell& cell, const std::map<std::string, Footprint>& footprints,
                     const std::map<std::string, double>& budget, const std::string& budget_file) {
  const auto& templ = tech::cml_template();
  Placement placement = place_cell(cell, footprints, budget);

  // Terminals whose access geometry (fixed by the device: a strap's length, a pad, a plate) cannot carry
  // their net's budget fail here, before routing, all of them named.
  {
    std::vector<std::string> weak;
    const auto& cut2 = tech::sg13g2().via[1];
    for (const auto& a : placement.accesses) {
      const double need = need_at(cell, budget, a.device, a.terminal, a.net);
      if (need <= 0) continue;
      double most = a.capacity_ma;
      std::string what = a.capacity_of;
      if (a.cut_at_used_node) {  // Via2 cuts on a plate: at most the access nodes of one checkerboard colour
        int even = 0, odd = 0;
        for (const auto& n : a.nodes) ((n.column + n.row) % 2 ? odd : even) += 1;
        const int cuts = std::max(1, std::max(even, odd));
        most = cuts * tech::current_limits().via2.ma_per_cut;
        what = "at most " + std::to_string(cuts) + " " + cut2.name + " cuts fit its plate";
      }
      if (most < need)
        weak.push_back("net " + a.net + ": terminal " + a.device + "." + a.terminal + " carries at most " + milliamps(most) + " mA (" + what +
                       "), budget " + milliamps(need) + " mA");
    }
    for (const auto& t : placement.rail_ties) {
      const double need = need_at(cell, budget, t.device, t.terminal, t.net);
      if (t.capacity_ma < need)
        weak.push_back("net " + t.net + ": terminal " + t.device + "." + t.terminal + " tied to the rail carries at most " + milliamps(t.capacity_ma) +
                       " mA (" + t.capacity_of + "), budget " + milliamps(need) + " mA");
    }
    if (!weak.empty()) {
      std::string text;
      for (const auto& w : weak) text += "\n  " + w;
      throw InputError(budget_file, 0, "current budget not met by the device terminals:" + text);
    }
  }

  // Access geometry of different nets (pads, stubs, ties, bars) must keep the wide-metal space on every
  // routing layer: two devices' accesses placed too close are an error naming both nets and the place.
  {
    std::vector<const NetShape*> drawn;
    for (const auto& sh : placement.shapes)
      if (!sh.net.empty()) drawn.push_back(&sh);
    for (std::size_t i = 0; i < drawn.size(); ++i)
      for (std::size_t j = i + 1; j < drawn.size(); ++j) {
        const NetShape &a = *drawn[i], &b = *drawn[j];
        if (a.net == b.net || !(a.shape.layer == b.shape.layer)) continue;
        const Box &p = a.shape.box, &q = b.shape.box;
        const Coord dx = std::max<Coord>(0, std::max(p.x0 - q.x1, q.x0 - p.x1)), dy = std::max<Coord>(0, std::max(p.y0 - q.y1, q.y0 - p.y1));
        const double distance = std::hypot(static_cast<double>(dx), static_cast<double>(dy));
        // the wide-metal space where one of them is wider than 0.3 um along a parallel run of more than 1 um
        const Coord run = dx > 0 ? std::min(p.y1, q.y1) - std::max(p.y0, q.y0) : std::min(p.x1, q.x1) - std::max(p.x0, q.x0);
        const bool wide = std::max(std::min(p.width(), p.height()), std::min(q.width(), q.height())) > 300 && run > 1000;
        for (const auto& m : tech::sg13g2().metal)
          if (m.drawing == a.shape.layer && distance < static_cast<double>(wide ? m.wide_space : m.min_space)) {
            std::ostringstream where;
            where << m.name << " of net " << a.net << " (" << microns(a.shape.box.x0) << ", " << microns(a.shape.box.y0) << " .. "
                  << microns(a.shape.box.x1) << ", " << microns(a.shape.box.y1) << ") comes closer than " << microns(wide ? m.wide_space : m.min_space)
                  << " um to net " << b.net << " (" << microns(b.shape.box.x0) << ", " << microns(b.shape.box.y0) << " .. "
                  << microns(b.shape.box.x1) << ", " << microns(b.shape.box.y1) << "): move the devices apart";
            throw InputError(cell.file, 0, where.str());
          }
      }
  }

  // Signal pins: a bar of grid nodes on the pin layer, drawn up front as the pin net's geometry.
  std::map<std::string, Box> pin_bars, drawn_bars;
  for (const auto& pin : cell.pins) {
    if (pin.layer.empty()) continue;
    for (const auto& n : pin_bar_nodes(pin))
      if (n.column >= tech::grid_columns(cell.width_sites) || n.row >= templ.height_tracks)
        throw InputError(cell.file, pin.line, "pin '" + pin.name + "': its bar of " + std::to_string(templ.pin_bar_nodes) +
                                                   " nodes leaves the cell");
    pin_bars[pin.name] = pin_bar_box(pin);
    int half_tracks = 0;
    if (auto found = budget.find(pin.name); found != budget.end() && found->second > 0)
      half_tracks = std::max(0, (tech::wide_route_for(found->second).tracks - 1) / 2);
    const Box drawn = pin_bar_box(pin, half_tracks);
    const auto& metal = tech::metal(tech::routing_layer_by_name(pin.layer));
    for (const auto& other : cell.pins)
      if (&other != &pin && other.layer == pin.layer && pin_bars.count(other.name)) {
        const Box& o = drawn_bars.at(other.name);
        if (o.inflated(metal.wide_space).overlaps(drawn))
          throw InputError(cell.file, pin.line, "pin '" + pin.name + "' (a bar " + microns(std::min(drawn.width(), drawn.height())) +
                                                    " um wide" + (half_tracks > 0 ? ", " + std::to_string(2 * half_tracks + 1) + " tracks for its current budget" : std::string()) +
                                                    ") comes closer than " + microns(metal.wide_space) + " um to pin '" + other.name + "'");
      }
    drawn_bars[pin.name] = drawn;
    placement.shapes.push_back(NetShape{pin.name, Shape{metal.drawing, drawn}});
  }

  // Nets to route: every signal and internal net with a routed terminal, the bias net with its track.
  RoutingProblem problem;
  problem.columns = tech::grid_columns(cell.width_sites);
  problem.rows = templ.height_tracks + 1;
  problem.blockers = placement.shapes;
  // Keep-outs that are no geometry of the cell: the layer above each pin bar stays free for a block's via
  // onto it (no obstruction over a pin's access), and Metal2/Metal3 stay out of the power via band.
  const std::string keep_out = "#keep-out";
  for (const auto& pin : cell.pins) {
    if (pin.layer.empty()) continue;
    const int above = static_cast<int>(tech::routing_layer_by_name(pin.layer)) + 1;
    if (above < tech::kRoutingLayerCount)
      problem.blockers.push_back(NetShape{keep_out, Shape{tech::sg13g2().metal[above].drawing, pin_bars[pin.name]}});
  }
  for (int l = 1; l < tech::kRoutingLayerCount; ++l) {
    const auto& m = tech::sg13g2().metal[l];
    problem.blockers.push_back(NetShape{keep_out, Shape{m.drawing, Box{0, -templ.rail_outside, placement.width, templ.power_via_band}}});
    problem.blockers.push_back(NetShape{keep_out, Shape{m.drawing, Box{0, placement.height - templ.power_via_band, placement.width, placement.height + templ.rail_outside}}});
  }
  std::map<std::string, RouteNet> nets;
  // A terminal whose own current fits one track and one cut is reached by a one-track branch of its own.
  const auto& lim = tech::current_limits();
  const double one_track_ma = std::min({lim.metal1.narrow_ma, lim.via1.ma_per_cut, lim.via2.ma_per_cut});
  std::map<std::string, std::vector<const TerminalAccess*>> terminal_access;  // per net, parallel to its terminals
  for (const auto& a : placement.accesses) {
    nets[a.net].name = a.net;
    nets[a.net].terminals.push_back(a.nodes);
    const double own = need_at(cell, budget, a.device, a.terminal, a.net);
    nets[a.net].thin_terminals.push_back(own <= one_track_ma);
    nets[a.net].thin_ma.push_back(own);
    nets[a.net].thin_limit_ma = one_track_ma;
    terminal_access[a.net].push_back(&a);
  }
  for (const auto& [net, all_nodes] : placement.fixed_terminals) {
    std::vector<GridNode> nodes = all_nodes;
    // A bias net whose own devices pass current along it (rg_bias_1: RJ feeds QY's collector) joins its track at
    // one node, the one under the pin label: the current then runs in the net's wide route, not along the
    // one-track-wide VB track (which carries the row's gate net, no DC current, beyond that node).
    const auto* bias_pin = cell.pin(net);
    if (auto found = budget.find(net); bias_pin && bias_pin->kind == PinKind::Bias && found != budget.end() &&
                                       found->second > one_track_ma && !nodes.empty()) {
      const Coord label_x = placement.width / 2;
      auto nearest = std::min_element(nodes.begin(), nodes.end(), [&](const GridNode& a, const GridNode& b) {
        return std::llabs(tech::column_x(a.column) - label_x) < std::llabs(tech::column_x(b.column) - label_x);
      });
      nodes = {*nearest};
    }
    nets[net].name = net;
    nets[net].terminals.push_back(nodes);
    nets[net].thin_terminals.push_back(0);
    nets[net].thin_ma.push_back(0.0);
    terminal_access[net].push_back(nullptr);
  }
  for (const auto& pin : cell.pins) {
    if (pin.layer.empty()) continue;
    nets[pin.name].name = pin.name;
    nets[pin.name].terminals.push_back(pin_bar_nodes(pin));
    nets[pin.name].thin_terminals.push_back(0);  // a pin: the net's whole budget may pass
    nets[pin.name].thin_ma.push_back(0.0);
    terminal_access[pin.name].push_back(nullptr);
  }
  // Wide nets for the current budget: tracks and layers from the technology table's limits.
  for (auto& [name, net] : nets) {
    auto found = budget.find(name);
    if (found == budget.end() || found->second <= 0) continue;
    const auto* pin = cell.pin(name);
    // rails: the template and the power recipe; the VB track too, unless the cell's own devices pass current
    // along VB (rg_bias_1: RJ feeds QY's collector), which then is routed as wide as that current needs
    if (pin && pin->layer.empty() && (pin->kind != PinKind::Bias || found->second <= one_track_ma)) continue;
    const tech::WideRoute wide = tech::wide_route_for(found->second);
    if (wide.tracks == 0)
      throw InputError(budget_file, 0, "net " + name + ": budget " + milliamps(found->second) + " mA needs a wire wider than " +
                                           std::to_string(tech::kMaxWideTracks) + " tracks (unroutable)");
    net.half_tracks = (wide.tracks - 1) / 2;
    net.layer_allowed[0] = wide.metal1_ok;
  }
  for (auto& [name, net] : nets) problem.nets.push_back(net);
  check_pins_clear(cell, placement);
  RoutingResult routing;
  try {
    routing = route(problem);
  } catch (const RoutingError& error) {
    // Name the source lines of the nets involved (their pin or internal declarations).
    int line = cell.line;
    std::string where;
    for (const auto& net : error.open_nets()) {
      auto found = cell.net_lines.find(net);
      const int net_line = found == cell.net_lines.end() ? cell.line : found->second;
      if (where.empty()) line = net_line;
      where += std::string(where.empty() ? "" : ", ") + net + " on line " + std::to_string(net_line);
    }
    throw InputError(cell.file, line, std::string(error.what()) + (where.empty() ? "" : " (declared: " + where + ")") +
                                          (budget.empty() ? "" : " (with the current budget " + budget_file + ")"));
  }

  // Cuts drawn at the access nodes a route uses (HBT emitter Via2 on the Metal2 plate).
  std::vector<std::pair<std::string, GridNode>> extra_pads;
  std::map<std::string, const RoutedNet*> routed;
  for (const auto& r : routing.nets) routed[r.name] = &r;
  std::ostringstream access;
  for (auto& a : placement.accesses) {
    if (!a.cut_at_used_node) continue;
    const RoutedNet* r = routed.at(a.net);
    // The access nodes that get a cut: those on the route; for a wide net every access node under its
    // squares whose column + row is even (the checkerboard of wide vias), if there is one.
    std::vector<GridNode> cut_nodes;
    if (r->half_tracks > 0)
      for (const auto& n : a.nodes) {
        if ((n.column + n.row) % 2 != 0) continue;
        for (const auto& w : r->wide)
          if (w.layer == n.layer && std::abs(w.column - n.column) <= r->half_tracks && std::abs(w.row - n.row) <= r->half_tracks) {
            cut_nodes.push_back(n);
            break;
          }
      }
    if (cut_nodes.empty())
      for (const auto& n : a.nodes)
        if (r->nodes.count(n)) cut_nodes.push_back(n);
    if (cut_nodes.empty()) {
      const SymbolicDevice* d = cell.device(a.device);
      throw InputError(cell.file, d ? d->line : cell.line, a.device + "." + a.terminal + ": the route of " + a.net + " uses no access node");
    }
    for (const auto& n : cut_nodes) {
      const auto& cut = tech::sg13g2().via[1];
      const Coord x = tech::column_x(n.column), y = tech::row_y(n.row), h = cut.size / 2;
      placement.shapes.push_back(NetShape{a.net, Shape{*a.cut_at_used_node, Box{x - h, y - h, x + h, y + h}}});
      extra_pads.push_back({a.net, n});
    }
    a.mark_x = tech::column_x(cut_nodes.front().column), a.mark_y = tech::row_y(cut_nodes.front().row);
    a.capacity_ma = static_cast<double>(cut_nodes.size()) * tech::current_limits().via2.ma_per_cut;
    a.capacity_of = std::to_string(cut_nodes.size()) + " Via2 cut(s)";
  }
  const std::vector<NetShape> wires = route_shapes(routing, placement.shapes, extra_pads);

  // Current check and report: every terminal and pin of a net with a budget carries it, and so does every
  // wire and via of its route (by construction: the tracks come from the budget); <cell>.current states it.
  std::ostringstream current;
  current << "# " << cell.name << ": current budget per net (mA) against what is drawn (limits: src/tech/technology.hpp)\n";
  current << "# budget " << (budget.empty() ? "none" : budget_file) << "\n";
  current << "# net budget_mA tracks metal1 narrowest_wire_um wire_mA fewest_cuts cuts_mA weakest_terminal terminal_mA\n";
  current << "# (wide nets: narrowest wire, fewest cuts and weakest terminal where more than one track's current passes;\n"
             "#  one-track branches to terminals of their own low current are checked, not listed)\n";
  std::vector<std::string> over;
  const auto& limits = tech::current_limits();
  for (const auto& r : routing.nets) {
    auto found = budget.find(r.name);
    const double need = found == budget.end() ? 0.0 : found->second;
    if (found == budget.end() || need <= 0) continue;
    const int k = 2 * r.half_tracks + 1;
    // What can pass each node of the route (as scripts/em does on the GDS): remove the node, the rest falls
    // into sides; at most (the terminal currents of all sides and the node, less the largest part) passes, and
    // never more than the net's budget. A terminal's current is its own budget line or the net's; a pin may
    // carry the whole budget. A one-track branch to a low-current terminal thus needs that terminal's current only.
    std::map<GridNode, double> cap;
    for (const auto& a : placement.accesses) {
      if (a.net != r.name) continue;
      for (const auto& n : a.nodes)
        if (r.nodes.count(n)) {
          cap[n] += need_at(cell, budget, a.device, a.terminal, a.net);
          break;
        }
    }
    if (const auto* pin = cell.pin(r.name); pin && !pin->layer.empty())
      for (const auto& n : pin_bar_nodes(*pin))
        if (r.nodes.count(n)) {
          cap[n] += need;
          break;
        }
    std::map<GridNode, std::vector<GridNode>> adjacent;
    for (const auto& [a, b] : r.edges) adjacent[a].push_back(b), adjacent[b].push_back(a);
    double total = 0;
    for (const auto& [n, c] : cap) total += c;
    std::map<GridNode, double> bound;
    for (const auto& n : r.nodes) {
      std::set<GridNode> seen{n};
      std::vector<double> parts;
      for (const auto& start : adjacent[n]) {
        if (seen.count(start)) continue;
        double acc = 0;
        std::vector<GridNode> stack{start};
        seen.insert(start);
        while (!stack.empty()) {
          const GridNode x = stack.back();
          stack.pop_back();
          if (auto c = cap.find(x); c != cap.end()) acc += c->second;
          for (const auto& y : adjacent[x])
            if (!seen.count(y)) seen.insert(y), stack.push_back(y);
        }
        parts.push_back(acc);
      }
      parts.push_back(cap.count(n) ? cap[n] : 0.0);
      double sum = 0, largest = 0;
      for (double p : parts) sum += p, largest = std::max(largest, p);
      bound[n] = std::min(need, sum - largest);
    }
    // Narrowest wire where current passes: a wide node is k tracks wide, any other node one track.
    const double trunk_from = r.half_tracks > 0 ? one_track_ma : 0.0;
    double wire_ma = 1e9;
    Coord narrowest = 0;
    int wire_faults = 0;
    for (const auto& n : r.nodes) {
      const bool wide = r.half_tracks > 0 && r.wide.count(n);
      const Coord w = wide ? tech::wide_wire_width(k, n.layer) : tech::metal(n.layer).wire_width;
      const tech::WireCurrentLimit& lim = n.layer == tech::RoutingLayer::Metal1 ? limits.metal1
                                          : n.layer == tech::RoutingLayer::Metal2 ? limits.metal2 : limits.metal3;
      const double ma = tech::wire_current_ma(lim, w);
      if (bound[n] > trunk_from && ma < wire_ma) wire_ma = ma, narrowest = w;  // the trunk (not the one-track branches)
      if (ma + 1e-9 < bound[n] && wire_faults++ < 3)
        over.push_back("net " + r.name + ": a " + tech::metal(n.layer).name + " wire " + microns(w) + " um wide at (" + microns(tech::column_x(n.column)) +
                       ", " + microns(tech::row_y(n.row)) + ") carries " + milliamps(ma) + " mA, up to " + milliamps(bound[n]) + " mA pass there");
    }
    int fewest = -1;
    double cuts_ma = 0;
    int via_faults = 0;
    for (const auto& [a, b] : r.edges) {
      if (a.layer == b.layer) continue;
      const int cuts = (r.half_tracks > 0 && r.wide.count(a) && r.wide.count(b)) ? [&] {
        int c = 0;
        for (int dc = -r.half_tracks; dc <= r.half_tracks; ++dc)
          for (int dr = -r.half_tracks; dr <= r.half_tracks; ++dr) c += (a.column + dc + a.row + dr) % 2 == 0;
        return c;
      }() : 1;
      const double ma = cuts * std::min(limits.via1.ma_per_cut, limits.via2.ma_per_cut);
      const double passes = std::min(bound[a], bound[b]);
      if (passes > trunk_from && (fewest < 0 || cuts < fewest)) fewest = cuts, cuts_ma = ma;
      if (ma + 1e-9 < passes && via_faults++ < 3)
        over.push_back("net " + r.name + ": a via of " + std::to_string(cuts) + " cut(s) at (" + microns(tech::column_x(a.column)) + ", " +
                       microns(tech::row_y(a.row)) + ") carries " + milliamps(ma) + " mA, up to " + milliamps(passes) + " mA pass there");
    }
    if (wire_ma > 1e8) wire_ma = 0;
    double terminal_ma = 1e9;
    std::string weakest = "-";
    for (const auto& a : placement.accesses) {
      if (a.net != r.name) continue;
      const double own = need_at(cell, budget, a.device, a.terminal, a.net);
      if ((own > one_track_ma || r.half_tracks == 0) && a.capacity_ma < terminal_ma) terminal_ma = a.capacity_ma, weakest = a.device + "." + a.terminal;
      if (a.capacity_ma < own)
        over.push_back("net " + r.name + ": terminal " + a.device + "." + a.terminal + " carries at most " + milliamps(a.capacity_ma) +
                       " mA (" + a.capacity_of + "), budget " + milliamps(own) + " mA");
    }
    if (const auto* pin = cell.pin(r.name); pin && !pin->layer.empty()) {
      const auto layer = tech::routing_layer_by_name(pin->layer);
      const Box& bar = drawn_bars.at(pin->name);
      const Coord w = tech::metal(layer).horizontal ? bar.height() : bar.width();
      const double ma = tech::wire_current_ma(layer == tech::RoutingLayer::Metal2 ? limits.metal2 : limits.metal3, w);
      if (ma < terminal_ma) terminal_ma = ma, weakest = "pin:" + pin->name;
      if (ma < need)
        over.push_back("net " + r.name + ": pin " + pin->name + " (" + pin->layer + " bar " + microns(w) + " um wide) carries at most " +
                       milliamps(ma) + " mA, budget " + milliamps(need) + " mA");
    }
    current << r.name << " " << milliamps(need) << " " << k << " " << (nets.at(r.name).layer_allowed[0] ? "yes" : "no")
            << " " << microns(narrowest) << " " << milliamps(wire_ma) << " " << fewest << " " << milliamps(cuts_ma) << " " << weakest << " "
            << milliamps(terminal_ma) << "\n";
  }
  if (!over.empty()) {
    std::string text;
    for (const auto& o : over) text += "\n  " + o;
    throw InputError(budget_file, 0, "current budget not met:" + text);
  }

  // The cell's own geometry (PCells come from the placer script).
  Structure top;
  top.name = cell.name;
  for (const auto& s : placement.shapes)
    if (!s.net.empty()) top.shapes.push_back(s.shape);
  for (const auto& s : wires) top.shapes.push_back(s.shape);
  top.shapes.push_back(Shape{tech::layer::prBoundary, Box{0, 0, placement.width, placement.height}});
  top.labels = placement.labels;

  // LEF: every Metal1-Metal3 shape of a power/ground/bias net is a port of that pin (rails and the VB track
  // with everything tied to them); a signal pin's port is its drawn bar only, the rest of its net's metal an
  // obstruction (below); every other metal shape and every cut (Cont, Via1, Via2, the PCells' own included)
  // is an obstruction.
  std::map<std::string, std::vector<std::pair<std::string, Box>>> pin_metal;
  std::vector<std::pair<std::string, Box>> obstructions;
  auto classify = [&](const std::string& net, const Shape& shape) {
    const std::string layer = lef_layer_name(shape.layer);
    if (layer.empty()) return;
    if (!is_cut_layer(shape.layer) && !net.empty() && cell.pin(net)) pin_metal[net].push_back({layer, shape.box});
    else obstructions.push_back({layer, shape.box});
  };
  // Device metal (a PCell's own shapes, net "") that touches a pin net's metal on its layer is that net:
  // it joins the pin, so that no obstruction lies on a pin.
  std::vector<Shape> device_metal;
  for (const auto& s : placement.shapes)
    if (s.net.empty() && !is_cut_layer(s.shape.layer) && !lef_layer_name(s.shape.layer).empty()) device_metal.push_back(s.shape);
    else classify(s.net, s.shape);
  for (const auto& s : wires) classify(s.net, s.shape);
  for (bool grown = true; grown;) {
    grown = false;
    for (auto d = device_metal.begin(); d != device_metal.end() && !grown; ++d)
      for (auto& [net, rects] : pin_metal) {
        const std::string layer = lef_layer_name(d->layer);
        if (std::any_of(rects.begin(), rects.end(), [&](const auto& r) { return r.first == layer && r.second.overlaps(d->box); })) {
          rects.push_back({layer, d->box});
          device_metal.erase(d);
          grown = true;
          break;
        }
      }
  }
  for (const auto& d : device_metal) classify("", d);

  LefMacro macro{cell.name, templ.site_name, placement.width, placement.height, {}, {}};
  for (const auto& pin : cell.pins) {
    LefPin lef_pin{pin.name, lef_direction(pin.direction), "SIGNAL", {}};
    if (pin.kind == PinKind::Power || pin.kind == PinKind::Ground) {
      lef_pin.use = pin.kind == PinKind::Power ? "POWER" : "GROUND";
    } else if (pin.kind == PinKind::Bias) {
      lef_pin.use = "ANALOG";
    } else {
      const auto layer = tech::routing_layer_by_name(pin.layer);
      const Box bar = pin_bars.at(pin.name);
      top.labels.push_back(Label{tech::metal(layer).pin, (bar.x0 + bar.x1) / 2, (bar.y0 + bar.y1) / 2, pin.name});
      // A signal pin's PORT is its drawn bar only; the rest of its net's metal is internal wiring and goes to
      // OBS (a block router must not touch it anyway). Whole-net ports made OpenROAD's pin access the block's
      // main cost (docs/block.md).
      const PinPortSplit split = split_pin_port(pin_metal[pin.name], tech::metal(layer).name, drawn_bars.at(pin.name));
      lef_pin.ports = split.port;
      obstructions.insert(obstructions.end(), split.obstructions.begin(), split.obstructions.end());
      macro.pins.push_back(lef_pin);
      continue;
    }
    lef_pin.ports = merged_for_lef(pin_metal[pin.name]);
    macro.pins.push_back(lef_pin);
  }
  std::vector<Box> bars;
  for (const auto& [name, bar] : pin_bars) bars.push_back(bar);
  // Metal obstructions wider than the kit's wide-metal threshold (M1.e / Mn.e: 0.3 um) carry a design rule width
  // of at least the tech LEF's wide row (SPACINGTABLE WIDTH 0.39): a block router then keeps 0.24 from them.
  for (const auto& [layer, box] : merged_for_lef(obstructions, bars)) {
    const Coord w = std::min(box.width(), box.height());
    const bool metal = std::any_of(tech::sg13g2().metal, tech::sg13g2().metal + tech::kRoutingLayerCount,
                                   [&](const tech::MetalRules& m) { return m.name == layer; });
    if (metal && w > templ.wide_metal_width) macro.wide_obstructions.push_back({layer, std::max(w, templ.lef_wide_spacing_width), box});
    else macro.obstructions.push_back({layer, box});
  }
  // No obstruction over a pin's access: the bar, its layer and the layer and cut above it.
  for (const auto& [name, bar] : pin_bars) {
    const auto* pin = cell.pin(name);
    const int l = static_cast<int>(tech::routing_layer_by_name(pin->layer));
    std::set<std::string> access_layers{tech::sg13g2().metal[l].name};
    if (l + 1 < tech::kRoutingLayerCount) access_layers.insert({tech::sg13g2().metal[l + 1].name, tech::sg13g2().via[l].name});
    for (const auto& [layer, box] : macro.obstructions)
      if (access_layers.count(layer) && box.overlaps(bar))
        throw InputError(cell.file, pin->line, "pin '" + name + "': an obstruction on " + layer + " lies over its bar");
  }

  CellOutputs out;
  out.library.name = cell.name;
  out.library.structures.push_back(top);
  std::ostringstream place;
  place << "# " << cell.name << ": PCell instances for scripts/place_pcells.py (origin in nm, R0)\n";
  for (const auto& d : placement.devices) {
    if (d.drawn_by_rulegrid) continue;
    place << "instance " << d.device->name << " " << pcell_name(*d.device) << " " << d.origin_x << " " << d.origin_y;
    for (const auto& [k, v] : d.device->parameters) place << " " << k << "=" << v;
    place << "\n";
  }
  out.placement_text = place.str();
  access << "boundary 0.000 0.000 " << microns(placement.width) << " " << microns(placement.height) << "\n";
  for (const auto& pin : cell.pins) {
    // rail <net> <layer> <band centre y> <band width>: the rail's full Metal1 band, outside part included
    if (pin.kind == PinKind::Power || pin.kind == PinKind::Ground) {
      const Box rail = tech::rail_box(pin.kind == PinKind::Power, placement.width);
      access << "rail " << pin.name << " Metal1 " << microns((rail.y0 + rail.y1) / 2) << " " << microns(rail.height()) << "\n";
    }
    if (pin.kind == PinKind::Bias)
      access << "track " << pin.name << " Metal2 " << microns(tech::row_y(templ.bias_track_row)) << " " << microns(templ.bias_track_width) << "\n";
  }
  for (const auto& a : placement.accesses)
    access << "access " << a.device << "." << a.terminal << " " << a.net << " " << a.mark_layer << " " << microns(a.mark_x) << " " << microns(a.mark_y) << "\n";
  out.access_text = access.str();
  out.lef = lef_text(macro);
  out.current_text = current.str();
  return out;
}

int run_cell(const std::vector<std::string>& args) {
  std::string sym, footprint_file, out_dir, budget_file;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--footprints" && i + 1 < args.size()) footprint_file = args[++i];
    else if (args[i] == "--budget" && i + 1 < args.size()) budget_file = args[++i];
    else if (args[i] == "--out" && i + 1 < args.size()) out_dir = args[++i];
    else if (sym.empty()) sym = args[i];
    else {
      std::cerr << "rulegrid cell: unexpected argument '" << args[i] << "'\n";
      return 2;
    }
  }
  if (sym.empty() || footprint_file.empty() || out_dir.empty()) {
    std::cerr << "usage: rulegrid cell <cell.sym> --footprints <file> --out <dir> [--budget <file>]\n";
    return 2;
  }
  const auto start = std::chrono::steady_clock::now();
  struct stat st;
  if (::stat(out_dir.c_str(), &st) != 0) throw std::runtime_error("--out " + out_dir + ": " + std::strerror(errno));
  if (!S_ISDIR(st.st_mode)) throw std::runtime_error("--out " + out_dir + ": not a folder");
  const SymbolicCell cell = read_symbolic_cell(sym);
  const std::map<std::string, double> budget = budget_file.empty() ? std::map<std::string, double>{} : read_budget(budget_file, cell);
  const auto footprints = read_footprints(footprint_file);
  CellOutputs out;
  std::string gds;
  try {
    out = generate(cell, footprints, budget, budget_file);
    gds = gds_stream(out.library);
  } catch (const InputError&) {
    throw;
  } catch (const std::exception& error) {
    // Geometry and writer errors: the cell's source is where to look.
    throw InputError(cell.file, cell.line, "cell " + cell.name + ": " + error.what());
  }
  // The outputs are one set: all written to temporaries, then renamed together (or none is).
  const std::string base = out_dir + "/" + cell.name;
  write_files_together({{base + ".routed.gds", gds},
                        {base + ".placement", out.placement_text},
                        {base + ".access", out.access_text},
                        {base + ".lef", out.lef},
                        {base + ".current", out.current_text}});
  const double ms = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
  std::cerr << "rulegrid cell: " << cell.name << " placed, routed and written in " << static_cast<int>(ms) << " ms\n";
  return 0;
}

RegisterCommand pcells_command("pcells", "list the PCell parameter sets a symbolic cell needs (for scripts/probe_pcells.py)", run_pcells);
RegisterCommand cell_command("cell", "place, route and write one cell: <cell.sym> --footprints F --out DIR [--budget B]", run_cell);

}  // namespace
}  // namespace rulegrid::cli
