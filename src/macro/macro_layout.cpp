#include "macro/macro_layout.hpp"

#include <algorithm>
#include <chrono>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "routing/route_geometry.hpp"
#include "tech/macro_rules.hpp"
#include "tech/technology.hpp"
#include "util/errors.hpp"

namespace rulegrid::macro {
namespace {

using tech::RoutingLayer;

std::string um(Coord nm) {
  std::ostringstream s;
  s.setf(std::ios::fixed);
  s.precision(3);
  s << static_cast<double>(nm) / 1000.0;
  return s.str();
}

Coord snap(Coord v) {
  const Coord g = tech::sg13g2().grid;
  return (v >= 0 ? (v + g / 2) / g : -((-v + g / 2) / g)) * g;
}

Box square(Coord x, Coord y, Coord half) { return Box{x - half, y - half, x + half, y + half}; }

struct PinStack {
  std::string net, instance, pin;
  Coord bar_x = 0, bar_y = 0;  // the pin bar's centre
  Coord via_x = 0;             // Via2 + Via3 stack (Via3 alone on a Metal3 pin)
  bool on_metal3 = false;
  bool source = false;         // an output pin: drives the net
  bool port = false;           // the macro's input port (CK) sits on this pin: the net is driven from here, and the
                               // stack carries every load of the net (its own pin's included)
  bool drives() const { return source || port; }
  double pin_ma = 0;           // the cell's budget for the pin's net (an input pin draws it)
  double stack_ma = 0;         // what the stack carries: a load its own, a driver all the net's loads
  Coord across_half = 0;       // the bar's half width across its layer (wide for a budgeted pin)
  std::vector<Coord> cuts_x, cuts_y;  // a via array (more than one cut's current); empty: one stack at via_x
  int cuts() const { return cuts_x.empty() ? 1 : static_cast<int>(cuts_x.size()); }
  GridNode node;               // the router's terminal (router layer Metal2 = drawn Metal4)
  Box metal3_pad, metal4_pad;
};

// Router layer -> drawn layer of the macro (router Metal2/Metal3/Via2 are drawn as Metal4/Metal5/Via4).
LayerPurpose drawn(const LayerPurpose& l) {
  const auto& ml = tech::macro_layers();
  if (l == tech::layer::Metal2) return ml.metal4;
  if (l == tech::layer::Metal3) return ml.metal5;
  if (l == tech::layer::Via2) return ml.via4;
  throw std::runtime_error("macro routing: the router drew on layer " + std::to_string(l.layer) + "/" +
                           std::to_string(l.datatype) + ", which the macro does not use");
}

}  // namespace

MacroLayout build_macro_layout(const prbs::Floorplan& f, const prbs::PrbsMacro& m,
                               const std::map<std::string, prbs::CellInterface>& cells, const MacroLayoutOptions& o) {
  const auto& t = tech::sg13g2();
  const auto& tpl = tech::cml_template();
  const auto& ml = tech::macro_layers();
  const auto& pr = tech::macro_power_rules();
  MacroLayout out;
  out.name = f.name;
  out.x_offset = pr.margin_left_sites * tpl.site_width;
  out.y_offset = pr.margin_y_tracks * t.track_pitch;
  out.width = (pr.margin_left_sites + f.width_sites + 2) * tpl.site_width;
  out.height = 2 * out.y_offset + f.rows * tpl.height;
  const Coord W = out.width, H = out.height, xo = out.x_offset, yo = out.y_offset;

  Structure top;
  top.name = f.name;
  top.shapes.push_back({tech::layer::prBoundary, Box{0, 0, W, H}});
  auto add = [&](const LayerPurpose& l, const Box& b) { top.shapes.push_back({l, b}); };

  // Symbolic sources of the cells with a layout (pins), reserved cells left out.
  std::set<std::string> reserved(o.reserved.begin(), o.reserved.end());
  std::map<std::string, SymbolicCell> syms;
  for (const auto& p : f.cells)
    if (!reserved.count(p.cell) && !syms.count(p.cell))
      syms.emplace(p.cell, read_symbolic_cell(o.cells_dir + "/" + p.cell + "/" + p.cell + ".sym"));
  std::map<std::string, const prbs::MacroInstance*> inst_by_name;
  for (const auto& i : m.instances) inst_by_name[i.name] = &i;

  // 1. Cells as references.
  for (const auto& c : f.cells) {
    if (reserved.count(c.cell)) continue;
    StructureRef ref;
    ref.structure = c.cell;
    ref.x = xo + c.site * tpl.site_width;
    ref.y = yo + (c.flipped ? (c.row + 1) * tpl.height : c.row * tpl.height);
    ref.mirror_x = c.flipped;
    top.refs.push_back(ref);
  }

  // 2. Rails and VB tracks in the rows' gaps, VB strips per bias domain in the left margin.
  // Spans of the placed cells per row (reserved cells leave a hole: rails and VB are drawn through it).
  std::vector<std::vector<std::pair<Coord, Coord>>> spans(f.rows);
  std::vector<int> row_domain(f.rows, -1);
  for (const auto& c : f.cells) {
    const Coord x0 = xo + c.site * tpl.site_width, x1 = x0 + c.width_sites * tpl.site_width;
    if (!reserved.count(c.cell)) spans[c.row].push_back({x0, x1});
    const int d = inst_by_name.at(c.name)->vb_domain;
    if (d >= 0) {
      if (row_domain[c.row] >= 0 && row_domain[c.row] != d)
        throw std::runtime_error("macro: row " + std::to_string(c.row) + " holds two bias domains (VB" +
                                 std::to_string(row_domain[c.row]) + ", VB" + std::to_string(d) + ")");
      row_domain[c.row] = d;
    }
  }
  // The parts of [a, b] no placed cell of the row covers.
  auto gaps = [&](int r, Coord a, Coord b) {
    std::vector<std::pair<Coord, Coord>> g;
    auto sp = spans[r];
    std::sort(sp.begin(), sp.end());
    Coord x = a;
    for (const auto& [s0, s1] : sp) {
      if (s0 > x) g.push_back({x, std::min(s0, b)});
      x = std::max(x, s1);
      if (x >= b) break;
    }
    if (x < b) g.push_back({x, b});
    return g;
  };
  std::map<int, std::pair<Coord, Coord>> strip_y;  // domain -> VB track y range
  for (int r = 0; r < f.rows; ++r) {
    const Coord y0 = yo + r * tpl.height, y1 = y0 + tpl.height;
    for (const auto& [gx0, gx1] : gaps(r, 0, W)) {
      if (gx1 <= gx0) continue;
      add(tech::layer::Metal1, Box{gx0, y0 - tpl.rail_outside, gx1, y0 + tpl.rail_inside});
      add(tech::layer::Metal1, Box{gx0, y1 - tpl.rail_inside, gx1, y1 + tpl.rail_outside});
    }
    if (row_domain[r] < 0 || spans[r].empty()) continue;
    const Coord vb_local = tech::row_y(tpl.bias_track_row);
    const Coord vb_y = (r % 2 == 1) ? y1 - vb_local : y0 + vb_local;
    Coord last = 0;
    for (const auto& sp : spans[r]) last = std::max(last, sp.second);
    for (const auto& [gx0, gx1] : gaps(r, pr.bias_strip_x, last))
      if (gx1 > gx0) add(tech::layer::Metal2, Box{gx0, vb_y - tpl.bias_track_width / 2, gx1, vb_y + tpl.bias_track_width / 2});
    auto it = strip_y.find(row_domain[r]);
    if (it == strip_y.end()) strip_y[row_domain[r]] = {vb_y, vb_y};
    else it->second = {std::min(it->second.first, vb_y), std::max(it->second.second, vb_y)};
  }
  for (const auto& [d, ys] : strip_y)
    add(tech::layer::Metal2, Box{pr.bias_strip_x, ys.first - tpl.bias_track_width / 2, pr.bias_strip_x + pr.bias_strip_width,
                                 ys.second + tpl.bias_track_width / 2});

  // 3. Power: TopMetal1 straps (VDD and VSS alternating, each net at power_strap_pitch), a via stack Metal1 -> TopMetal1
  // at every crossing of a strap with a rail of its net (row edge k: VSS for even k, VDD for odd k; rows flipped in pairs).
  std::vector<NetShape> blockers;  // for the router: power pads on Metal4/Metal5 (drawn as router Metal2/Metal3)
  const Coord sw = tpl.power_strap_width, sp = tpl.power_strap_pitch;
  const Coord band = tpl.power_via_band / 2;  // pad half height on Metal2..Metal4
  const Coord v = t.via[1].size, vh = v / 2, vpitch = v + t.via[1].min_space;
  const Coord m5_half = pr.top_via1_size / 2 + pr.metal5_encloses_top_via1;
  const Coord strap_y0 = yo - pr.top_via1_size / 2 - pr.top_metal1_encloses_top_via1;
  const Coord strap_y1 = H - yo + pr.top_via1_size / 2 + pr.top_metal1_encloses_top_via1;
  if (strap_y0 < 0) throw std::runtime_error("macro: margin_y_tracks too small for the straps' TopVia1 enclosure");
  struct Strap { Box box; bool vdd; };
  struct Crossing { int strap; int edge; int cuts; int top_cuts; };
  std::vector<Crossing> crossings;
  std::vector<Strap> straps;
  for (Coord x = pr.strap_first_x; x + sw <= W - t.metal[1].wide_space; x += sp / 2)
    straps.push_back({Box{x, strap_y0, x + sw, strap_y1}, straps.size() % 2 == 0});
  int stack_count = 0;
  for (const auto& s : straps) {
    add(ml.top_metal1, s.box);
    top.labels.push_back({ml.top_metal1_pin, (s.box.x0 + s.box.x1) / 2, (s.box.y0 + s.box.y1) / 2, s.vdd ? "VDD" : "VSS"});
    for (int k = 0; k <= f.rows; ++k) {
      if ((k % 2 == 1) != s.vdd) continue;
      const Coord ye = yo + k * tpl.height, x0 = s.box.x0, x1 = s.box.x1;
      ++stack_count;
      const Box pad{x0, ye - band, x1, ye + band};
      add(tech::layer::Metal2, pad);
      add(tech::layer::Metal3, pad);
      add(ml.metal4, pad);
      const Box m5{x0, ye - m5_half, x1, ye + m5_half};
      add(ml.metal5, m5);
      blockers.push_back({"", {tech::layer::Metal2, pad}});
      blockers.push_back({"", {tech::layer::Metal3, m5}});
      // As many cuts as fit with the endcap at both ends (11 in 4.40: the template's recipe), centred on the grid.
      const int ncut = static_cast<int>((sw - 2 * t.via[1].endcap - v) / vpitch) + 1;
      const Coord first = x0 + (sw - (ncut - 1) * vpitch - v) / 2 / t.grid * t.grid + vh;
      for (Coord cx = first; cx + vh <= x1 - t.via[1].endcap; cx += vpitch)
        for (const auto& cut : {tech::layer::Via1, tech::layer::Via2, ml.via3, ml.via4}) add(cut, square(cx, ye, vh));
      const Coord th = pr.top_via1_size / 2;
      int tcuts = 0;
      for (Coord cx = x0 + pr.top_metal1_encloses_top_via1 + th; cx + th <= x1 - pr.top_metal1_encloses_top_via1;
           cx += pr.top_via1_size + pr.top_via1_space)
        ++tcuts;
      crossings.push_back({static_cast<int>(&s - &straps[0]), k, ncut, tcuts});
      for (Coord cx = x0 + pr.top_metal1_encloses_top_via1 + th; cx + th <= x1 - pr.top_metal1_encloses_top_via1;
           cx += pr.top_via1_size + pr.top_via1_space)
        add(ml.top_via1, square(cx, ye, th));
    }
  }

  // Current budgets of the placed cells (bench/budget: per net of the cell its largest average current, mA).
  const auto& lim = tech::current_limits();
  std::map<std::string, std::map<std::string, double>> budget;  // cell -> net -> mA
  if (!o.budgets_dir.empty()) {
    for (const auto& [cell, sym] : syms) {
      const std::string path = o.budgets_dir + "/" + cell + "/" + cell + ".budget";
      std::ifstream in(path);
      if (!in) throw InputError(path, 0, "cannot read the cell's current budget (bench/budget: make budget)");
      std::string line;
      int number = 0;
      while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream w(line);
        std::string net;
        double ma = 0;
        if (!(w >> net >> ma)) throw InputError(path, number, "expected '<net> <mA>'");
        if (net.find('.') == std::string::npos) budget[cell][net] = ma * o.em_scale;
      }
    }
  }
  const double cut_ma = std::min({lim.via2.ma_per_cut, lim.via3.ma_per_cut, lim.via4.ma_per_cut});

