#pragma once
// The PRBS macro placed AND routed by rulegrid (issue 13, item 2): the floorplan of src/prbs/floorplan.hpp, cell pins
// lifted to Metal4, signal nets routed by the cells' own grid router (src/routing/grid_router.hpp) on a macro-wide grid,
// power on TopMetal1 straps per the template's power recipe (docs/template.md), the VB bias tracks of each domain's rows
// joined in the macro's left margin, our own GDS writer (cells as SREFs) and a macro LEF.
//
// Layers. The grid router knows three layers (Metal1 horizontal, Metal2 vertical, Metal3 horizontal); the macro uses
// its upper two and draws them one pair higher: the router's Metal2 is drawn as Metal4 (vertical), its Metal3 as Metal5
// (horizontal), its Via2 as Via4. Metal4/Metal5 and Via4 obey the same Mn / Vn rules of the kit's deck as Metal2/Metal3
// and Via2 (sg13g2_tech_default.json: Mn_*, Vn_*), so the router's DRC-by-construction carries over. The router's
// Metal1 is not allowed to any net. The cells use nothing above Metal3, so Metal4/Metal5 run over the cells.
//
// Pin access. A cell's signal pin is a Metal2 bar with no Metal3 over it within the wide-metal space (template); the
// macro puts a Via2 + Via3 stack on the bar (moved towards the nearest macro column, staying on the bar), a Metal3 pad
// and a Metal4 pad reaching the macro grid node: that node is the net's terminal for the router.
#include <map>
#include <string>
#include <vector>

#include "prbs/floorplan.hpp"
#include "prbs/macro.hpp"
#include "routing/grid_router.hpp"
#include "symbolic/symbolic_cell.hpp"

namespace rulegrid::macro {

struct MacroRouteStats {
  double router_seconds = 0;   // wall time of route() alone
  int iterations = 0;
  int nets = 0, terminals = 0, unplaced_terminals = 0;  // terminals of reserved (layout-less) cells are not routed
  Coord wirelength = 0;        // routed Metal4 + Metal5 wire, node to node (nm)
  int vias = 0;                // Via4 of the routes
  int pin_stacks = 0;          // Via2 + Via3 stacks on cell pins
  int grid_columns = 0, grid_rows = 0;
  // Per differential pair (true net, complement net): routed length of each (nm).
  std::vector<std::tuple<std::string, std::string, Coord, Coord>> pairs;
  std::vector<Coord> pair_beside;  // per pair: wire of the second net one track beside the first
  // Clock: routed length of every clock net (nm).
  std::vector<std::pair<std::string, Coord>> clock_nets;
  std::vector<std::string> unrouted;
  bool em_run = false, em_pass = true;
  int em_failures = 0;  // nets left with a single terminal (a reserved cell's pin missing)
};

struct MacroLayout {
  std::string name;
  Coord width = 0, height = 0;          // outline (nm)
  Coord x_offset = 0, y_offset = 0;     // where the floorplan's origin lies in the macro
  Library gds;                          // one top structure: SREFs to the cells, routing, power, labels
  std::string lef;
  std::string report;
  MacroRouteStats stats;
};

struct MacroLayoutOptions {
  std::string cells_dir = "cells";
  std::vector<std::string> reserved;  // cells without a layout (their pins are not routed)
  // Damage for the checks' self-tests: drop the route of this net (LVS must fail).
  std::string drop_net;
  // Current check of the macro's own wiring (empty: not run): build/cells/<cell>/<cell>.budget of every placed cell
  // (bench/budget/budget.py: per net of the cell its largest average current). em_scale multiplies every budget
  // (the check's damaged copy: 10 must fail).
  std::string budgets_dir;
  double em_scale = 1.0;
  // Differential pairs: the cost factor of a wire one track beside the pair's other net (grid router's companion;
  // 1: each net on its own).
  double pair_discount = 1.0;
};

// Places the macro's cells as the floorplan says, lifts their pins, routes every signal net, draws power and bias.
// Throws RoutingError when the router fails, InputError on a bad .sym, std::runtime_error otherwise.
MacroLayout build_macro_layout(const prbs::Floorplan& f, const prbs::PrbsMacro& m,
                               const std::map<std::string, prbs::CellInterface>& cells, const MacroLayoutOptions& o);

}  // namespace rulegrid::macro
