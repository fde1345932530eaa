// rulegrid template: the row template of the technology table as 'key value' lines (um), for the checks.
#include <cstdio>
#include <iostream>

#include "cli/command_registry.hpp"
#include "tech/ratings.hpp"
#include "tech/technology.hpp"
#include "writers/lef_writer.hpp"

namespace rulegrid::cli {
namespace {

int run_template(const std::vector<std::string>& args) {
  const auto& t = tech::cml_template();
  if (args.size() == 1 && args[0] == "--lef") {  // the SITE every rulegrid macro sits on
    std::cout << lef_site_text(t.site_name, t.site_width, t.height);
    return 0;
  }
  if (!args.empty()) {
    std::cerr << "usage: rulegrid template [--lef]\n";
    return 2;
  }
  auto um = [](Coord nm) { return static_cast<double>(nm) / 1000.0; };
  std::printf("# rulegrid row template (src/tech/technology.hpp), um\n");
  std::printf("site_width %.3f\ncell_height %.3f\nstdcell_row_height %.3f\n", um(t.site_width), um(t.height), um(t.stdcell_row_height));
  std::printf("rail_outside %.3f\nrail_inside %.3f\n", um(t.rail_outside), um(t.rail_inside));
  std::printf("power_via_band %.3f\n", um(t.power_via_band));
  std::printf("# power straps on TopMetal1 (docs/template.md)\npower_strap_width %.3f\npower_strap_pitch %.3f\n", um(t.power_strap_width), um(t.power_strap_pitch));
  std::printf("vb_track_y %.3f\nvb_track_width %.3f\n", um(tech::row_y(t.bias_track_row)), um(t.bias_track_width));
  std::printf("pin_bar_nodes %d\ngrid_pitch %.3f\ncolumn_offset %.3f\n", t.pin_bar_nodes, um(tech::sg13g2().track_pitch),
              um(tech::sg13g2().column_offset));
  std::printf("block_metal2_track_pitch %.3f\nblock_metal3_track_pitch %.3f\n", um(t.block_metal2_track_pitch),
              um(t.block_metal3_track_pitch));
  for (const auto& m : tech::sg13g2().metal) std::printf("%s_wire_width %.3f\n", m.name.c_str(), um(m.wire_width));
  const auto& c = tech::current_limits();
  for (const auto* w : {&c.metal1, &c.metal2, &c.metal3, &c.metal4, &c.metal5, &c.top_metal1, &c.top_metal2})
    std::printf("em_%s_narrow_ma %.3f\nem_%s_wide_from %.3f\nem_%s_ma_per_um %.3f\n", w->layer.c_str(), w->narrow_ma, w->layer.c_str(),
                um(w->wide_from_nm), w->layer.c_str(), w->ma_per_um);
  for (const auto* v : {&c.cont, &c.via1, &c.via2, &c.via3, &c.via4, &c.top_via1, &c.top_via2})
    std::printf("em_%s_ma_per_cut %.3f\n", v->layer.c_str(), v->ma_per_cut);
  std::printf("# kit rule npn13G2.bR (src/tech/ratings.hpp): emitters per chip (per kit DRC run)\n");
  std::printf("npn13g2_emitters_per_chip_max %d\n", tech::sg13g2_ratings().npn13g2_emitters_per_chip_max);
  return 0;
}

RegisterCommand template_command("template", "print the row template (site, height, rails, VB track) as key value lines, or --lef its SITE", run_template);

}  // namespace
}  // namespace rulegrid::cli