  // 4. Pin stacks: every signal pin of a placed cell.
  const Coord bar_half = tech::pin_bar_width(RoutingLayer::Metal2) / 2;
  const Coord stack_reach = bar_half - vh - t.via[1].endcap;  // how far the stack may sit from the bar's centre line
  const Coord pad_width = v + 2 * t.via[1].endcap;
  const Coord pad_len = (t.metal[1].min_area_nm2 + pad_width - 1) / pad_width;  // Mn.d
  const Coord pad_half_len = (pad_len + 2 * t.grid - 1) / (2 * t.grid) * t.grid;
  std::vector<PinStack> stacks;
  std::map<std::string, std::vector<int>> net_stacks;
  std::map<std::string, int> net_pins_total;
  const int ncols = static_cast<int>((W - 2 * t.column_offset) / t.track_pitch) + 1;
  const int nrows = static_cast<int>(H / t.track_pitch) + 1;
  for (const auto& c : f.cells) {
    const auto& inst = *inst_by_name.at(c.name);
    const auto& iface = cells.at(c.cell);
    for (const auto& port : iface.ports) {
      if (port == "VB" || port == "VDD" || port == "VSS") continue;
      std::string net;
      for (const auto& [p, n] : inst.pins)
        if (p == port) net = n;
      if (net.empty()) throw std::runtime_error("macro: " + c.name + " port " + port + " has no net");
      ++net_pins_total[net];
      if (reserved.count(c.cell)) continue;
      const auto& sym = syms.at(c.cell);
      const SymbolicPin* sp_ = sym.pin(port);
      if (!sp_) throw InputError(sym.file, 0, "macro: cell " + c.cell + " has no pin " + port + " (its CDL port)");
      if (sp_->layer != "Metal2" && sp_->layer != "Metal3")
        throw InputError(sym.file, sp_->line, "macro: pin " + port + " is not on Metal2 or Metal3");
      PinStack s;
      s.net = net, s.instance = c.name, s.pin = port;
      // A Metal2 bar runs up from (column, row), a Metal3 bar right from it (template: pin_bar_nodes nodes).
      s.on_metal3 = sp_->layer == "Metal3";
      s.source = sp_->direction == PinDirection::Output;
      if (!budget.empty()) s.pin_ma = budget[c.cell][port];
      // The cell drew the bar as wide as its route for the pin's budget (cmd_cell.cpp pin_bar_box).
      const int ht = s.pin_ma > 0 ? std::max(0, (tech::wide_route_for(s.pin_ma).tracks - 1) / 2) : 0;
      s.across_half = std::max(bar_half, ht > 0 ? ht * t.track_pitch + vh + t.via[1].endcap : 0);
      const int mid = (tpl.pin_bar_nodes - 1) / 2;
      s.bar_x = xo + c.site * tpl.site_width + tech::column_x(sp_->column + (s.on_metal3 ? mid : 0));
      const Coord yl = tech::row_y(sp_->row + (s.on_metal3 ? 0 : mid));
      s.bar_y = yo + (c.flipped ? (c.row + 1) * tpl.height - yl : c.row * tpl.height + yl);
      const int col = static_cast<int>((s.bar_x - t.column_offset + t.track_pitch / 2) / t.track_pitch);
      const Coord xg = tech::column_x(col);
      // On a Metal3 bar (along x, (pin_bar_nodes - 1) pitches between its end nodes) the Via3 sits on the column itself.
      s.via_x = s.on_metal3 ? xg : snap(s.bar_x + std::clamp<Coord>(xg - s.bar_x, -stack_reach, stack_reach));
      if (s.bar_y % t.track_pitch != 0) throw std::runtime_error("macro: pin " + c.name + "." + port + " off the macro grid rows");
      s.node = GridNode{RoutingLayer::Metal2, col, static_cast<int>(s.bar_y / t.track_pitch)};
      const Coord pe = vh + t.via[1].endcap;
      s.metal3_pad = Box{s.via_x - pe, s.bar_y - pad_half_len, s.via_x + pe, s.bar_y + pad_half_len};
      s.metal4_pad = Box{std::min(s.via_x, xg) - pe, s.bar_y - pad_half_len, std::max(s.via_x, xg) + pe, s.bar_y + pad_half_len};
      net_stacks[net].push_back(static_cast<int>(stacks.size()));
      stacks.push_back(s);
    }
  }
  // Drivers and loads per net: output pins drive; a macro input port (a port net without an output pin) sits on the
  // pin that draws the most (the clock input's termination), which then drives the net. What each stack carries and
  // what the route between the stacks carries (the loads away from the drivers).
  std::vector<std::string> ports = {"CK", "CKN"};
  for (int j = 0; j < m.lanes; ++j) ports.push_back("OUT" + std::to_string(j)), ports.push_back("OUTN" + std::to_string(j));
  auto plain = [](const std::string& n) {  // the CDL's net name (prbs::spice_net: no brackets)
    std::string r;
    for (char ch : n)
      if (ch != '[' && ch != ']') r += ch;
    return r;
  };
  std::map<std::string, int> port_stack;   // port net -> the stack holding the port
  std::map<std::string, double> route_ma;  // net -> what its route may carry
  for (auto& [net, ids] : net_stacks) {
    const bool is_port = std::find(ports.begin(), ports.end(), plain(net)) != ports.end();
    bool driven = false;
    for (int i : ids) driven = driven || stacks[i].source;
    int best = ids.front();
    for (int i : ids)
      if (stacks[i].pin_ma > stacks[best].pin_ma) best = i;
    if (is_port) {
      if (!driven) stacks[best].port = true;
      int at = best;
      if (driven)  // an output port: on the heaviest load (the lane's termination), else on the first stack
        for (int i : ids)
          if (!stacks[i].source && stacks[i].pin_ma >= stacks[at].pin_ma) at = i;
      port_stack[net] = at;
    }
    double loads = 0, away = 0;
    for (int i : ids)
      if (!stacks[i].source) loads += stacks[i].pin_ma;
    for (int i : ids) {
      if (stacks[i].source || stacks[i].port) {
        stacks[i].stack_ma = loads;
      } else {
        stacks[i].stack_ma = stacks[i].pin_ma;
      }
      if (!stacks[i].source) {  // a load the route must feed unless a driver sits on its node
        bool with_driver = false;
        for (int j : ids) with_driver = with_driver || (stacks[j].drives() && stacks[j].node == stacks[i].node);
        if (!with_driver) away += stacks[i].pin_ma;
      }
    }
    route_ma[net] = away;
  }
  // Via arrays where a stack carries more than one cut: two lines of cuts along the bar, as many across it as fit.
  for (auto& s : stacks) {
    if (s.stack_ma <= cut_ma + 1e-9) continue;
    const Coord pitch = v + t.via[1].min_space;
    const int across = static_cast<int>((2 * s.across_half - 2 * t.via[1].endcap - v) / pitch) + 1;
    const Coord first = -(across - 1) * pitch / 2;
    for (int k = 0; k < across; ++k)
      for (const Coord along : {-pitch / 2, pitch - pitch / 2}) {
        const Coord a = snap(first + k * pitch), l = along;
        s.cuts_x.push_back(s.on_metal3 ? s.bar_x + l : s.bar_x + a);
        s.cuts_y.push_back(s.on_metal3 ? s.bar_y + a : s.bar_y + l);
      }
    const Coord len_half = (tpl.pin_bar_nodes - 1) * t.track_pitch / 2 + vh + t.via[1].endcap;
    const Box bar = s.on_metal3 ? Box{s.bar_x - len_half, s.bar_y - s.across_half, s.bar_x + len_half, s.bar_y + s.across_half}
                                : Box{s.bar_x - s.across_half, s.bar_y - len_half, s.bar_x + s.across_half, s.bar_y + len_half};
    s.metal3_pad = bar;
    s.metal4_pad = bar;
  }
  for (const auto& s : stacks) {
    if (s.cuts_x.empty()) {
      if (!s.on_metal3) add(tech::layer::Via2, square(s.via_x, s.bar_y, vh));
      add(ml.via3, square(s.via_x, s.bar_y, vh));
    } else {
      for (std::size_t k = 0; k < s.cuts_x.size(); ++k) {
        if (!s.on_metal3) add(tech::layer::Via2, square(s.cuts_x[k], s.cuts_y[k], vh));
        add(ml.via3, square(s.cuts_x[k], s.cuts_y[k], vh));
      }
    }
    if (!s.on_metal3) add(tech::layer::Metal3, s.metal3_pad);
    add(ml.metal4, s.metal4_pad);
    blockers.push_back({s.net, {tech::layer::Metal2, s.metal4_pad}});
  }

