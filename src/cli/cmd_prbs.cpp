// rulegrid prbs: parallel PRBS generators from T^q over GF(2) (issue 4).
//   rulegrid prbs --q N [--q M ...] [--poly x^7+x^6+1] [--out DIR]   netlists into DIR/q<N>/ (default build/prbs)
//   rulegrid prbs [--q N ...] --report FILE                            the counts report (default q = 2, 4, 8)
//   --macro [--cells DIR]: also the macro netlists (rg_prbs7_q<N>_macro.v / .cdl / .summary, tb_macro_params.vh)
//     and the macro section of the report; DIR (default cells) holds <cell>/<cell>.cdl of every cell the macro uses.
//   --route [--pair-discount F (default 0.5)] [--drop-net NET] [--budgets DIR [--em-scale F]]: --budgets: the current check of the macro's wiring against
//     DIR/<cell>/<cell>.budget (em_* lines of .route; exit 3 when it fails); also the placed and routed macro (rg_prbs7_q<N>_macro.routed.gds: top with SREFs, routing,
//     power; .lef; .route: router time, wirelength, vias, pair lengths); --drop-net: a damaged copy without NET's route.
//   --place [--rows-per-cluster N] [--reserve CELL=SITES ...]: also the floorplan (rg_prbs7_q<N>_macro.place, .def, .gds: top with SREFs);
//     widths from DIR/<cell>/<cell>.sym; --reserve gives a cell without a layout an empty slot (named in .place).
#include <filesystem>
#include <iostream>
#include <cstdlib>
#include <map>

#include "cli/command_registry.hpp"
#include "macro/macro_layout.hpp"
#include "prbs/floorplan.hpp"
#include "prbs/macro.hpp"
#include "prbs/parallel.hpp"
#include "util/atomic_file.hpp"
#include "writers/gds_writer.hpp"
#include "util/errors.hpp"

