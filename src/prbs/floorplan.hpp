#pragma once
// Floorplan and placement of the PRBS macro in rows of template v2 cells (issue 13, item 2, first part).
// Method (deterministic, from the netlist):
//   1. Clusters (made with the netlist, src/prbs/macro.hpp): every leaf rg_bufclk_1 with the clock loads it drives
//      (DFFs, MUXes); every other cell joins the cell it belongs to: a core/start-up XOR the DFF it feeds, an AND the
//      DFF on its B input, an output buffer its MUX, a termination its output buffer. The clock root (and any upper
//      tree level) and the clock-input termination form the spine; an rg_bias_1 joins the middle cluster of its bias
//      domain (a domain is a run of whole clusters, so no row's VB track mixes two domains).
//   2. rows_per_cluster rows per cluster (default 2: the DFFs are ~100 um wide, so one row per cluster of 4 loads gives
//      long rows and long leaf-to-load wires); rows flipped in pairs (even rows R0, odd rows MX) as the template's
//      power recipe has it (docs/template.md): neighbouring rows share a rail.
//   3. The leaf buffer sits in the cluster's first row; its loads (each followed by the cells that joined it) are dealt
//      to the cluster's rows in turn, and in a row alternately right and left of the leaf buffer's column; the rows
//      are shifted so that the leaf buffers stack in one column. The spine sits right of the middle cluster's leaf.
// Widths come from the cells' symbolic sources (`width <sites>` in cells/<cell>/<cell>.sym).
#include <map>
#include <string>
#include <vector>

#include "prbs/macro.hpp"
#include "tech/geometry.hpp"
#include "writers/gds_writer.hpp"

namespace rulegrid::prbs {

// The `width <sites>` line of a .sym file; InputError(file, line, ...) when it is missing or not a number.
int read_sym_width(const std::string& path);

struct PlacedInstance {
  std::string name, cell;
  int row = 0;
  int site = 0;        // left edge, in sites from the macro's left edge
  int width_sites = 0;
  bool flipped = false;  // MX (odd rows)
};

struct Floorplan {
  std::string name;
  int rows = 0, width_sites = 0;
  Coord width = 0, height = 0;  // nm
  std::vector<PlacedInstance> cells;
  std::vector<int> row_sites;   // used sites per row
  // Clock tree geometry from cell centres (nm, Manhattan): root -> each leaf buffer, leaf buffer -> each load.
  Coord root_leaf_min = 0, root_leaf_max = 0, leaf_load_min = 0, leaf_load_max = 0;
  Coord hpwl = 0;  // half-perimeter wire length of every signal net, from cell centres
  std::vector<std::string> reserved;  // cells placed as empty slots (no layout yet), named in the report
};

Floorplan place_prbs_macro(const PrbsMacro& m, const std::map<std::string, int>& width_sites, int rows_per_cluster = 2);

std::string emit_floorplan_report(const Floorplan& f);
// DEF 5.8 of the placed macro: DIEAREA, ROWs of rgCmlSite, COMPONENTS (PLACED), NETS (signal nets and VB domains).
std::string emit_floorplan_def(const Floorplan& f, const PrbsMacro& m);
// GDS: one top structure with the prBoundary outline and an SREF per cell (the cells' own structures are merged
// from their GDS by the flow).
Library floorplan_gds(const Floorplan& f);

}  // namespace rulegrid::prbs