  // 5. Route every net with two or more placed pins on the macro grid (router Metal2/Metal3 = Metal4/Metal5).
  RoutingProblem problem;
  problem.columns = ncols;
  problem.rows = nrows;
  problem.blockers = blockers;
  for (const auto& [net, ids] : net_stacks) {
    if (ids.size() < 2) {
      out.stats.unrouted.push_back(net);
      continue;
    }
    RouteNet rn;
    rn.name = net;
    rn.layer_allowed[0] = false;
    // A route that carries more than one track and one cut: a wide net of the router (squares, via checkerboards).
    if (route_ma[net] > std::min(cut_ma, tech::wire_current_ma(lim.metal4, t.metal[1].wire_width)) + 1e-9) {
      const auto wr = tech::wide_route_for(route_ma[net]);
      if (wr.tracks == 0) throw std::runtime_error("macro: net " + net + " carries more than the widest route");
      rn.half_tracks = (wr.tracks - 1) / 2;
    }
    for (int i : ids) rn.terminals.push_back({stacks[i].node});
    out.stats.terminals += static_cast<int>(ids.size());
    problem.nets.push_back(rn);
  }
  // Differential pairs: the later of the two nets (in routing order) runs beside the earlier one where it can.
  if (o.pair_discount < 1.0) {
    std::map<std::string, std::string> partner;
    for (const auto& i : m.instances) {
      for (const auto& [p, n] : i.pins)
        for (const auto& [q, c] : i.pins)
          if (q == p + "N" || (i.cell == "rg_term50_1" && p == "P" && q == "N")) partner[n] = c, partner[c] = n;
    }
    std::map<std::string, int> order;
    for (int k = 0; k < static_cast<int>(problem.nets.size()); ++k) order[problem.nets[k].name] = k;
    for (auto& rn : problem.nets) {
      auto pt = partner.find(rn.name);
      if (pt == partner.end() || !order.count(pt->second) || order[pt->second] > order[rn.name]) continue;
      rn.companion = pt->second;
      rn.companion_discount = o.pair_discount;
    }
  }
  for (const auto& [net, n] : net_pins_total)
    out.stats.unplaced_terminals += n - static_cast<int>(net_stacks.count(net) ? net_stacks.at(net).size() : 0);
  out.stats.nets = static_cast<int>(problem.nets.size());
  out.stats.grid_columns = ncols;
  out.stats.grid_rows = nrows;
  out.stats.pin_stacks = static_cast<int>(stacks.size());
  const auto t0 = std::chrono::steady_clock::now();
  const RoutingResult result = route(problem, 80);
  out.stats.router_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  out.stats.iterations = result.iterations;
  std::map<std::string, Coord> length;
  for (const auto& n : result.nets) {
    for (const auto& [a, b] : n.edges) {
      if (a.layer == b.layer) length[n.name] += t.track_pitch;
      else ++out.stats.vias;
    }
    out.stats.wirelength += length[n.name];
  }
  std::vector<NetShape> shapes = route_shapes(result, problem.blockers, {});
  // Two pieces of one net that face each other corner to corner closer than the spacing rule (a route ending one node
  // diagonally off its own pin pad): the kit's DRC knows no nets, so fill the corner with a box reaching one wire width
  // into both (it stays inside their bounding box, in the space the router kept for the net).
  {
    std::map<std::pair<std::string, LayerPurpose>, std::vector<Box>> by_net;
    for (const auto& sh : shapes) by_net[{sh.net, sh.shape.layer}].push_back(sh.shape.box);
    for (const auto& b : problem.blockers)
      if (!b.net.empty()) by_net[{b.net, b.shape.layer}].push_back(b.shape.box);
    std::vector<NetShape> corners;
    for (const auto& [key, boxes] : by_net) {
      Coord space = 0, w = 0;
      for (const auto& mr : t.metal)
        if (mr.drawing == key.second) space = mr.min_space, w = mr.wire_width;
      if (space == 0) continue;
      for (std::size_t i = 0; i < boxes.size(); ++i)
        for (std::size_t j = 0; j < boxes.size(); ++j) {
          const Box &a = boxes[i], &b = boxes[j];
          if (!(a.x1 < b.x0 && (a.y1 < b.y0 || b.y1 < a.y0))) continue;  // a left of b, apart in y too
          const Coord gx = b.x0 - a.x1, gy = a.y1 < b.y0 ? b.y0 - a.y1 : a.y0 - b.y1;
          if (gx * gx + gy * gy >= space * space) continue;
          const Box f = a.y1 < b.y0 ? Box{a.x1 - w, a.y1 - w, b.x0 + w, b.y0 + w} : Box{a.x1 - w, b.y1 - w, b.x0 + w, a.y0 + w};
          corners.push_back({key.first, {key.second, f}});
        }
    }
    shapes.insert(shapes.end(), corners.begin(), corners.end());
  }
  for (const auto& s : shapes)
    if (s.net != o.drop_net) add(drawn(s.shape.layer), s.shape.box);
  if (!o.drop_net.empty() && !length.count(o.drop_net))
    throw std::runtime_error("macro: --drop-net " + o.drop_net + ": no such routed net");

