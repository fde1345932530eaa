#pragma once
// The PRBS macro (issue 13, item 1): the parallel generator of parallel.hpp built out of rulegrid cells, with
//   - a start-up circuit: an all-zero detector (chains of rg_and2_1 on the DFFs' complement rails, at most
//     tech::macro_rules().startup_and_chain_max in series between two registers) ending in a flag flip-flop, whose
//     output is XORed into one DFF's input: from the all-zero state a 1 is injected,
//   - one stage of rg_mux2_1 (the paper's 8-to-4 stage: one latch and one selector per 2:1): lane j = mux(A = Y[j+L],
//     B = Y[j]), L = q/2 lanes, clocked by the generator's own clock (half-rate: lane rate = 2 x clock),
//   - a balanced clock tree of rg_bufclk_1 (fanout tech::macro_rules().clock_buffer_fanout, every load at the same depth),
//   - lane outputs through rg_bufo50_1, each loaded by an rg_term50_1 (the 50-ohm load where it leaves the macro),
//     and an rg_term50_1 on the clock input,
//   - rg_bias_1 cells: one per tech::macro_rules().bias_max_tail_fingers VB-gated fingers (counted in the CDLs); a bias
//     domain is a run of whole clusters (a row's VB track is one net, so a cluster's rows never mix domains); the spine
//     belongs to the middle cluster's domain.
#include <map>
#include <string>
#include <vector>

#include "prbs/parallel.hpp"

namespace rulegrid::prbs {

// What the macro needs to know of a cell: its CDL port order and its VB-gated tail fingers.
struct CellInterface {
  std::string name;
  std::string file;                 // the CDL it was read from
  std::vector<std::string> ports;   // .SUBCKT port order
  int tail_fingers = 0;             // sum of ng x m over nMOS whose gate is VB
};

// Reads cells/<cell>/<cell>.cdl style files: the .SUBCKT line (with + continuations) of `cell`, and the M lines
// whose gate is VB. Throws InputError(file, line, ...) on a missing file, a missing .SUBCKT or a bad device line.
CellInterface read_cell_cdl(const std::string& path, const std::string& cell);

// The cells the macro uses, in the order they are read.
const std::vector<std::string>& macro_cells();

struct MacroInstance {
  std::string cell, name;
  std::vector<std::pair<std::string, std::string>> pins;  // logic pins (Verilog model pins) -> net
  int init = -1;         // rg_dff_1 INIT (-1: none)
  std::string role;      // core, startup, mux, clock, out, term, bias
  int vb_domain = -1;    // bias domain (VB<d>) for cells with a VB port
  std::string comment;
  // Placement groups (used by the floorplan): every cell belongs to the cluster of one leaf clock buffer (its loads and
  // the cells that follow them) or to the spine (cluster -1: the clock root and upper levels, the clock-input
  // termination). `owner` is the index of the clocked (or spine, or bias) cell this one follows (itself if none).
  int cluster = -1;
  int owner = -1;
};

struct PrbsMacro {
  ParallelPrbs core;
  int lanes = 0;
  std::vector<MacroInstance> instances;
  int inject_dff = -1;            // the core DFF whose input the start-up XOR feeds
  bool inject_on_wire = false;    // that DFF was fed by a wire (else by a core XOR: two XOR levels)
  int clock_depth = 0;            // rg_bufclk_1 levels from the clock input to every load
  std::vector<int> clock_level_sizes;  // buffers per level, root first
  int clock_loads = 0;
  int clusters = 0;               // leaf clock buffers (placement groups)
  std::vector<std::string> detector_registers;  // u_dp<i>: the start-up detector's pipeline DFFs
  std::string flag_input;         // the net into the flag DFF's D
  int clock_max_fanout = 0;
  std::vector<int> domain_fingers;      // tail fingers per bias domain
  int total_tail_fingers = 0;
  std::map<std::string, int> cell_counts;
  int max_data_fanout = 0;         // largest number of input pairs on one differential data net
  std::string max_data_fanout_net;
};

PrbsMacro build_prbs_macro(const ParallelPrbs& core, const std::map<std::string, CellInterface>& cells);

std::string macro_module_name(const ParallelPrbs& g);
std::string emit_macro_verilog(const PrbsMacro& m);
std::string emit_macro_spice(const PrbsMacro& m, const std::map<std::string, CellInterface>& cells);
std::string emit_macro_tb_params(const PrbsMacro& m);
std::string emit_macro_summary(const PrbsMacro& m);  // one line per count, key=value (for scripts)
std::string emit_macro_report(const std::vector<PrbsMacro>& macros);  // markdown section for docs/prbs.md

}  // namespace rulegrid::prbs
