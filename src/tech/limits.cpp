#include "tech/limits.hpp"

#include "tech/technology.hpp"

namespace rulegrid::tech {

const std::vector<DeviceRanges>& device_ranges() {
  using K = ParameterRange::Kind;
  static const std::vector<DeviceRanges> ranges = [] {
    const char* json = "sg13g2_tech.json";
    const auto& t = sg13g2();
    const double ptap_min = static_cast<double>(t.cont_size + 2 * t.activ_encloses_cont);  // one contact in Activ
    DeviceRanges nmos{"nmos",
                      {{"model", K::Text, true, 0, 0, "sg13_lv_nmos", "nmos_code.py model"},
                       // total width: nmos_minW .. nmos_maxNG x nmos_maxW
                       {"w", K::Length, true, 150, 100 * 10000.0, "", std::string(json) + " nmos_minW, nmos_maxNG x nmos_maxW"},
                       {"l", K::Length, true, 130, 10000, "", std::string(json) + " nmos_minL / nmos_maxL"},
                       {"ng", K::Count, true, 1, 100, "", std::string(json) + " nmos_maxNG"}},
                      150, 10000, true};  // w/ng: nmos_minW .. nmos_maxW per finger
    DeviceRanges npn{"npn13G2",
                     {{"Nx", K::Count, true, 1, 10, "", "npn13G2_code.py RangeConstraint(1, 10)"},
                      // the kit fixes the emitter (npn13G2_minLE = maxLE, minWE = maxWE; its json swaps the names)
                      {"le", K::Length, true, 900, 900, "", std::string(json) + " npn13G2 emitter 0.9u (only value)"},
                      {"we", K::Length, true, 70, 70, "", std::string(json) + " npn13G2 emitter 0.07u (only value)"}},
                     0, 0, false};
    DeviceRanges rppd{"rppd",
                      {{"w", K::Length, true, 500, 1e6, "", std::string(json) + " rppd_minW / rppd_maxW"},
                       {"l", K::Length, true, 500, 1e6, "", std::string(json) + " rppd_minL / rppd_maxL"}},
                      0, 0, false};
    DeviceRanges rsil{"rsil",
                      {{"w", K::Length, true, 500, 1e6, "", std::string(json) + " rsil_minW / rsil_maxW"},
                       {"l", K::Length, true, 500, 1e6, "", std::string(json) + " rsil_minL / rsil_maxL"}},
                      0, 0, false};
    DeviceRanges ptap{"ptap",
                      {{"w", K::Length, false, ptap_min, 1e6, "", "one Cont (Cnt.a) with its Activ enclosure (Cnt.c)"},
                       {"l", K::Length, false, ptap_min, 1e6, "", "one Cont (Cnt.a) with its Activ enclosure (Cnt.c)"}},
                      0, 0, false};
    return std::vector<DeviceRanges>{nmos, npn, rppd, rsil, ptap};
  }();
  return ranges;
}

const DeviceRanges* device_ranges_for(const std::string& kind) {
  for (const auto& d : device_ranges())
    if (d.kind == kind) return &d;
  return nullptr;
}

const InputLimits& input_limits() {
  static const InputLimits limits;
  return limits;
}

}  // namespace rulegrid::tech