  // Differential pairs (a port P and its complement PN, or a termination's P/N) and clock nets, from the cells' ports.
  std::set<std::pair<std::string, std::string>> pairs;
  for (const auto& i : m.instances) {
    auto net_of = [&](const std::string& p) -> std::string {
      for (const auto& [q, n] : i.pins)
        if (q == p) return n;
      return "";
    };
    for (const auto& [p, n] : i.pins) {
      const std::string c = net_of(p + "N");
      if (!c.empty()) pairs.insert({n, c});
    }
    if (i.cell == "rg_term50_1") pairs.insert({net_of("P"), net_of("N")});
  }
  // Clock balance: along each clock net's route, the wire from the driving pin to every load pin.
  std::vector<std::string> clock_paths;
  for (const auto& rn : result.nets) {
    if (rn.name.rfind("ck", 0) != 0 && rn.name.rfind("CK", 0) != 0) continue;
    std::map<GridNode, std::vector<std::pair<GridNode, Coord>>> adj;
    for (const auto& [a, b] : rn.edges) {
      const Coord len = a.layer == b.layer ? t.track_pitch : 0;
      adj[a].push_back({b, len}), adj[b].push_back({a, len});
    }
    const PinStack* driver = nullptr;
    for (int i : net_stacks.at(rn.name))
      if (stacks[i].drives()) driver = &stacks[i];
    if (!driver) continue;
    std::map<GridNode, Coord> dist{{driver->node, 0}};
    std::vector<GridNode> todo{driver->node};
    while (!todo.empty()) {  // a tree: every node is reached once
      const GridNode x = todo.back();
      todo.pop_back();
      for (const auto& [y, len] : adj[x])
        if (!dist.count(y)) dist[y] = dist[x] + len, todo.push_back(y);
    }
    Coord lo = -1, hi = 0;
    for (int i : net_stacks.at(rn.name)) {
      const auto& st = stacks[i];
      if (&st == driver || !dist.count(st.node)) continue;
      clock_paths.push_back("clock_path " + rn.name + " " + driver->instance + "." + driver->pin + " -> " + st.instance + "." +
                            st.pin + " um " + um(dist[st.node]));
      lo = lo < 0 ? dist[st.node] : std::min(lo, dist[st.node]);
      hi = std::max(hi, dist[st.node]);
    }
    if (lo >= 0) clock_paths.push_back("clock_net_paths " + rn.name + " min_um " + um(lo) + " max_um " + um(hi) + " spread_um " + um(hi - lo));
  }
  // Wire of a pair's nets that runs one track beside the other net (same layer): both ends of the edge beside it.
  std::map<std::string, const RoutedNet*> routed_by_name;
  for (const auto& rn : result.nets) routed_by_name[rn.name] = &rn;
  auto beside_len = [&](const std::string& x, const std::string& y) {
    if (!routed_by_name.count(x) || !routed_by_name.count(y)) return Coord{0};
    std::set<GridNode> near;
    for (const auto& n : routed_by_name[y]->nodes)
      for (int d : {-1, 1}) {
        GridNode q = n;
        (tech::metal(n.layer).horizontal ? q.row : q.column) += d;
        near.insert(q);
      }
    Coord len = 0;
    for (const auto& [a, b] : routed_by_name[x]->edges)
      if (a.layer == b.layer && near.count(a) && near.count(b)) len += t.track_pitch;
    return len;
  };
  for (const auto& [a, b] : pairs) {
    out.stats.pairs.emplace_back(a, b, length.count(a) ? length[a] : 0, length.count(b) ? length[b] : 0);
    out.stats.pair_beside.push_back(beside_len(b, a));
    if (a.rfind("ck", 0) == 0 || a == "CK") {
      out.stats.clock_nets.emplace_back(a, length[a]);
      out.stats.clock_nets.emplace_back(b, length[b]);
    }
  }

