#pragma once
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
  Coord guard_ring_bridge_gap = 420;    // rings of one row closer than this (one track) are bridged and tied once
};

// The CML row template (docs/template.md explains each figure).
struct CellTemplate {
  std::string site_name = "rgCmlSite";
  Coord site_width = 420;            // one routing column
  int height_tracks = 45;            // 5 x the kit's 9-track row
  Coord height = 45 * 420;           // 18.90 um
  Coord rail_width = 1260;           // VDD/VSS on Metal1, centred on the cell edges
  // Rail sizing: Metal1 DC limit assumed 1.0 mA/um of width (kit process spec, 85 C);
  // a 1.26 um rail carries 1.26 mA per cell side, the rails of abutted cells add up along the row.
  double rail_current_density_ma_per_um = 1.0;
  std::string bias_net = "VB";
  int bias_track_row = 41;           // VB: its own horizontal Metal2 track, 1.26 um under the VDD rail centre
  Coord bias_track_width = 210;
};

const Technology& sg13g2();
const CellTemplate& cml_template();

inline const MetalRules& metal(RoutingLayer l) { return sg13g2().metal[static_cast<int>(l)]; }

// Grid node position in nm.
inline Coord column_x(int column) { return sg13g2().column_offset + column * sg13g2().track_pitch; }
inline Coord row_y(int row) { return row * sg13g2().track_pitch; }

// Metal layer by kit name ("Metal1".."Metal3"); throws std::invalid_argument on an unknown name.
RoutingLayer routing_layer_by_name(const std::string& name);

}  // namespace rulegrid::tech
