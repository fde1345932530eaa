// rulegrid pcells / rulegrid cell: symbolic cell -> placement -> routing -> GDS, LEF and sidecars.
#include <cerrno>
#include <chrono>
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
    const Box keep_out = node_reach(GridNode{layer, pin.column, pin.row}).inflated(m.wide_space);
    for (Coord b = std::max<Coord>(0, keep_out.x0 / bucket); b <= std::max<Coord>(0, keep_out.x1 / bucket); ++b) {
      auto found = by_bucket.find({static_cast<int>(layer), b});
      if (found == by_bucket.end()) continue;
      for (const NetShape* s : found->second)
        if (s->net != pin.name && s->shape.box.overlaps(keep_out))
          throw InputError(cell.file, pin.line, "pin '" + pin.name + "' on " + pin.layer + " at column " + std::to_string(pin.column) + ", row " +
                                                    std::to_string(pin.row) + " is within " + microns(m.wide_space) + " um of " +
                                                    (s->net.empty() ? std::string("a device's own ") + pin.layer : "the " + pin.layer + " of net " + s->net) +
                                                    ": its wire would short or break the spacing rule; move it to a free node");
    }
  }
}

struct CellOutputs {
  Library library;
  std::string placement_text, access_text, lef;
};

CellOutputs generate(const SymbolicCell& cell, const std::map<std::string, Footprint>& footprints) {
  const auto& templ = tech::cml_template();
  Placement placement = place_cell(cell, footprints);

  // Nets to route: every signal and internal net with a routed terminal, the bias net with its track.
  RoutingProblem problem;
  problem.columns = cell.width_sites;
  problem.rows = templ.height_tracks + 1;
  problem.blockers = placement.shapes;
  std::map<std::string, RouteNet> nets;
  for (const auto& a : placement.accesses) {
    nets[a.net].name = a.net;
    nets[a.net].terminals.push_back(a.nodes);
  }
  for (const auto& [net, nodes] : placement.fixed_terminals) {
    nets[net].name = net;
    nets[net].terminals.push_back(nodes);
  }
  for (const auto& pin : cell.pins) {
    if (pin.layer.empty()) continue;
    nets[pin.name].name = pin.name;
    nets[pin.name].terminals.push_back({GridNode{tech::routing_layer_by_name(pin.layer), pin.column, pin.row}});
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
    throw InputError(cell.file, line, std::string(error.what()) + (where.empty() ? "" : " (declared: " + where + ")"));
  }

  // Cuts drawn at the access nodes a route uses (HBT emitter Via2 on the Metal2 plate).
  std::vector<std::pair<std::string, GridNode>> extra_pads;
  std::map<std::string, const RoutedNet*> routed;
  for (const auto& r : routing.nets) routed[r.name] = &r;
  std::ostringstream access;
  for (auto& a : placement.accesses) {
    if (!a.cut_at_used_node) continue;
    const RoutedNet* r = routed.at(a.net);
    bool used = false;
    for (const auto& n : a.nodes)
      if (r->nodes.count(n)) {
        const auto& cut = tech::sg13g2().via[1];
        const Coord x = tech::column_x(n.column), y = tech::row_y(n.row), h = cut.size / 2;
        placement.shapes.push_back(NetShape{a.net, Shape{*a.cut_at_used_node, Box{x - h, y - h, x + h, y + h}}});
        extra_pads.push_back({a.net, n});
        if (!used) a.mark_x = x, a.mark_y = y;
        used = true;
      }
    if (!used) {
      const SymbolicDevice* d = cell.device(a.device);
      throw InputError(cell.file, d ? d->line : cell.line, a.device + "." + a.terminal + ": the route of " + a.net + " uses no access node");
    }
  }
  const std::vector<NetShape> wires = route_shapes(routing, placement.shapes, extra_pads);

  // The cell's own geometry (PCells come from the placer script).
  Structure top;
  top.name = cell.name;
  for (const auto& s : placement.shapes)
    if (!s.net.empty()) top.shapes.push_back(s.shape);
  for (const auto& s : wires) top.shapes.push_back(s.shape);
  top.shapes.push_back(Shape{tech::layer::prBoundary, Box{0, 0, placement.width, placement.height}});
  top.labels = placement.labels;
  LefMacro macro{cell.name, templ.site_name, placement.width, placement.height, {}, {}};
  for (const auto& pin : cell.pins) {
    LefPin lef_pin{pin.name, "INPUT", "SIGNAL", {}};
    if (pin.kind == PinKind::Output) lef_pin.direction = "OUTPUT";
    if (pin.kind == PinKind::Power || pin.kind == PinKind::Ground) {
      lef_pin.direction = "INOUT";
      lef_pin.use = pin.kind == PinKind::Power ? "POWER" : "GROUND";
      const Coord y = pin.kind == PinKind::Power ? placement.height : 0, h = templ.rail_width / 2;
      lef_pin.ports.push_back({"Metal1", Box{0, y - h, placement.width, y + h}});
    } else if (pin.kind == PinKind::Bias) {
      lef_pin.use = "ANALOG";
      const Coord y = tech::row_y(templ.bias_track_row), h = templ.bias_track_width / 2;
      lef_pin.ports.push_back({"Metal2", Box{0, y - h, placement.width, y + h}});
    } else {
      const auto layer = tech::routing_layer_by_name(pin.layer);
      const GridNode node{layer, pin.column, pin.row};
      const Coord x = tech::column_x(pin.column), y = tech::row_y(pin.row);
      top.labels.push_back(Label{tech::metal(layer).pin, x, y, pin.name});
      lef_pin.ports.push_back({pin.layer, node_reach(node)});
    }
    macro.pins.push_back(lef_pin);
  }
  // Obstructions: every routing-metal shape of the cell (devices, access stubs, wires) but the rails and track.
  auto obstruct = [&](const NetShape& s) {
    const SymbolicPin* pin = cell.pin(s.net);
    if (pin && pin->layer.empty()) return;
    for (const auto& m : tech::sg13g2().metal)
      if (s.shape.layer == m.drawing) macro.obstructions.push_back({m.name, s.shape.box});
  };
  for (const auto& s : placement.shapes) obstruct(s);
  for (const auto& s : wires) obstruct(s);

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
    if (pin.kind == PinKind::Power) access << "rail " << pin.name << " Metal1 " << microns(placement.height) << " " << microns(templ.rail_width) << "\n";
    if (pin.kind == PinKind::Ground) access << "rail " << pin.name << " Metal1 0.000 " << microns(templ.rail_width) << "\n";
    if (pin.kind == PinKind::Bias)
      access << "track " << pin.name << " Metal2 " << microns(tech::row_y(templ.bias_track_row)) << " " << microns(templ.bias_track_width) << "\n";
  }
  for (const auto& a : placement.accesses)
    access << "access " << a.device << "." << a.terminal << " " << a.net << " " << a.mark_layer << " " << microns(a.mark_x) << " " << microns(a.mark_y) << "\n";
  out.access_text = access.str();
  out.lef = lef_text(macro);
  return out;
}

