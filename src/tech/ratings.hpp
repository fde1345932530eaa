#pragma once
// Device ratings stated by the SG13G2 kit: hard limits for sizing and for every bench (issue 9).
// Source: libs.doc/doc/SG13G2_os_process_spec.pdf (Rev. 1.2), section 3.1 (npn13G2) and section 2.1 (nMOS);
// the npn13G2 model's vce_max.  npn13g2_emitters_per_chip_max: the kit's recommended rule npn13G2.bR ("Max.
// recommended total number of npn13G2 emitters per chip is 4000", libs.tech/klayout/tech/drc/rule_decks/
// sg13g2_tech_default.json "npn13G2_bR", checked in feol/6_1_npnsubstratetie.drc; docs/main_rules.md 6.1.3).
namespace rulegrid::tech {

struct DeviceRatings {
  double npn_bvceo_v = 1.6;               // NPN13G2_BVCEO target (and the model's vce_max): Vce stays below
  double npn_bvceo_min_v = 1.4;           // NPN13G2_BVCEO minimum: the margin to it is reported
  double npn_icmax_ma_per_emitter = 3.5;  // ICMAX at AE = 0.07 x 0.9 um2, i.e. per Nx = 1 emitter
  double nmos_vgs_max_v = 1.65;           // sg13_lv_nmos: VGS <= 1.65 V at 125 C
  int npn13g2_emitters_per_chip_max = 4000;  // npn13G2.bR: a layout (one kit DRC run) holds at most this many
};

inline const DeviceRatings& sg13g2_ratings() {
  static const DeviceRatings r;
  return r;
}

}  // namespace rulegrid::tech
