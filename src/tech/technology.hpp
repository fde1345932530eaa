#pragma once
#include <vector>
// The one technology table of rulegrid: SG13G2 layer numbers, the design rules the generator
// builds to, and the CML cell template. Nothing else in the code carries a rule value.
// Values are in nm (dbu); rule names follow the kit's DRC deck (sg13g2_tech_default.json).
#include <map>
#include <string>

#include "tech/geometry.hpp"

namespace rulegrid::tech {

// GDS layer/datatype pairs of the kit (sg13g2.lyp / layers_def.drc).
namespace layer {
inline constexpr LayerPurpose Activ{1, 0};
inline constexpr LayerPurpose GatPoly{5, 0};
inline constexpr LayerPurpose Cont{6, 0};
inline constexpr LayerPurpose pSD{14, 0};
inline constexpr LayerPurpose Metal1{8, 0};
inline constexpr LayerPurpose Metal1Pin{8, 25};  // pin text datatype the kit's LVS reads
inline constexpr LayerPurpose Via1{19, 0};
inline constexpr LayerPurpose Metal2{10, 0};
inline constexpr LayerPurpose Metal2Pin{10, 25};
inline constexpr LayerPurpose Via2{29, 0};
inline constexpr LayerPurpose Metal3{30, 0};
inline constexpr LayerPurpose Metal3Pin{30, 25};
inline constexpr LayerPurpose prBoundary{189, 4};
}  // namespace layer

// Routing layers of the grid router, bottom up.
enum class RoutingLayer { Metal1 = 0, Metal2 = 1, Metal3 = 2 };
inline constexpr int kRoutingLayerCount = 3;

struct MetalRules {
  std::string name;
  LayerPurpose drawing;
  LayerPurpose pin;
  bool horizontal;      // preferred (and only) routing direction on the grid
  Coord wire_width;     // drawn width of a routed wire
  Coord min_space;      // M1.b / Mn.b
  Coord wide_space;     // M1.e / Mn.e: the space the router keeps from any device or rail shape
  Coord min_area_nm2;   // M1.d / Mn.d, in nm^2
};

struct CutRules {
  std::string name;
  LayerPurpose drawing;
  Coord size;           // V1.a / Vn.a: fixed square cut
  Coord min_space;      // V1.b / Vn.b
  Coord enclosure_below;  // V1.c / Vn.c: metal enclosure on the sides
  Coord endcap;           // V1.c1 / Vn.c1: metal enclosure at the line ends
};

struct Technology {
  Coord grid = 5;                    // manufacturing grid
  Coord track_pitch = 420;           // routing grid pitch, both directions, Metal1-Metal3
  Coord column_offset = 210;         // columns sit half a pitch inside the cell edge (abutting cells never share one)
  MetalRules metal[kRoutingLayerCount];
  CutRules via[2];                   // Via1 (Metal1-Metal2), Via2 (Metal2-Metal3)
  // Contact and poly rules used by device access (gate contacts).
  Coord cont_size = 160;             // Cnt.a
  Coord cont_space = 180;            // Cnt.b
  Coord poly_encloses_cont = 70;     // Cnt.d
  Coord activ_encloses_cont = 70;    // Cnt.c
  Coord cont_on_poly_to_activ = 140; // Cnt.e
  Coord poly_to_activ = 70;          // Gat.d
  Coord poly_space = 180;            // Gat.b
  Coord metal1_encloses_cont = 0;    // M1.c
  Coord metal1_endcap_cont = 50;     // M1.c1
  Coord psd_encloses_ptap_activ = 30;  // pSD.c1
  Coord guard_ring_metal1_width = 360;  // Metal1 band over the HBT's contacted p+ ring (one Cont row)
  Coord guard_ring_fill_gap = 710;      // rings of one row closer than pSD.b (0.31) + 2 x the ring's pSD over Activ (0.20)
                                        // get their gap filled with p+ Activ and pSD (one bar)
};

// Current limits (electromigration) stated by the kit: SG13G2_os_process_spec.pdf section 2.15
// (11 years at 105 C; ../shared/kit-notes.md). A wire of width w (nm) carries
//   narrow_ma                    if w <= wide_from_nm (and w >= the layer's minimum width),
//   ma_per_um * w / 1000         above it;
// a cut carries ma_per_cut.
struct WireCurrentLimit {
  std::string layer;
  double narrow_ma;
  Coord wide_from_nm;
  double ma_per_um;
};
struct CutCurrentLimit {
  std::string layer;
  double ma_per_cut;
};
struct CurrentLimits {
  WireCurrentLimit metal1{"Metal1", 0.36, 360, 1.0};
  WireCurrentLimit metal2{"Metal2", 0.6, 300, 2.0};
  WireCurrentLimit metal3{"Metal3", 0.6, 300, 2.0};
  WireCurrentLimit metal4{"Metal4", 0.6, 300, 2.0};
  WireCurrentLimit metal5{"Metal5", 0.6, 300, 2.0};
  WireCurrentLimit top_metal1{"TopMetal1", 0.0, 0, 15.0};
  WireCurrentLimit top_metal2{"TopMetal2", 0.0, 0, 16.0};
  CutCurrentLimit cont{"Cont", 0.3};
  CutCurrentLimit via1{"Via1", 0.4};
  CutCurrentLimit via2{"Via2", 0.4};
  CutCurrentLimit via3{"Via3", 0.4};
  CutCurrentLimit via4{"Via4", 0.4};
  CutCurrentLimit top_via1{"TopVia1", 1.4};
  CutCurrentLimit top_via2{"TopVia2", 10.0};
};
const CurrentLimits& current_limits();

// What device access (src/placement/device_access.cpp) draws onto one npn13G2 of Nx emitters, at most: the
// current its terminal access carries when the terminal's budget asks for more than it can hold (mA, index
// Nx - 1, Nx = 1..4). Two kinds of HBT:
//   switching: collector routed (rows of Via1 on the strap, at most three, under a Metal2 pad) and emitter
//              routed (Via2 array on the plate, at most three rows): the smaller of the two;
//   follower:  collector tied straight to VDD (Via1 rows, a Metal2 plate, a Metal1 tie within the ring).
// Measured, not derived: tests/unit/test_hbt_access.cpp places tests/cases/access/probe_nx<N>.sym on the kit's
// probed footprints (tests/cases/access/footprints.txt) with every terminal budgeted probe_budget_ma and
// requires these numbers to equal what place_cell reports. Sizing (rulegrid size) takes them as a hard limit
// next to ICMAX: Nx is at least the smallest Nx whose access carries the HBT's current at the fast corner.
struct HbtAccessCapacity {
  double probe_budget_ma = 17.0;  // the largest budget a wide route takes (kMaxWideTracks), above every access
  std::vector<double> switching_ma{3.04, 7.14, 10.42, 14.60};
  std::vector<double> follower_ma{3.04, 7.14, 10.00, 11.85};
};
const HbtAccessCapacity& hbt_access_capacity();
// The smallest Nx (1..4) whose access carries `ma`; 0 if none does (the device must be split).
int hbt_access_nx(double ma, bool follower);
// The current (mA) a wire of this width carries on a limit row (0 below the narrow range's width).
double wire_current_ma(const WireCurrentLimit& limit, Coord width_nm);

// The CML row template (docs/template.md explains each figure).
struct CellTemplate {
  std::string site_name = "rgCmlSite";
  Coord site_width = 480;            // = the kit's CoreSite width, so OpenROAD takes it as an additional site
  int height_tracks = 45;            // internal routing rows (0.42 pitch) between the rails' centre lines
  Coord height = 45 * 420;           // 18.90 um = 5 x the kit's 3.78 um CoreSite row
  Coord stdcell_row_height = 3780;   // CoreSite height: the cell height is a whole multiple of it
  // Rails on Metal1: from rail_outside beyond the cell edge (the kit's cells: 0.22, half their 0.44 rail)
  // to rail_inside inside it. Width 1.15 um carries 1.15 mA per cell side (Metal1 1 mA/um).
  Coord rail_outside = 220;
  Coord rail_inside = 930;
  // Band within power_via_band of the top and bottom edges: a block's power via stacks (pdngen's Via1..Via3
  // pads on the 0.44 um Metal1 followpin, centred on the edge) may sit anywhere in it, so the cell draws no
  // Metal2/Metal3 there and keeps the wide-metal space (0.24) from it.
  Coord power_via_band = 440;
  // Power recipe for blocks (docs/template.md): vertical TopMetal1 straps this wide at most this far apart over
  // CML rows, a Metal1 -> TopMetal1 via stack at every strap/rail crossing. Between two straps a rail carries at
  // most j x pitch / 2 per row (j: the row's current per um).
  Coord power_strap_width = 4400;
  Coord power_strap_pitch = 13680;
  std::string bias_net = "VB";
  int bias_track_row = 41;           // VB: its own horizontal Metal2 track at y = 17.22 um
  Coord bias_track_width = 210;
  // A signal pin is a bar of pin_bar_nodes grid nodes along its layer (Metal2: upwards from the given row,
  // Metal3: rightwards from the given column), so that it crosses a block track of the layer that reaches it
  // (ORFS make_tracks.tcl for ihp-sg13g2: Metal3 y pitch 0.48, Metal2 x pitch 0.42, offsets 0) wherever the
  // cell sits: usable via-centre span (n-1) x 0.42 >= 0.48 needs n = 3.
  int pin_bar_nodes = 3;
  // Wide metal: the kit's DRC applies M1.e / Mn.e (0.22 / 0.24) to a shape wider than 0.3 um; the tech LEF's
  // SPACINGTABLE starts its wide row at 0.39. Wide LEF obstructions get DESIGNRULEWIDTH >= 0.39.
  Coord wide_metal_width = 300;
  Coord lef_wide_spacing_width = 390;
  Coord block_metal2_track_pitch = 420;  // ORFS ihp-sg13g2 make_tracks.tcl, Metal2 x pitch
  Coord block_metal3_track_pitch = 480;  // ORFS ihp-sg13g2 make_tracks.tcl, Metal3 y pitch
  // Across its layer a pin bar is one block track pitch of that layer plus a wire width wide (Metal2 0.63,
  // Metal3 0.69): a whole block track, with a via's enclosure, lies inside it wherever the cell sits.
};

const Technology& sg13g2();
const CellTemplate& cml_template();

inline const MetalRules& metal(RoutingLayer l) { return sg13g2().metal[static_cast<int>(l)]; }

// Number of routing columns in a cell `sites` sites wide: column k at column_x(k) keeps a wire's half width
// plus half the wire spacing from the right edge (x <= width - column_offset).
int grid_columns(int sites);

// Wide routing for a current budget (the router's arithmetic, from the limits above): the smallest odd number
// of tracks k whose merged wire ((k - 1) x pitch + wire width) on Metal2/Metal3 carries `ma` and whose via
// checkerboard (floor(k^2 / 2) cuts, 1 for k = 1) carries it on Via1 and Via2; 0 if more than max_tracks would
// be needed. metal1_ok: a wire of k tracks on Metal1 carries it as well.
struct WideRoute {
  int tracks = 1;
  bool metal1_ok = true;
};
inline constexpr int kMaxWideTracks = 21;  // 8.61 um: under half the cell height
Coord wide_wire_width(int tracks, RoutingLayer layer);
int wide_via_cuts(int tracks);
WideRoute wide_route_for(double ma);

// The narrowest Metal1 wire (on the manufacturing grid, at least the routed wire width) that carries `ma`.
Coord metal1_width_for(double ma);

// Width across its layer of a signal pin bar on `layer` (Metal2 or Metal3): see CellTemplate.
Coord pin_bar_width(RoutingLayer layer);

// The Metal1 rail of a cell `width` nm wide: VDD (top edge) or VSS (bottom edge).
Box rail_box(bool top, Coord width);

// Grid node position in nm.
inline Coord column_x(int column) { return sg13g2().column_offset + column * sg13g2().track_pitch; }
inline Coord row_y(int row) { return row * sg13g2().track_pitch; }

// Metal layer by kit name ("Metal1".."Metal3"); throws std::invalid_argument on an unknown name.
RoutingLayer routing_layer_by_name(const std::string& name);

}  // namespace rulegrid::tech
