// rulegrid template: the row template of the technology table as 'key value' lines (um), for the checks.
#include <cstdio>
#include <iostream>

#include "cli/command_registry.hpp"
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
  std::printf("site_width %.3f\ncell_height %.3f\nrail_width %.3f\nvb_track_y %.3f\nvb_track_width %.3f\n", um(t.site_width),
              um(t.height), um(t.rail_width), um(tech::row_y(t.bias_track_row)), um(t.bias_track_width));
  // Current limits for the em check (scripts/em/em.py): em_<layer>_<field>, mA and um.
  const auto& cl = tech::current_limits();
  for (const auto& m : cl.metal)
    std::printf("em_%s_narrow_ma %.3f\nem_%s_narrow_width %.3f\nem_%s_ma_per_um %.3f\n", m.name.c_str(), m.narrow_ma,
                m.name.c_str(), um(m.narrow_width), m.name.c_str(), m.ma_per_um);
  for (const auto& c : cl.cut) std::printf("em_%s_ma_per_cut %.3f\n", c.name.c_str(), c.ma_per_cut);
  std::printf("em_npn13G2_icmax_ma %.3f\n", cl.npn13g2_icmax_ma_per_emitter);
  return 0;
}

RegisterCommand template_command("template", "print the row template (site, height, rails, VB track, current limits) as key value lines, or --lef its SITE", run_template);

}  // namespace
}  // namespace rulegrid::cli