  // 6. Labels of the macro's ports: on the Metal4 pad of the port net's first pin stack.
  std::map<std::string, Box> port_pad;
  for (const auto& p : ports) {
    auto it = std::find_if(port_stack.begin(), port_stack.end(), [&](const auto& e) { return plain(e.first) == p; });
    if (it == port_stack.end()) continue;  // its cells are reserved
    const auto& s = stacks[it->second];
    port_pad[p] = s.metal4_pad;
    top.labels.push_back({ml.metal4_pin, (s.metal4_pad.x0 + s.metal4_pad.x1) / 2, s.bar_y, p});
  }
  out.gds.name = f.name;
  out.gds.structures.push_back(top);

  // 7. LEF: ports on Metal4 (signals) and TopMetal1 (power straps); Metal1..Metal3 obstructed over the whole
  // outline (the cells), Metal4/Metal5 and the cuts by every shape drawn on them.
  {
    std::ostringstream l;
    auto rect = [&](const Box& b) {
      l << "      RECT " << um(b.x0) << " " << um(b.y0) << " " << um(b.x1) << " " << um(b.y1) << " ;\n";
    };
    l << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nMACRO " << f.name << "\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  SIZE "
      << um(W) << " BY " << um(H) << " ;\n  SYMMETRY X Y ;\n";
    for (const auto& [p, b] : port_pad) {
      l << "  PIN " << p << "\n    DIRECTION " << (p.rfind("CK", 0) == 0 ? "INPUT" : "OUTPUT") << " ;\n    USE "
        << (p.rfind("CK", 0) == 0 ? "CLOCK" : "SIGNAL") << " ;\n    PORT\n      LAYER Metal4 ;\n";
      rect(b);
      l << "    END\n  END " << p << "\n";
    }
    for (const bool vdd : {true, false}) {
      l << "  PIN " << (vdd ? "VDD" : "VSS") << "\n    DIRECTION INOUT ;\n    USE " << (vdd ? "POWER" : "GROUND") << " ;\n    PORT\n      LAYER TopMetal1 ;\n";
      for (const auto& s : straps)
        if (s.vdd == vdd) rect(s.box);
      l << "    END\n  END " << (vdd ? "VDD" : "VSS") << "\n";
    }
    l << "  OBS\n";
    for (const char* layer : {"Metal1", "Metal2", "Metal3"}) {
      l << "    LAYER " << layer << " ;\n";
      rect(Box{0, 0, W, H});
    }
    std::set<Box> pins;
    for (const auto& [p, b] : port_pad) pins.insert(b);
    for (const auto& [name, lp] : {std::pair<const char*, LayerPurpose>{"Via3", ml.via3}, {"Metal4", ml.metal4}, {"Via4", ml.via4},
                                   {"Metal5", ml.metal5}, {"TopVia1", ml.top_via1}}) {
      l << "    LAYER " << name << " ;\n";
      for (const auto& s : top.shapes)
        if (s.layer == lp && !(lp == ml.metal4 && pins.count(s.box))) rect(s.box);
    }
    l << "  END\nEND " << f.name << "\n\nEND LIBRARY\n";
    out.lef = l.str();
  }

