// Unit tests for src/prbs: GF(2) algebra, T^q, the period of T, the parallel construction and the
// command-line parsers. Every check has a negative case next to it, so each one can fail.
#include <algorithm>
#include <cstdint>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "unit_check.hpp"
#include "prbs/gf2.hpp"
#include "prbs/floorplan.hpp"
#include "prbs/macro.hpp"
#include "tech/macro_rules.hpp"
#include "prbs/paper_table1.hpp"
#include "prbs/parallel.hpp"
#include "util/errors.hpp"

using namespace rulegrid;
using namespace rulegrid::prbs;


template <class F>
static std::string input_error_of(F f) {
  try {
    f();
  } catch (const InputError& e) {
    return e.what();
  } catch (const std::exception& e) {
    return std::string("OTHER: ") + e.what();
  }
  return "";
}

static bool contains(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

int main() {
  const Polynomial p7 = parse_polynomial("x^7+x^6+1");
  const Gf2Matrix t = transition_matrix(p7);
  CHECK(t.rows() == 7 && t.cols() == 7);
  CHECK(t(0, 5) == 1 && t(0, 6) == 1 && t(0, 0) == 0);  // r1 <= r6 ^ r7
  for (int i = 1; i < 7; ++i) CHECK(t(i, i - 1) == 1);    // shift
  CHECK(t.sum() == 8);

  // T^q by square-and-multiply against repeated multiplication, and entries stay in {0,1}.
  for (std::uint64_t q : {0, 1, 2, 3, 4, 7, 8, 16, 33, 64, 126, 127, 200}) {
    const Gf2Matrix fast = gf2_power(t, q), slow = gf2_power_naive(t, q);
    CHECK(fast == slow);
    CHECK((fast.array() >= 0).all() && (fast.array() <= 1).all());
  }
  // Negative: a single flipped entry is noticed by the same comparison.
  {
    Gf2Matrix wrong = gf2_power(t, 8);
    wrong(3, 4) ^= 1;
    CHECK(!(wrong == gf2_power_naive(t, 8)));
  }
  // Period: T^127 = I and no smaller power (by stepping and by the prime-factor method).
  CHECK(gf2_is_identity(gf2_power(t, 127)));
  for (std::uint64_t k = 1; k < 127; ++k) CHECK(!gf2_is_identity(gf2_power(t, k)));
  CHECK(gf2_order_by_stepping(t, 1000) == 127);
  CHECK(gf2_order_dividing(t, 127) == 127);
  // Negative: x^7 + 1 (a pure rotation) has period 7, and the checks say so.
  {
    Gf2Matrix rot = Gf2Matrix::Zero(7, 7);
    rot(0, 6) = 1;
    for (int i = 1; i < 7; ++i) rot(i, i - 1) = 1;
    CHECK(gf2_order_by_stepping(rot, 1000) == 7);
    CHECK(!gf2_is_identity(gf2_power(rot, 127)));
    CHECK(gf2_order_dividing(rot, 127) == 0);
  }
  CHECK(prime_factors(32767) == (std::vector<std::uint64_t>{7, 31, 151}));

  // The serial sequence from T agrees with the recurrence s[t] = s[t-6] ^ s[t-7] and is balanced.
  {
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += sequence_bit(p7, i);
    CHECK(ones == 64);
    for (int i = 7; i < 300; ++i)
      CHECK(sequence_bit(p7, i) == (sequence_bit(p7, i - 6) ^ sequence_bit(p7, i - 7)));
    for (int i = 0; i < 7; ++i) CHECK(sequence_bit(p7, i) == 1);  // all-ones seed
  }

  // Parallel generators: every DFF's next value is what its D input computes, for every phase.
  for (int q : {2, 4, 8, 16}) {
    const ParallelPrbs g = build_parallel_prbs(p7, q);
    CHECK(static_cast<int>(g.dffs.size()) >= std::max(7, q));
    CHECK(g.tq == gf2_power_naive(t, q));
    for (int i = 0; i < q; ++i) CHECK(g.dffs[i].output == i && g.dffs[i].phase == i);
    for (int k = 0; k < 140; ++k) {  // parallel clock k
      for (const PrbsDff& d : g.dffs) {
        const int next = sequence_bit(p7, static_cast<std::int64_t>(q) * (k + 1) + d.phase);
        int computed;
        if (d.wire_from >= 0) {
          computed = sequence_bit(p7, static_cast<std::int64_t>(q) * k + g.dffs[d.wire_from].phase);
        } else {
          const PrbsXor& x = g.xors[d.xor_index];
          computed = sequence_bit(p7, static_cast<std::int64_t>(q) * k + g.dffs[x.a].phase) ^
                     sequence_bit(p7, static_cast<std::int64_t>(q) * k + g.dffs[x.b].phase);
        }
        CHECK(next == computed);
      }
    }
    // Fanout as reported equals the loads counted from the structure.
    std::vector<int> loads(g.dffs.size(), 0);
    for (const auto& d : g.dffs)
      if (d.wire_from >= 0) ++loads[d.wire_from];
    for (const auto& x : g.xors) ++loads[x.a], ++loads[x.b];
    CHECK(loads == g.fanout);
    int mx = 0;
    for (int l : loads) mx = std::max(mx, l);
    CHECK(mx == g.max_fanout);
    CHECK(static_cast<int>(g.xors.size()) >= q);  // every output phase is its own run, each ends in an XOR
    // Deterministic: a second build gives the same netlist.
    CHECK(emit_verilog(g) == emit_verilog(build_parallel_prbs(p7, q)));
  }
  // q = 2, 4 match or beat the paper's parallel column (cited values, src/prbs/paper_table1.hpp).
  for (int q : {2, 4}) {
    const ParallelPrbs g = build_parallel_prbs(p7, q);
    const PaperTable1Row* row = paper_table1_row(p7.text, q);
    CHECK(row != nullptr);
    if (!row) continue;
    CHECK(static_cast<int>(g.dffs.size()) <= row->parallel_dffs);
    CHECK(static_cast<int>(g.xors.size()) <= row->parallel_xors);
    CHECK(g.max_fanout <= row->parallel_max_fanout);
  }
  // The same method on the paper's 2^15-1 rows: DFFs and XORs match the parallel column.
  {
    const Polynomial p15 = parse_polynomial("x^15+x^14+1");
    for (int q : {2, 4, 8, 16}) {
      const ParallelPrbs g = build_parallel_prbs(p15, q);
      const PaperTable1Row* row = paper_table1_row(p15.text, q);
      CHECK(row && static_cast<int>(g.dffs.size()) == row->parallel_dffs);
      CHECK(row && static_cast<int>(g.xors.size()) == row->parallel_xors);
    }
  }

  // Bad input: clear InputErrors naming the argument.
  CHECK(contains(input_error_of([] { parse_q("3", "--q", 3); }), "--q:3: q = 3 is not a power of two"));
  CHECK(contains(input_error_of([] { parse_q("128"); }), "out of range"));
  CHECK(contains(input_error_of([] { parse_q("65"); }), "out of range"));
  CHECK(contains(input_error_of([] { parse_q("1"); }), "out of range"));
  CHECK(contains(input_error_of([] { parse_q("-4"); }), "not a whole number"));
  CHECK(contains(input_error_of([] { parse_q(""); }), "not a whole number"));
  CHECK(contains(input_error_of([] { parse_polynomial("x^7+x^5+1"); }), "unknown polynomial 'x^7+x^5+1'"));
  CHECK(contains(input_error_of([] { parse_polynomial("x^7+x^6"); }), "constant term"));
  CHECK(contains(input_error_of([] { parse_polynomial("x^6+x^7+1"); }), "strictly decrease"));
  CHECK(contains(input_error_of([] { parse_polynomial("x^7+x^6+1+"); }), "polynomial"));
  CHECK(contains(input_error_of([] { parse_polynomial("banana"); }), "cannot read term"));
  // Good input parses (so the error checks above are not vacuous).
  CHECK(input_error_of([] { parse_q("64"); }).empty());
  CHECK(input_error_of([] { parse_polynomial(" X^7 + x^6 + 1 "); }).empty());
  CHECK(parse_q("8") == 8);

  // The macro (synthetic CDLs in tests/cases/prbs/cells: port lists and VB-gated fingers only).
  {
    std::map<std::string, CellInterface> cells;
    for (const auto& c : macro_cells()) cells[c] = read_cell_cdl("tests/cases/prbs/cells/" + c + "/" + c + ".cdl", c);
    CHECK(cells["rg_dff_1"].tail_fingers == 40);      // ng x m of the VB-gated device only (MX has gate A)
    CHECK(cells["rg_bias_1"].tail_fingers == 0);
    CHECK(cells["rg_mux2_1"].ports.size() == 11 && cells["rg_mux2_1"].ports[4] == "CK");
    const auto& rules = tech::macro_rules();
    for (int q : {2, 4, 8}) {
      const PrbsMacro m = build_prbs_macro(build_parallel_prbs(p7, q), cells);
      CHECK(m.lanes == q / 2);
      CHECK(m.cell_counts.at("rg_mux2_1") == q / 2 && m.cell_counts.at("rg_bufo50_1") == q / 2);
      CHECK(m.cell_counts.at("rg_term50_1") == q / 2 + 1);
      const int n = static_cast<int>(m.core.dffs.size());
      const int regs = static_cast<int>(m.detector_registers.size());
      // Registers: every level of groups (at most chain_max + 1 inputs each) is registered, down to one group.
      int want_regs = 0;
      for (int width = n; width > rules.startup_and_chain_max + 1;) {
        width = (width + rules.startup_and_chain_max) / (rules.startup_and_chain_max + 1);
        want_regs += width;
      }
      CHECK(regs == want_regs);
      if (rules.startup_and_chain_max == 1) CHECK(regs == 6);                    // 7 or 8 inputs: 4 + 2 registers
      CHECK(m.cell_counts.at("rg_dff_1") == n + 1 + regs);                        // core + flag + detector registers
      CHECK(m.cell_counts.at("rg_and2_1") == n - 1);                              // detector tree
      CHECK(m.cell_counts.at("rg_xor2_1") == static_cast<int>(m.core.xors.size()) + 1);
      // Clock tree: fanout within the rule; every clock load is driven by a buffer of the last level (same depth).
      CHECK(m.clock_max_fanout <= rules.clock_buffer_fanout && m.clock_max_fanout >= 2);
      CHECK(m.clock_loads == n + 1 + regs + q / 2);
      // Who drives each net (output pins Z, Q of the detector's cells).
      std::map<std::string, const MacroInstance*> driver;
      for (const auto& i : m.instances)
        for (const auto& [pin, net] : i.pins)
          if (pin == "Z" || pin == "ZN" || pin == "Q" || pin == "QN") driver[net] = &i;
      // No chain of more than startup_and_chain_max ANDs between two flip-flops: follow every AND's A input back.
      int max_depth = 0;
      for (const auto& i : m.instances) {
        if (i.cell != "rg_and2_1") continue;
        int depth = 1;
        std::string a = i.pins[0].second;
        for (bool more = true; more;) {
          more = false;
          for (const auto& j : m.instances)
            if (j.cell == "rg_and2_1" && j.pins[4].second == a) {
              ++depth;
              a = j.pins[0].second;
              more = true;
            }
        }
        CHECK(depth <= rules.startup_and_chain_max);
        max_depth = std::max(max_depth, depth);
        // Both inputs of every AND come from a flip-flop when one AND is the most between two of them.
        if (rules.startup_and_chain_max == 1)
          for (int p : {0, 1, 2, 3}) CHECK(driver.count(i.pins[p].second) && driver.at(i.pins[p].second)->cell == "rg_dff_1");
      }
      CHECK(max_depth == rules.startup_and_chain_max);  // the walk sees the longest chain
      // Every core DFF's complement reaches the flag DFF's D through the same number of detector registers (all
      // partial products of the final AND describe the same state). Walk forward from each core output.
      {
        const MacroInstance* flag = nullptr;
        for (const auto& i : m.instances)
          if (i.name == "u_df") flag = &i;
        CHECK(flag != nullptr);
        std::set<int> reg_counts;
        std::function<void(const std::string&, int)> walk = [&](const std::string& net, int r) {
          for (const auto& i : m.instances) {
            if (i.role != "startup") continue;
            bool uses = false;
            for (int p : {0, 1, 2, 3})
              if (i.cell == "rg_and2_1" && i.pins[p].second == net) uses = true;
            if (i.cell == "rg_dff_1" && (i.pins[0].second == net || i.pins[1].second == net)) uses = true;
            if (!uses) continue;
            if (&i == flag) reg_counts.insert(r);
            else if (i.cell == "rg_and2_1") walk(i.pins[4].second, r);
            else if (i.cell == "rg_dff_1") walk(i.pins[2].second, r + 1);
          }
        };
        for (int k = 0; k < n; ++k) walk("sn[" + std::to_string(k) + "]", 0);
        CHECK(reg_counts.size() == 1);
        if (rules.startup_and_chain_max == 1) CHECK(reg_counts.size() == 1 && *reg_counts.begin() == 2);
      }
      const std::string leaf = "ck" + std::to_string(m.clock_depth - 1) + "_";
      int loads = 0;
      for (const auto& i : m.instances)
        for (const auto& [pin, net] : i.pins)
          if (pin == "CK") {
            ++loads;
            CHECK(net.rfind(leaf, 0) == 0);
          }
      CHECK(loads == m.clock_loads);
      // Bias: every domain within the rule, all fingers counted once.
      int sum = 0;
      for (int f : m.domain_fingers) {
        CHECK(f <= rules.bias_max_tail_fingers);
        sum += f;
      }
      CHECK(sum == m.total_tail_fingers);
      CHECK(static_cast<int>(m.domain_fingers.size()) == m.cell_counts.at("rg_bias_1"));
      if (q == 8) CHECK(m.domain_fingers.size() == 2);  // 1206 synthetic fingers > 1024
      // The CDL names every port of every cell; the Verilog instantiates no cell without a model.
      const std::string cdl = emit_macro_spice(m, cells);
      CHECK(contains(cdl, "Xu_b0 VB0 VDD VSS rg_bias_1"));
      CHECK(contains(emit_macro_verilog(m), "// rg_bias_1 u_b0"));
    }
    // Negative: a missing port in a cell's CDL is named with the file.
    {
      auto broken = cells;
      broken["rg_mux2_1"].ports.erase(broken["rg_mux2_1"].ports.begin() + 4);  // no CK
      CHECK(contains(input_error_of([&] { build_prbs_macro(build_parallel_prbs(p7, 4), broken); }),
                     "rg_mux2_1.cdl:0: .SUBCKT rg_mux2_1 has no port CK"));
    }
    // Floorplan: every instance placed once, no overlap in a row, inside the outline, leaf buffers in one column.
    for (int q : {2, 4, 8})
    for (int per : {1, 2}) {
      const PrbsMacro m = build_prbs_macro(build_parallel_prbs(p7, q), cells);
      std::map<std::string, int> widths;
      for (const auto& c : macro_cells())
        widths[c] = c == "rg_bias_1" ? 60 : read_sym_width("tests/cases/prbs/cells/" + c + "/" + c + ".sym");
      const Floorplan f = place_prbs_macro(m, widths, per);
      CHECK(f.cells.size() == m.instances.size());
      std::set<std::string> names;
      int leaf_site = -1;
      bool one_column = true;
      for (const auto& c : f.cells) {
        names.insert(c.name);
        CHECK(c.site >= 0 && c.site + c.width_sites <= f.width_sites && c.row >= 0 && c.row < f.rows);
        CHECK(c.flipped == (c.row % 2 == 1));
        if (c.name.rfind("u_c" + std::to_string(m.clock_depth - 1) + "_", 0) == 0) {
          if (leaf_site < 0) leaf_site = c.site;
          one_column = one_column && c.site == leaf_site;
        }
        for (const auto& o : f.cells)
          if (&o != &c && o.row == c.row) CHECK(o.site + o.width_sites <= c.site || c.site + c.width_sites <= o.site);
      }
      CHECK(names.size() == m.instances.size());
      CHECK(one_column);
      // A row's VB track is one net: every cell of a row is in one bias domain.
      std::map<int, std::set<int>> domains_of_row;
      std::map<std::string, int> domain_of;
      for (const auto& i : m.instances) domain_of[i.name] = i.vb_domain;
      for (const auto& c : f.cells)
        if (domain_of[c.name] >= 0) domains_of_row[c.row].insert(domain_of[c.name]);
      for (const auto& [row, ds] : domains_of_row) CHECK(ds.size() == 1);
      CHECK(f.rows <= per * m.clock_level_sizes.back() && f.rows > (per - 1) * m.clock_level_sizes.back());
      CHECK(contains(emit_floorplan_def(f, m), "COMPONENTS " + std::to_string(m.instances.size()) + " ;"));
    }
    CHECK(contains(input_error_of([] { read_sym_width("tests/cases/prbs/bad/nowidth.sym"); }), "nowidth.sym:0: no 'width"));
    CHECK(contains(input_error_of([] { read_sym_width("tests/cases/prbs/bad/badwidth.sym"); }),
                   "badwidth.sym:3: width must be a whole number"));
    CHECK(read_sym_width("tests/cases/prbs/cells/rg_dff_1/rg_dff_1.sym") == 207);
    CHECK(contains(input_error_of([] { read_cell_cdl("tests/cases/prbs/none.cdl", "rg_dff_1"); }),
                   "tests/cases/prbs/none.cdl:0: cannot read"));
    CHECK(contains(input_error_of([] { read_cell_cdl("tests/cases/prbs/bad/rg_dff_1_badng.cdl", "rg_dff_1"); }),
                   "rg_dff_1_badng.cdl:3: ng='two' is not a whole number"));
    CHECK(contains(input_error_of([] { read_cell_cdl("tests/cases/prbs/bad/rg_dff_1_nosubckt.cdl", "rg_dff_1"); }),
                   "no .SUBCKT rg_dff_1"));
  }

  return unit_check::finish("test_prbs");
}
