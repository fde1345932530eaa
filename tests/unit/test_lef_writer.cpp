// LEF writer: exact text of a small macro, unit conversion, determinism, errors.
#include <iostream>
#include <stdexcept>
#include <string>

#include "unit_check.hpp"
#include "writers/lef_writer.hpp"

using namespace rulegrid;
using unit_check::throws;

namespace {


LefMacro small_macro() {
  LefMacro m;
  m.name = "rg_test_1";
  m.site = "CoreSite";
  m.width = 5760;
  m.height = 18900;
  LefPin d{"D", "INPUT", "SIGNAL", {{"Metal2", Box{420, 1260, 580, 2100}}}};
  LefPin q{"Q", "OUTPUT", "SIGNAL",
           {{"Metal1", Box{5000, 840, 5160, 1680}}, {"Metal2", Box{4900, 1000, 5300, 1200}},
            {"Metal1", Box{5000, 2520, 5160, 3360}}}};
  LefPin vdd{"VDD", "INOUT", "POWER", {{"Metal1", Box{0, 18000, 5760, 18900}}}};
  LefPin vss{"VSS", "INOUT", "GROUND", {{"Metal1", Box{0, 0, 5760, 900}}}};
  LefPin bias{"VB", "INPUT", "ANALOG", {{"Metal3", Box{-5, 9430, 5765, 9590}}}};
  m.pins = {d, q, vdd, vss, bias};
  m.obstructions = {{"Metal1", Box{1000, 1000, 4000, 17000}}, {"Metal2", Box{1000, 5000, 4000, 6000}},
                    {"Metal1", Box{4200, 1000, 4400, 1200}}};
  return m;
}

const char* const kExpected =
    "VERSION 5.8 ;\n"
    "BUSBITCHARS \"[]\" ;\n"
    "DIVIDERCHAR \"/\" ;\n"
    "\n"
    "MACRO rg_test_1\n"
    "  CLASS CORE ;\n"
    "  ORIGIN 0 0 ;\n"
    "  FOREIGN rg_test_1 0 0 ;\n"
    "  SIZE 5.760 BY 18.900 ;\n"
    "  SYMMETRY X Y ;\n"
    "  SITE CoreSite ;\n"
    "  PIN D\n"
    "    DIRECTION INPUT ;\n"
    "    USE SIGNAL ;\n"
    "    PORT\n"
    "      LAYER Metal2 ;\n"
    "        RECT 0.420 1.260 0.580 2.100 ;\n"
    "    END\n"
    "  END D\n"
    "  PIN Q\n"
    "    DIRECTION OUTPUT ;\n"
    "    USE SIGNAL ;\n"
    "    PORT\n"
    "      LAYER Metal1 ;\n"
    "        RECT 5.000 0.840 5.160 1.680 ;\n"
    "        RECT 5.000 2.520 5.160 3.360 ;\n"
    "      LAYER Metal2 ;\n"
    "        RECT 4.900 1.000 5.300 1.200 ;\n"
    "    END\n"
    "  END Q\n"
    "  PIN VDD\n"
    "    DIRECTION INOUT ;\n"
    "    USE POWER ;\n"
    "    SHAPE ABUTMENT ;\n"
    "    PORT\n"
    "      LAYER Metal1 ;\n"
    "        RECT 0.000 18.000 5.760 18.900 ;\n"
    "    END\n"
    "  END VDD\n"
    "  PIN VSS\n"
    "    DIRECTION INOUT ;\n"
    "    USE GROUND ;\n"
    "    SHAPE ABUTMENT ;\n"
    "    PORT\n"
    "      LAYER Metal1 ;\n"
    "        RECT 0.000 0.000 5.760 0.900 ;\n"
    "    END\n"
    "  END VSS\n"
    "  PIN VB\n"
    "    DIRECTION INPUT ;\n"
    "    USE ANALOG ;\n"
    "    PORT\n"
    "      LAYER Metal3 ;\n"
    "        RECT -0.005 9.430 5.765 9.590 ;\n"
    "    END\n"
    "  END VB\n"
    "  OBS\n"
    "    LAYER Metal1 ;\n"
    "      RECT 1.000 1.000 4.000 17.000 ;\n"
    "      RECT 4.200 1.000 4.400 1.200 ;\n"
    "    LAYER Metal2 ;\n"
    "      RECT 1.000 5.000 4.000 6.000 ;\n"
    "  END\n"
    "END rg_test_1\n"
    "\n"
    "END LIBRARY\n";

void show_first_difference(const std::string& want, const std::string& got) {
  std::size_t i = 0;
  while (i < want.size() && i < got.size() && want[i] == got[i]) ++i;
  std::cerr << "  first difference at byte " << i << ":\n  want: " << want.substr(i, 60) << "\n  got:  "
            << got.substr(i, 60) << "\n";
}
}  // namespace