  // 7b. Current check of the macro's own wiring (the cells are checked by `make em CELL=x`). Per routed net: every
  // input pin draws its cell's budget for that net (bench/budget: the largest average current of the net's devices in
  // the cell), output pins and the macro's port drive it. Cut one edge of the route: the current through it is at most
  // what the side without a driver draws. One track of Metal4/Metal5 and one cut (Via2, Via3, Via4) carry the
  // technology table's limits. Power: every strap crossing collects the VDD (VSS) budgets of the cells of the two rows
  // within half a strap pitch of the strap (by overlap); its cuts, each row's rail side and the strap must carry it.
  std::vector<std::string> em_lines;
  if (!o.budgets_dir.empty()) {
    out.stats.em_run = true;
    const double wire_ma = tech::wire_current_ma(lim.metal4, t.metal[1].wire_width);
    const double via4_ma = lim.via4.ma_per_cut, stack_ma = std::min(lim.via2.ma_per_cut, lim.via3.ma_per_cut);
    for (const auto& rn : result.nets) {
      std::map<GridNode, double> load;
      std::set<GridNode> src;
      double total = 0;
      for (int i : net_stacks.at(rn.name)) {
        const auto& st = stacks[i];
        if (st.drives()) src.insert(st.node);
        if (!st.source) load[st.node] += st.pin_ma, total += st.pin_ma;
      }
      // A wide net's capacity: its wire (k tracks merged) and via checkerboard where both ends are drawn wide.
      const int k = 2 * rn.half_tracks + 1;
      const double wide_wire_ma = tech::wire_current_ma(lim.metal4, tech::wide_wire_width(k, RoutingLayer::Metal2));
      const double wide_via_ma = tech::wide_via_cuts(k) * lim.via4.ma_per_cut;
      std::map<GridNode, std::vector<GridNode>> adj;
      for (const auto& [a, b] : rn.edges) adj[a].push_back(b), adj[b].push_back(a);
      double worst_ratio = 0, worst_ma = 0, worst_cap = 0;
      std::string worst_what = "-";
      for (const auto& [a, b] : rn.edges) {
        std::set<GridNode> side{a};
        std::vector<GridNode> todo{a};
        while (!todo.empty()) {
          const GridNode x = todo.back();
          todo.pop_back();
          for (const auto& y : adj[x]) {
            if ((x == a && y == b) || (x == b && y == a) || side.count(y)) continue;
            side.insert(y), todo.push_back(y);
          }
        }
        double la = 0;
        bool sa = false, sb = false;
        for (const auto& [n, ma] : load)
          if (side.count(n)) la += ma;
        for (const auto& n : src) (side.count(n) ? sa : sb) = true;
        const double lb = total - la;
        double ma = total;
        if (side.count(b)) ma = total;  // not a cut edge (a loop): bounded by everything the net draws
        else if (sa && sb) ma = std::min(la, lb);
        else if (sa) ma = lb;
        else if (sb) ma = la;
        else ma = std::min(la, lb);
        const bool wide = rn.half_tracks > 0 && rn.wide.count(a) && rn.wide.count(b);
        const double cap = a.layer == b.layer ? (wide ? wide_wire_ma : wire_ma) : (wide ? wide_via_ma : via4_ma);
        if (ma / cap > worst_ratio) {
          worst_ratio = ma / cap, worst_ma = ma, worst_cap = cap;
          worst_what = (a.layer == b.layer ? (a.layer == RoutingLayer::Metal2 ? "Metal4 wire" : "Metal5 wire") : std::string("Via4 cut"));
          if (wide) worst_what += " (" + std::to_string(k) + " tracks)";
        }
      }
      for (int i : net_stacks.at(rn.name)) {  // the pin stacks: a load's own current, a driver's: all the loads
        const auto& st = stacks[i];
        const double cap = st.cuts() * stack_ma;
        if (st.stack_ma / cap > worst_ratio)
          worst_ratio = st.stack_ma / cap, worst_ma = st.stack_ma, worst_cap = cap,
          worst_what = "pin stack " + st.instance + "." + st.pin + " (" + std::to_string(st.cuts()) + " cuts)";
      }
      const bool ok = worst_ratio <= 1.0 + 1e-9;
      if (!ok) ++out.stats.em_failures;
      std::ostringstream e;
      e.precision(4);
      e << "em_net " << rn.name << " draws_ma " << total << " worst " << worst_what << " carries_ma " << worst_ma << " of "
        << worst_cap << (ok ? " PASS" : " FAIL");
      em_lines.push_back(e.str());
    }
    for (const auto& net : out.stats.unrouted)  // nets left with one placed pin: its stack alone
      for (int i : net_stacks.at(net)) {
        const auto& st = stacks[i];
        const double cap = st.cuts() * stack_ma;
        const bool ok = st.stack_ma <= cap + 1e-9;
        if (!ok) ++out.stats.em_failures;
        std::ostringstream e;
        e.precision(4);
        e << "em_net " << net << " (one placed pin) worst pin stack " << st.instance << "." << st.pin << " (" << st.cuts()
          << " cuts) carries_ma " << st.stack_ma << " of " << cap << (ok ? " PASS" : " FAIL");
        em_lines.push_back(e.str());
      }
    // Power.
    std::map<int, double> strap_total;
    double worst_cross = 0, worst_rail = 0;
    for (const auto& cr : crossings) {
      const Strap& st = straps[cr.strap];
      const Coord cx = (st.box.x0 + st.box.x1) / 2, a = cx - sp / 2, b = cx + sp / 2;
      double ma = 0;
      for (int r : {cr.edge - 1, cr.edge}) {
        if (r < 0 || r >= f.rows) continue;
        double row_ma = 0;
        for (const auto& c : f.cells) {
          if (c.row != r || reserved.count(c.cell)) continue;
          const Coord x0 = xo + c.site * tpl.site_width, x1 = x0 + c.width_sites * tpl.site_width;
          const Coord ov = std::min(x1, b) - std::max(x0, a);
          if (ov > 0) row_ma += budget[c.cell][st.vdd ? "VDD" : "VSS"] * static_cast<double>(ov) / static_cast<double>(x1 - x0);
        }
        worst_rail = std::max(worst_rail, row_ma / 2);
        ma += row_ma;
      }
      strap_total[cr.strap] += ma;
      const double cap = std::min(cr.cuts * std::min({lim.via1.ma_per_cut, lim.via2.ma_per_cut, lim.via3.ma_per_cut, lim.via4.ma_per_cut}),
                                  cr.top_cuts * lim.top_via1.ma_per_cut);
      worst_cross = std::max(worst_cross, ma / cap);
    }
    double worst_strap = 0;
    for (const auto& [k, ma] : strap_total) worst_strap = std::max(worst_strap, ma);
    const double rail_cap = tech::wire_current_ma(lim.metal1, tpl.rail_inside + tpl.rail_outside);
    const double strap_cap = tech::wire_current_ma(lim.top_metal1, sw);
    std::ostringstream e;
    e.precision(4);
    const bool pok = worst_cross <= 1.0 + 1e-9 && worst_rail <= rail_cap + 1e-9 && worst_strap <= strap_cap + 1e-9;
    e << "em_power crossing_worst_fraction_of_cuts " << worst_cross << " rail_side_worst_ma " << worst_rail << " of " << rail_cap
      << " strap_worst_ma " << worst_strap << " of " << strap_cap << (pok ? " PASS" : " FAIL");
    if (!pok) ++out.stats.em_failures;
    em_lines.push_back(e.str());
    out.stats.em_pass = out.stats.em_failures == 0;
  }

