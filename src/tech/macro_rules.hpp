#pragma once
// Limits the PRBS macro generator (src/prbs/macro.cpp) builds to; part of the one technology table.
#include "tech/geometry.hpp"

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
  // the chain did not settle within a clock and injected false 1s. 3 (chains no longer than the XOR + DFF path) was
  // not enough in the extracted q = 4 macro: at a 12.5 GHz clock its 3-AND chain za2 -> za3 -> za4 did not settle
  // within the 80 ps period, so the two detector registers held halves of neighbouring states and the flag fired
  // falsely once per period (bench/prbsx/results/detector-diag.txt). 1: one AND between two flip-flops (a tree of
  // rg_and2_1 with a register level after every AND level: every partial passes the same number of registers).
  int startup_and_chain_max = 1;
};

// Layers and rules of the macro's own routing and power (src/macro/): the kit's GDS numbers (layers_def.drc) and the
// rules of sg13g2_tech_default.json. Metal4/Metal5/Via3/Via4 obey the Mn / Vn rules the technology table already
// holds for Metal2/Metal3/Via2 (Technology::metal[1..2], via[1]); only what differs is here.
struct MacroLayers {
  LayerPurpose via3{49, 0}, metal4{50, 0}, metal4_pin{50, 25}, via4{66, 0}, metal5{67, 0}, metal5_pin{67, 25};
  LayerPurpose top_via1{125, 0}, top_metal1{126, 0}, top_metal1_pin{126, 25};
};
struct MacroPowerRules {
  Coord top_via1_size = 420;        // TV1.a (fixed)
  Coord top_via1_space = 420;       // TV1.b
  Coord metal5_encloses_top_via1 = 100;   // TV1.c
  Coord top_metal1_encloses_top_via1 = 420;  // TV1.d
  Coord top_metal1_min_width = 1640;   // TM1.a
  Coord top_metal1_min_space = 1640;   // TM1.b
  // The power via band of a row edge (CellTemplate::power_via_band, centred on the edge): Via1..Via4 pads of a strap
  // crossing stay within it on Metal2/Metal3 (the cells keep those layers out of it); Metal5 is taller for TopVia1.
  // Margins of the macro (nm, whole grid pitches): left, for the VB strips joining each bias domain's rows; bottom and
  // top, so that the edge rows' via stacks and the straps' TopVia1 enclosure stay inside the outline.
  int margin_left_sites = 4;
  int margin_y_tracks = 2;
  Coord bias_strip_width = 420;     // Metal2 strip joining a domain's VB tracks (vertical, in the left margin)
  Coord bias_strip_x = 420;         // its left edge from the macro's left edge
  Coord strap_first_x = 2400;       // first strap's left edge (right of the bias strips)
};

inline const MacroLayers& macro_layers() {
  static const MacroLayers l;
  return l;
}
inline const MacroPowerRules& macro_power_rules() {
  static const MacroPowerRules r;
  return r;
}

inline const MacroRules& macro_rules() {
  static const MacroRules r;
  return r;
}

}  // namespace rulegrid::tech