namespace {

int run_prbs(const std::vector<std::string>& args) {
  using namespace rulegrid;
  using namespace rulegrid::prbs;
  std::vector<int> qs;
  std::string poly_text = "x^7+x^6+1";
  int poly_position = 0;
  std::string out_dir = "build/prbs";
  std::string report;
  bool macro = false;
  std::string cells_dir = "cells";
  bool place = false;
  int rows_per_cluster = 2;
  std::map<std::string, int> reserve;
  bool route_macro = false;
  std::string drop_net;
  std::string budgets_dir;
  double em_scale = 1.0;
  double pair_discount = 0.5;
  for (size_t i = 0; i < args.size(); ++i) {
    const std::string& a = args[i];
    const int position = static_cast<int>(i) + 2;  // argv index: rulegrid prbs ...
    auto value = [&]() -> std::string {
      if (i + 1 >= args.size() || args[i + 1].rfind("--", 0) == 0) throw InputError("<command line>", position, a + " needs a value");
      return args[++i];
    };
    if (a == "--q") {
      qs.push_back(parse_q(value(), "<command line> --q", position + 1));
    } else if (a == "--poly") {
      poly_text = value();
      poly_position = position + 1;
    } else if (a == "--out") {
      out_dir = value();
    } else if (a == "--report") {
      report = value();
    } else if (a == "--macro") {
      macro = true;
    } else if (a == "--cells") {
      cells_dir = value();
    } else if (a == "--place") {
      place = true;
    } else if (a == "--rows-per-cluster") {
      const std::string v = value();
      if (v.size() != 1 || v[0] < '1' || v[0] > '4')
        throw InputError("<command line>", position + 1, "--rows-per-cluster '" + v + "': expected 1 to 4");
      rows_per_cluster = v[0] - '0';
    } else if (a == "--route") {
      route_macro = true;
    } else if (a == "--drop-net") {
      drop_net = value();
    } else if (a == "--budgets") {
      budgets_dir = value();
    } else if (a == "--pair-discount") {
      const std::string v = value();
      char* end = nullptr;
      pair_discount = std::strtod(v.c_str(), &end);
      if (v.empty() || *end != '\0' || !(pair_discount > 0) || pair_discount > 1)
        throw InputError("<command line>", position + 1, "--pair-discount '" + v + "': expected a number in (0, 1]");
    } else if (a == "--em-scale") {
      const std::string v = value();
      char* end = nullptr;
      em_scale = std::strtod(v.c_str(), &end);
      if (v.empty() || *end != '\0' || !(em_scale > 0) || em_scale > 1000)
        throw InputError("<command line>", position + 1, "--em-scale '" + v + "': expected a number above 0 (at most 1000)");
    } else if (a == "--reserve") {
      const std::string v = value();
      const auto eq = v.find('=');
      const std::string n = eq == std::string::npos ? "" : v.substr(eq + 1);
      if (eq == std::string::npos || n.empty() || n.size() > 4 ||
          n.find_first_not_of("0123456789") != std::string::npos || std::stoi(n) < 1)
        throw InputError("<command line>", position + 1, "--reserve '" + v + "': expected CELL=SITES (SITES 1 to 9999)");
      reserve[v.substr(0, eq)] = std::stoi(n);
    } else {
      throw InputError("<command line>", position,
                       "unknown argument '" + a + "' (usage: rulegrid prbs --q N [--poly P] [--out DIR] [--report FILE] [--macro [--cells DIR]])");
    }
  }
  const Polynomial poly = parse_polynomial(poly_text, "<command line> --poly", poly_position);
  if (qs.empty()) {
    if (report.empty()) throw InputError("<command line>", 1, "prbs: give --q N (power of two, 2 to 64) or --report FILE");
    qs = {2, 4, 8};
  }
  std::vector<ParallelPrbs> generators;
  for (int q : qs) generators.push_back(build_parallel_prbs(poly, q));
  std::map<std::string, CellInterface> cells;
  std::vector<PrbsMacro> macros;
  if (place && !macro) throw InputError("<command line>", 1, "--place needs --macro");
  if (route_macro && !place) throw InputError("<command line>", 1, "--route needs --macro --place");
  if (!drop_net.empty() && !route_macro) throw InputError("<command line>", 1, "--drop-net needs --route");
  if (macro) {
    for (const auto& c : macro_cells()) cells[c] = read_cell_cdl(cells_dir + "/" + c + "/" + c + ".cdl", c);
    for (const auto& g : generators) macros.push_back(build_prbs_macro(g, cells));
  }
  if (!report.empty()) {
    write_file_atomically(report, emit_report(generators, macro ? " --macro" : "") + emit_macro_report(macros));
    std::cout << "prbs: wrote " << report << "\n";
    return 0;
  }
  for (const auto& g : generators) {
    const std::string dir = out_dir + "/q" + std::to_string(g.q);
    std::filesystem::create_directories(dir);
    write_file_atomically(dir + "/" + module_name(g) + ".v", emit_verilog(g));
    write_file_atomically(dir + "/tb_params.vh", emit_tb_params(g));
    std::cout << "prbs: q=" << g.q << " DFFs=" << g.dffs.size() << " XORs=" << g.xors.size()
              << " max_fanout=" << g.max_fanout << " -> " << dir << "/" << module_name(g) << ".v\n";
  }
  bool em_failed = false;
  for (const auto& m : macros) {
    const std::string dir = out_dir + "/q" + std::to_string(m.core.q);
    const std::string base = dir + "/" + macro_module_name(m.core);
    write_files_together({{base + ".v", emit_macro_verilog(m)},
                          {base + ".cdl", emit_macro_spice(m, cells)},
                          {base + ".summary", emit_macro_summary(m)},
                          {dir + "/tb_macro_params.vh", emit_macro_tb_params(m)}});
    if (place) {
      std::map<std::string, int> widths;
      std::vector<std::string> reserved;
      for (const auto& c : macro_cells()) {
        auto r = reserve.find(c);
        if (r != reserve.end()) {
          widths[c] = r->second;
          reserved.push_back(c + " " + std::to_string(r->second) + " sites");
        } else {
          widths[c] = read_sym_width(cells_dir + "/" + c + "/" + c + ".sym");
        }
      }
      Floorplan f = place_prbs_macro(m, widths, rows_per_cluster);
      f.reserved = reserved;
      write_files_together({{base + ".place", emit_floorplan_report(f)}, {base + ".def", emit_floorplan_def(f, m)}});
      write_gds(base + ".gds", floorplan_gds(f));
      if (route_macro) {
        macro::MacroLayoutOptions mo;
        mo.cells_dir = cells_dir;
        for (const auto& [c, n] : reserve) mo.reserved.push_back(c);
        mo.drop_net = drop_net;
        mo.budgets_dir = budgets_dir;
        mo.em_scale = em_scale;
        mo.pair_discount = pair_discount;
        std::string rbase = drop_net.empty() ? base : base + ".drop_" + drop_net;
        if (em_scale != 1.0) rbase += ".em_x" + std::to_string(static_cast<int>(em_scale));
        const macro::MacroLayout ml = macro::build_macro_layout(f, m, cells, mo);
        write_files_together({{rbase + ".route", ml.report}, {rbase + ".lef", ml.lef}});
        write_gds(rbase + ".routed.gds", ml.gds);
        std::cout << "prbs: routed q=" << m.core.q << " " << ml.stats.nets << " nets in " << ml.stats.router_seconds
                  << " s (" << ml.stats.iterations << " iterations) -> " << rbase << ".{routed.gds,lef,route}\n";
        if (ml.stats.em_run) {
          std::cout << "prbs: macro em " << (ml.stats.em_pass ? "PASS" : "FAIL") << " (" << ml.stats.em_failures
                    << " failing; em_* lines in " << rbase << ".route)\n";
          if (!ml.stats.em_pass) em_failed = true;
        }
      }
      std::cout << "prbs: floorplan q=" << m.core.q << " " << f.rows << " rows x " << f.width_sites << " sites -> "
                << base << ".{place,def,gds}\n";
    }
    std::cout << "prbs: macro q=" << m.core.q << " lanes=" << m.lanes << " instances=" << m.instances.size()
              << " clock depth=" << m.clock_depth << " bias cells=" << m.domain_fingers.size() << " -> " << base
              << ".{v,cdl}\n";
  }
  return em_failed ? 3 : 0;
}

const rulegrid::cli::RegisterCommand registration(
    "prbs", "parallel PRBS generator netlists and report from T^q over GF(2)", run_prbs);

}  // namespace