  // 8. Report.
  {
    std::ostringstream r;
    r << "macro " << f.name << "\noutline_um " << um(W) << " x " << um(H) << "\narea_um2 " << um(W * H / 1000) << "\n"
      << "grid " << ncols << " columns x " << nrows << " rows (pitch " << um(t.track_pitch) << ", Metal4 vertical, Metal5 horizontal)\n"
      << "nets_routed " << out.stats.nets << "\nterminals " << out.stats.terminals << "\npin_stacks " << out.stats.pin_stacks
      << "\nunplaced_terminals " << out.stats.unplaced_terminals << " (pins of reserved cells: not routed)\n"
      << "router_seconds " << out.stats.router_seconds << "\nrouter_iterations " << out.stats.iterations << "\n"
      << "wirelength_um " << um(out.stats.wirelength) << "\nvias_via4 " << out.stats.vias << "\n"
      << "power_straps " << straps.size() << " (TopMetal1 " << um(sw) << " wide, VDD/VSS alternating, " << um(sp) << " per net)\n"
      << "power_stacks " << stack_count << "\n";
    for (const auto& n : out.stats.unrouted) r << "single_pin_net " << n << "\n";
    Coord worst = 0, total = 0, beside = 0;
    for (std::size_t k = 0; k < out.stats.pairs.size(); ++k) {
      const auto& [a, b, la, lb] = out.stats.pairs[k];
      r << "pair " << a << " " << b << " length_um " << um(la) << " " << um(lb) << " mismatch_um " << um(std::llabs(la - lb))
        << " beside_um " << um(out.stats.pair_beside[k]) << "\n";
      worst = std::max<Coord>(worst, std::llabs(la - lb));
      total += std::max(la, lb), beside += out.stats.pair_beside[k];
    }
    r << "pair_worst_mismatch_um " << um(worst) << "\npair_wire_beside_um " << um(beside) << " of " << um(total)
      << " (the longer net of each pair; pair routing discount " << o.pair_discount << ")\n";
    for (const auto& [n, len] : out.stats.clock_nets) r << "clock_net " << n << " length_um " << um(len) << "\n";
    for (const auto& l : clock_paths) r << l << "\n";
    for (const auto& st : stacks)
      r << "pin_stack " << st.instance << "." << st.pin << " " << st.net << " via_um " << um(st.via_x) << " " << um(st.bar_y) << "\n";
    for (const auto& l : em_lines) r << l << "\n";
    if (out.stats.em_run)
      r << "em_verdict " << (out.stats.em_pass ? "PASS" : "FAIL") << " (" << out.stats.em_failures << " failing, budgets x "
        << o.em_scale << ")\n";
    if (!o.drop_net.empty()) r << "DAMAGED: the route of net " << o.drop_net << " is left out\n";
    out.report = r.str();
  }
  return out;
}

}  // namespace rulegrid::macro