int run_cell(const std::vector<std::string>& args) {
  std::string sym, footprint_file, out_dir;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--footprints" && i + 1 < args.size()) footprint_file = args[++i];
    else if (args[i] == "--out" && i + 1 < args.size()) out_dir = args[++i];
    else if (sym.empty()) sym = args[i];
    else {
      std::cerr << "rulegrid cell: unexpected argument '" << args[i] << "'\n";
      return 2;
    }
  }
  if (sym.empty() || footprint_file.empty() || out_dir.empty()) {
    std::cerr << "usage: rulegrid cell <cell.sym> --footprints <file> --out <dir>\n";
    return 2;
  }
  const auto start = std::chrono::steady_clock::now();
  struct stat st;
  if (::stat(out_dir.c_str(), &st) != 0) throw std::runtime_error("--out " + out_dir + ": " + std::strerror(errno));
  if (!S_ISDIR(st.st_mode)) throw std::runtime_error("--out " + out_dir + ": not a folder");
  const SymbolicCell cell = read_symbolic_cell(sym);
  const auto footprints = read_footprints(footprint_file);
  CellOutputs out;
  std::string gds;
  try {
    out = generate(cell, footprints);
    gds = gds_stream(out.library);
  } catch (const InputError&) {
    throw;
  } catch (const std::exception& error) {
    // Geometry and writer errors: the cell's source is where to look.
    throw InputError(cell.file, cell.line, "cell " + cell.name + ": " + error.what());
  }
  // The four outputs are one set: all written to temporaries, then renamed together (or none is).
  const std::string base = out_dir + "/" + cell.name;
  write_files_together({{base + ".routed.gds", gds},
                        {base + ".placement", out.placement_text},
                        {base + ".access", out.access_text},
                        {base + ".lef", out.lef}});
  const double ms = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
  std::cerr << "rulegrid cell: " << cell.name << " placed, routed and written in " << static_cast<int>(ms) << " ms\n";
  return 0;
}

RegisterCommand pcells_command("pcells", "list the PCell parameter sets a symbolic cell needs (for scripts/probe_pcells.py)", run_pcells);
RegisterCommand cell_command("cell", "place, route and write one cell: <cell.sym> --footprints F --out DIR", run_cell);

}  // namespace
}  // namespace rulegrid::cli
