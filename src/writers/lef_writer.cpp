#include "writers/lef_writer.hpp"

#include <algorithm>
#include <stdexcept>

namespace rulegrid {
namespace {

bool is_one_of(const std::string& s, std::initializer_list<const char*> options) {
  return std::any_of(options.begin(), options.end(), [&](const char* o) { return s == o; });
}

void check_name(const std::string& what, const std::string& name) {
  if (name.empty()) throw std::invalid_argument("LEF: empty " + what + " name");
  for (char c : name)
    if (c == ' ' || c == '\t' || c == '\n' || c == ';' || c == '"')
      throw std::invalid_argument("LEF: " + what + " name '" + name + "' contains a space, ';' or quote");
}

std::string rect_line(const std::string& indent, const Box& b, const std::string& owner) {
  if (!(b.x0 < b.x1 && b.y0 < b.y1)) throw std::invalid_argument("LEF: empty rectangle in " + owner);
  return indent + "RECT " + lef_microns(b.x0) + " " + lef_microns(b.y0) + " " + lef_microns(b.x1) + " " +
         lef_microns(b.y1) + " ;\n";
}

// LAYER <l> ; followed by its RECTs, layers in order of first appearance.
std::string layer_groups(const std::vector<std::pair<std::string, Box>>& rects, const std::string& indent,
                         const std::string& owner) {
  std::vector<std::string> layers;
  for (const auto& [layer, box] : rects) {
    check_name("layer", layer);
    if (std::find(layers.begin(), layers.end(), layer) == layers.end()) layers.push_back(layer);
  }
  std::string out;
  for (const std::string& layer : layers) {
    out += indent + "LAYER " + layer + " ;\n";
    for (const auto& [l, box] : rects)
      if (l == layer) out += rect_line(indent + "  ", box, owner);
  }
  return out;
}

}  // namespace

std::vector<Box> box_minus(const Box& a, const Box& b) {
  if (!a.overlaps(b)) return {a};
  std::vector<Box> out;
  const Coord y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
  if (a.y0 < b.y0) out.push_back(Box{a.x0, a.y0, a.x1, b.y0});
  if (b.y1 < a.y1) out.push_back(Box{a.x0, b.y1, a.x1, a.y1});
  if (a.x0 < b.x0) out.push_back(Box{a.x0, y0, b.x0, y1});
  if (b.x1 < a.x1) out.push_back(Box{b.x1, y0, a.x1, y1});
  return out;
}

PinPortSplit split_pin_port(const std::vector<std::pair<std::string, Box>>& pin_metal, const std::string& bar_layer, const Box& bar) {
  if (!(bar.x0 < bar.x1 && bar.y0 < bar.y1)) throw std::invalid_argument("LEF: empty pin bar on " + bar_layer);
  PinPortSplit out;
  out.port.push_back({bar_layer, bar});
  for (const auto& [layer, box] : pin_metal) {
    if (layer != bar_layer) {
      out.obstructions.push_back({layer, box});
      continue;
    }
    for (const Box& rest : box_minus(box, bar)) out.obstructions.push_back({layer, rest});
  }
  return out;
}

std::string lef_microns(Coord dbu) {
  const bool negative = dbu < 0;
  const unsigned long long a = negative ? 0ull - static_cast<unsigned long long>(dbu) : static_cast<unsigned long long>(dbu);
  std::string frac = std::to_string(a % 1000);
  frac.insert(0, 3 - frac.size(), '0');
  return (negative ? "-" : "") + std::to_string(a / 1000) + "." + frac;
}

std::string lef_text(const LefMacro& m) {
  check_name("macro", m.name);
  check_name("site", m.site);
  if (m.width <= 0 || m.height <= 0) throw std::invalid_argument("LEF: macro " + m.name + " has no area");
  std::string out;
  out += "VERSION 5.8 ;\n";
  out += "BUSBITCHARS \"[]\" ;\n";
  out += "DIVIDERCHAR \"/\" ;\n\n";
  out += "MACRO " + m.name + "\n";
  out += "  CLASS CORE ;\n";
  out += "  ORIGIN 0 0 ;\n";
  out += "  FOREIGN " + m.name + " 0 0 ;\n";
  out += "  SIZE " + lef_microns(m.width) + " BY " + lef_microns(m.height) + " ;\n";
  out += "  SYMMETRY X Y ;\n";
  out += "  SITE " + m.site + " ;\n";
  for (const LefPin& p : m.pins) {
    check_name("pin", p.name);
    if (!is_one_of(p.direction, {"INPUT", "OUTPUT", "INOUT"}))
      throw std::invalid_argument("LEF: pin " + p.name + ": direction '" + p.direction + "'");
    if (!is_one_of(p.use, {"SIGNAL", "POWER", "GROUND", "ANALOG", "CLOCK"}))
      throw std::invalid_argument("LEF: pin " + p.name + ": use '" + p.use + "'");
    if (p.ports.empty()) throw std::invalid_argument("LEF: pin " + p.name + " has no port");
    out += "  PIN " + p.name + "\n";
    out += "    DIRECTION " + p.direction + " ;\n";
    out += "    USE " + p.use + " ;\n";
    if (p.use == "POWER" || p.use == "GROUND") out += "    SHAPE ABUTMENT ;\n";
    out += "    PORT\n";
    out += layer_groups(p.ports, "      ", "pin " + p.name);
    out += "    END\n";
    out += "  END " + p.name + "\n";
  }
  if (!m.obstructions.empty() || !m.wide_obstructions.empty()) {
    out += "  OBS\n";
    out += layer_groups(m.obstructions, "    ", "OBS of " + m.name);
    for (const auto& w : m.wide_obstructions) {
      check_name("layer", w.layer);
      if (w.design_rule_width <= 0) throw std::invalid_argument("LEF: OBS of " + m.name + ": design rule width must be positive");
      out += "    LAYER " + w.layer + " DESIGNRULEWIDTH " + lef_microns(w.design_rule_width) + " ;\n";
      out += rect_line("      ", w.box, "OBS of " + m.name);
    }
    out += "  END\n";
  }
  out += "END " + m.name + "\n\n";
  out += "END LIBRARY\n";
  return out;
}

std::string lef_site_text(const std::string& name, Coord width, Coord height) {
  check_name("site", name);
  if (width <= 0 || height <= 0) throw std::invalid_argument("LEF: site " + name + " has no area");
  return std::string("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n") + "SITE " + name + "\n" + "  CLASS CORE ;\n" + "  SYMMETRY Y ;\n" + "  SIZE " + lef_microns(width) +
         " BY " + lef_microns(height) + " ;\n" + "END " + name + "\n\nEND LIBRARY\n";
}

}  // namespace rulegrid
