#include "prbs/floorplan.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "tech/limits.hpp"
#include "tech/technology.hpp"
#include "util/errors.hpp"

namespace rulegrid::prbs {

int read_sym_width(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read the symbolic source (the floorplan needs the cell's width)");
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string key, value, extra;
    if (!(words >> key) || key != "width") continue;
    if (!(words >> value) || (words >> extra) || value.empty() || value.size() > 5 ||
        !std::all_of(value.begin(), value.end(), [](char c) { return c >= '0' && c <= '9'; }))
      throw InputError(path, number, "width must be a whole number of sites");
    const int sites = std::stoi(value);
    if (sites < 1 || sites > tech::input_limits().max_width_sites)
      throw InputError(path, number, "width " + value + " is out of range (1 to " +
                                         std::to_string(tech::input_limits().max_width_sites) + " sites)");
    return sites;
  }
  throw InputError(path, 0, "no 'width <sites>' line");
}

namespace {

const std::string* pin_net(const MacroInstance& i, const std::string& pin) {
  for (const auto& [p, n] : i.pins)
    if (p == pin) return &n;
  return nullptr;
}


}  // namespace

Floorplan place_prbs_macro(const PrbsMacro& m, const std::map<std::string, int>& width_sites, int rows_per_cluster) {
  if (rows_per_cluster < 1 || rows_per_cluster > 4) throw std::invalid_argument("place_prbs_macro: rows_per_cluster must be 1 to 4");
  const auto& tpl = tech::cml_template();
  const auto& insts = m.instances;
  const int count = static_cast<int>(insts.size());
  for (const auto& i : insts)
    if (!width_sites.count(i.cell)) throw std::invalid_argument("place_prbs_macro: no width for " + i.cell);
  std::map<std::string, int> index;
  for (int k = 0; k < count; ++k) index[insts[k].name] = k;
  // 1. Clusters (computed with the netlist: MacroInstance::cluster / owner).
  const std::string leaf_prefix = "u_c" + std::to_string(m.clock_depth - 1) + "_";
  std::vector<int> leaves;
  for (int k = 0; k < count; ++k)
    if (insts[k].cell == "rg_bufclk_1" && insts[k].name.rfind(leaf_prefix, 0) == 0) leaves.push_back(k);
  const int spine = static_cast<int>(leaves.size());
  std::vector<int> cluster(count, -1);
  std::vector<std::vector<int>> followers(count);
  std::vector<int> spine_cells;
  for (int k = 0; k < count; ++k) {
    cluster[k] = insts[k].cluster;
    const int o = insts[k].owner;
    if (o < 0 || o >= count) throw std::invalid_argument("place_prbs_macro: " + insts[k].name + " has no owner");
    if (o != k) followers[o].push_back(k);
    else if (cluster[k] < 0) spine_cells.push_back(k);
  }
  auto owner = [&](int k) { return insts[k].owner; };
  // 2./3. Row contents: the leaf buffer in the middle of the cluster's first row; the loads (each with its followers)
  // dealt in turn to the cluster's rows, and in each row alternately right and left of the leaf buffer's column.
  // A row is (cells, offset): `offset` sites of it lie left of the column.
  struct Row {
    std::vector<int> cells;
    int offset = 0;
  };
  auto width_of = [&](const std::vector<int>& ks) {
    int w = 0;
    for (int k : ks) w += width_sites.at(insts[k].cell);
    return w;
  };
  std::vector<Row> rows;
  std::vector<int> first_row_of_cluster;
  for (int c = 0; c < spine; ++c) {
    std::vector<int> heads;
    for (int k = 0; k < count; ++k)
      if (k != leaves[c] && cluster[k] == c && owner(k) == k) heads.push_back(k);
    std::vector<std::vector<int>> left(rows_per_cluster), right(rows_per_cluster);
    for (size_t g = 0; g < heads.size(); ++g) {
      std::vector<int> group = {heads[g]};
      for (int f : followers[heads[g]]) group.push_back(f);
      const size_t r = g % rows_per_cluster, side = (g / rows_per_cluster) % 2;
      if (side == 0) right[r].insert(right[r].end(), group.begin(), group.end());
      else left[r].insert(left[r].begin(), group.rbegin(), group.rend());
    }
    first_row_of_cluster.push_back(static_cast<int>(rows.size()));
    for (int r = 0; r < rows_per_cluster; ++r) {
      Row row;
      row.cells = left[r];
      row.offset = width_of(left[r]);
      if (r == 0) row.cells.push_back(leaves[c]);
      row.cells.insert(row.cells.end(), right[r].begin(), right[r].end());
      if (!row.cells.empty()) rows.push_back(row);
    }
  }
  {
    // Spine: no row of its own. The clock-input termination, the root and any upper tree level go right beside the
    // leaf buffer of the middle cluster (the root sits next to the column). (Bias cells belong to a cluster of their
    // domain and are placed with its loads; a bias cell without one would go to the row's ends.)
    std::vector<int> beside, ends;
    int root = -1;
    for (int k : spine_cells) {
      if (insts[k].name == "u_c0_0") root = k;
      else if (insts[k].cell == "rg_bias_1") ends.push_back(k);
      else beside.push_back(k);
    }
    if (root < 0) throw std::runtime_error("place_prbs_macro: no clock root u_c0_0");
    std::stable_sort(beside.begin(), beside.end(), [&](int a, int b) {
      return (insts[a].cell == "rg_term50_1") > (insts[b].cell == "rg_term50_1");
    });
    beside.insert(beside.begin() + (beside.empty() || insts[beside[0]].cell != "rg_term50_1" ? 0 : 1), root);
    Row& mid = rows[first_row_of_cluster[spine / 2]];
    auto at = std::find(mid.cells.begin(), mid.cells.end(), leaves[spine / 2]);
    mid.cells.insert(at + 1, beside.begin(), beside.end());
    for (size_t e = 0; e < ends.size(); ++e) {
      if (e % 2 == 0) {
        mid.cells.push_back(ends[e]);
      } else {
        mid.cells.insert(mid.cells.begin(), ends[e]);
        mid.offset += width_sites.at(insts[ends[e]].cell);
      }
    }
  }
  Floorplan f;
  f.name = macro_module_name(m.core);
  f.rows = static_cast<int>(rows.size());
  // Every row is shifted so that its column lies at one x: the leaf buffers stack above each other, the root beside
  // the middle one reaches each of them by a vertical run.
  int left_max = 0, right_max = 0;
  for (const auto& row : rows) {
    f.row_sites.push_back(width_of(row.cells));
    left_max = std::max(left_max, row.offset);
    right_max = std::max(right_max, f.row_sites.back() - row.offset);
  }
  f.width_sites = left_max + right_max;
  f.width = f.width_sites * tpl.site_width;
  f.height = f.rows * tpl.height;
  std::map<int, std::pair<Coord, Coord>> centre;  // instance -> cell centre
  for (int r = 0; r < f.rows; ++r) {
    int site = left_max - rows[r].offset;
    for (int k : rows[r].cells) {
      PlacedInstance p{insts[k].name, insts[k].cell, r, site, width_sites.at(insts[k].cell), r % 2 == 1};
      centre[k] = {(site * 2 + p.width_sites) * tpl.site_width / 2, r * tpl.height + tpl.height / 2};
      site += p.width_sites;
      f.cells.push_back(p);
    }
  }
  auto dist = [&](int a, int b) {
    return std::llabs(centre[a].first - centre[b].first) + std::llabs(centre[a].second - centre[b].second);
  };
  const int root = index.at("u_c0_0");
  bool first_leaf = true, first_load = true;
  for (int c = 0; c < spine; ++c) {
    const Coord d = dist(root, leaves[c]);
    f.root_leaf_min = first_leaf ? d : std::min(f.root_leaf_min, d);
    f.root_leaf_max = first_leaf ? d : std::max(f.root_leaf_max, d);
    first_leaf = false;
    for (int k = 0; k < count; ++k)
      if (k != leaves[c] && cluster[k] == c && pin_net(insts[k], "CK")) {
        const Coord e = dist(leaves[c], k);
        f.leaf_load_min = first_load ? e : std::min(f.leaf_load_min, e);
        f.leaf_load_max = first_load ? e : std::max(f.leaf_load_max, e);
        first_load = false;
      }
  }
  std::map<std::string, std::vector<int>> nets;
  for (int k = 0; k < count; ++k)
    for (const auto& [p, n] : insts[k].pins) nets[n].push_back(k);
  for (const auto& [n, ks] : nets) {
    Coord x0 = 0, x1 = 0, y0 = 0, y1 = 0;
    bool first = true;
    for (int k : ks) {
      const auto [x, y] = centre[k];
      x0 = first ? x : std::min(x0, x), x1 = first ? x : std::max(x1, x);
      y0 = first ? y : std::min(y0, y), y1 = first ? y : std::max(y1, y);
      first = false;
    }
    f.hpwl += (x1 - x0) + (y1 - y0);
  }
  return f;
}

namespace {
std::string um(Coord nm) {
  std::ostringstream s;
  s.setf(std::ios::fixed);
  s.precision(2);
  s << static_cast<double>(nm) / 1000.0;
  return s.str();
}
}  // namespace

std::string emit_floorplan_report(const Floorplan& f) {
  std::ostringstream r;
  r << "macro " << f.name << "\nrows " << f.rows << "\nwidth_sites " << f.width_sites << "\nwidth_um " << um(f.width)
    << "\nheight_um " << um(f.height) << "\narea_um2 " << um(f.width * f.height / 1000) << "\n";
  for (const auto& c : f.reserved) r << "reserved " << c << " (no layout yet: an empty slot of the given width)\n";
  for (int row = 0; row < f.rows; ++row) {
    r << "row " << row << (row % 2 ? " MX" : " R0") << " used_sites " << f.row_sites[row] << " :";
    for (const auto& c : f.cells)
      if (c.row == row) r << " " << c.name << "(" << c.cell << "@" << c.site << ")";
    r << "\n";
  }
  r << "clock_root_to_leaf_um " << um(f.root_leaf_min) << " .. " << um(f.root_leaf_max) << "\nclock_leaf_to_load_um "
    << um(f.leaf_load_min) << " .. " << um(f.leaf_load_max) << "\nhpwl_um " << um(f.hpwl) << "\n";
  return r.str();
}

std::string emit_floorplan_def(const Floorplan& f, const PrbsMacro& m) {
  const auto& tpl = tech::cml_template();
  std::ostringstream d;
  d << "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN " << f.name << " ;\nUNITS DISTANCE MICRONS 1000 ;\n"
    << "DIEAREA ( 0 0 ) ( " << f.width << " " << f.height << " ) ;\n";
  for (int r = 0; r < f.rows; ++r)
    d << "ROW row_" << r << " " << tpl.site_name << " 0 " << r * tpl.height << " " << (r % 2 ? "FS" : "N") << " DO "
      << f.width_sites << " BY 1 STEP " << tpl.site_width << " 0 ;\n";
  d << "COMPONENTS " << f.cells.size() << " ;\n";
  for (const auto& c : f.cells)
    d << "- " << c.name << " " << c.cell << " + PLACED ( " << c.site * tpl.site_width << " " << c.row * tpl.height
      << " ) " << (c.flipped ? "FS" : "N") << " ;\n";
  d << "END COMPONENTS\n";
  std::map<std::string, std::vector<std::pair<std::string, std::string>>> nets;
  for (const auto& i : m.instances) {
    for (const auto& [p, n] : i.pins) nets[n].emplace_back(i.name, p);
    if (i.vb_domain >= 0) nets["VB" + std::to_string(i.vb_domain)].emplace_back(i.name, "VB");
  }
  d << "NETS " << nets.size() << " ;\n";
  for (const auto& [n, conns] : nets) {
    d << "- " << n;
    for (const auto& [inst, pin] : conns) d << " ( " << inst << " " << pin << " )";
    d << " ;\n";
  }
  d << "END NETS\nEND DESIGN\n";
  return d.str();
}

Library floorplan_gds(const Floorplan& f) {
  const auto& tpl = tech::cml_template();
  Library lib;
  lib.name = f.name;
  Structure top;
  top.name = f.name;
  top.shapes.push_back({tech::layer::prBoundary, Box{0, 0, f.width, f.height}});
  for (const auto& c : f.cells) {
    StructureRef ref;
    ref.structure = c.cell;
    ref.x = c.site * tpl.site_width;
    ref.y = c.flipped ? (c.row + 1) * tpl.height : c.row * tpl.height;
    ref.mirror_x = c.flipped;
    top.refs.push_back(ref);
  }
  lib.structures.push_back(top);
  return lib;
}

}  // namespace rulegrid::prbs