int main() {
  // Unit conversion: nm -> um, three decimals, signs.
  CHECK(lef_microns(18900) == "18.900");
  CHECK(lef_microns(0) == "0.000");
  CHECK(lef_microns(5) == "0.005");
  CHECK(lef_microns(420) == "0.420");
  CHECK(lef_microns(1000) == "1.000");
  CHECK(lef_microns(-5) == "-0.005");
  CHECK(lef_microns(-18901) == "-18.901");
  CHECK(lef_microns(123456789) == "123456.789");

  const LefMacro m = small_macro();
  const std::string text = lef_text(m);
  CHECK(text == kExpected);
  if (text != kExpected) show_first_difference(kExpected, text);
  CHECK(lef_text(m) == text);  // deterministic

  // A changed coordinate changes the text (the comparison above is not vacuous).
  LefMacro moved = m;
  moved.pins[0].ports[0].second.x0 += 1;
  CHECK(lef_text(moved) != text);
  CHECK(lef_text(moved).find("RECT 0.421 1.260 0.580 2.100 ;") != std::string::npos);

  CHECK(lef_site_text("CoreSite", 480, 18900) ==
        "VERSION 5.8 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "SITE CoreSite\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        "  SIZE 0.480 BY 18.900 ;\n"
        "END CoreSite\n"
        "\n"
        "END LIBRARY\n");

  // Errors.
  LefMacro bad = m;
  bad.pins[0].direction = "IN";
  CHECK(throws([&] { lef_text(bad); }));
  bad = m;
  bad.pins[1].use = "signal";
  CHECK(throws([&] { lef_text(bad); }));
  bad = m;
  bad.pins[2].ports.clear();
  CHECK(throws([&] { lef_text(bad); }));
  bad = m;
  bad.obstructions[0].second = Box{10, 10, 10, 20};
  CHECK(throws([&] { lef_text(bad); }));
  bad = m;
  bad.width = 0;
  CHECK(throws([&] { lef_text(bad); }));
  bad = m;
  bad.pins[0].name = "A B";
  CHECK(throws([&] { lef_text(bad); }));
  CHECK(throws([] { lef_site_text("", 480, 18900); }));

  // Signal pin port = the pin bar only; the rest of the pin net's metal becomes OBS, the bar cut out of it.
  {
    const Box bar{1000, 2000, 1200, 3000};
    const std::vector<std::pair<std::string, Box>> net{{"Metal2", Box{1000, 1000, 1200, 4000}},   // wire through the bar
                                                      {"Metal1", Box{0, 2400, 1200, 2600}},      // stub below
                                                      {"Metal2", Box{5000, 5000, 5200, 6000}}};  // far wire
    const PinPortSplit s = split_pin_port(net, "Metal2", bar);
    CHECK(s.port.size() == 1 && s.port[0].first == "Metal2" && s.port[0].second == bar);
    CHECK(s.obstructions.size() == 4);
    bool over_bar = false;
    for (const auto& [l, b] : s.obstructions) over_bar |= (l == "Metal2" && b.overlaps(bar));
    CHECK(!over_bar);
    CHECK(s.obstructions[0].second == (Box{1000, 1000, 1200, 2000}));
    CHECK(s.obstructions[1].second == (Box{1000, 3000, 1200, 4000}));
    CHECK(s.obstructions[2].first == "Metal1" && s.obstructions[2].second == (Box{0, 2400, 1200, 2600}));
    // covered area is kept: bar + obstructions on Metal2 = the original wire
    Coord area = bar.width() * bar.height();
    for (const auto& [l, b] : s.obstructions)
      if (l == "Metal2" && b.overlaps(Box{1000, 1000, 1200, 4000})) area += b.width() * b.height();
    CHECK(area == 200 * 3000);
    CHECK(box_minus(Box{0, 0, 10, 10}, Box{-5, -5, 20, 20}).empty());
    CHECK(box_minus(Box{0, 0, 10, 10}, Box{20, 20, 30, 30}).size() == 1);
    CHECK(box_minus(Box{0, 0, 10, 10}, Box{4, 4, 6, 6}).size() == 4);
    CHECK(throws([&] { split_pin_port(net, "Metal2", Box{0, 0, 0, 10}); }));
  }

  // No OBS block when there are no obstructions.
  LefMacro open = m;
  open.obstructions.clear();
  CHECK(lef_text(open).find("OBS") == std::string::npos);

  return unit_check::finish("test_lef_writer");
}
