#pragma once
// Limits the PRBS macro generator (src/prbs/macro.cpp) builds to; part of the one technology table.
namespace rulegrid::tech {

struct MacroRules {
  // Clock loads (rg_dff_1 / rg_mux2_1 clock inputs, or further rg_bufclk_1) per rg_bufclk_1: the reference
  // paper's choice (Laskin & Voinigescu, JSSC 2006, Sec. IV-B5: "the fanout of each buffer is set to 4"),
  // possible because the flip-flops' and multiplexers' own clock emitter followers are the last buffer stage.
  int clock_buffer_fanout = 4;
  // Tail fingers (VB-gated nMOS fingers, ng x m, read from the cells' hand CDLs) one rg_bias_1 serves:
  // bench/bias/README.md "How many cells one bias cell serves" (stable and self-starting with 1024 fingers).
  int bias_max_tail_fingers = 1024;
  // rg_and2_1 in series in the start-up's all-zero detector between two flip-flops. With all 6 (q = 4) in one chain
  // the schematic macro (prbs/macro_spice.py, typ) failed at a 30 GHz clock and passed without the start-up path:
  // the chain did not settle within a clock and injected false 1s. 3: chains no longer than the XOR + DFF path.
  int startup_and_chain_max = 3;
};

inline const MacroRules& macro_rules() {
  static const MacroRules r;
  return r;
}

}  // namespace rulegrid::tech
