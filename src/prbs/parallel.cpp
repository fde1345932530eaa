#include "prbs/parallel.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <unordered_map>

#include "prbs/paper_table1.hpp"
#include "util/errors.hpp"

namespace rulegrid::prbs {

const std::vector<std::string>& known_polynomials() {
  static const std::vector<std::string> known = {"x^7+x^6+1", "x^15+x^14+1"};
  return known;
}

namespace {

std::string join_known() {
  std::string s;
  for (const auto& p : known_polynomials()) s += (s.empty() ? "" : ", ") + p;
  return s;
}

// Parses a decimal integer made only of digits (no sign, no spaces); false if not.
bool parse_digits(const std::string& text, long long& value) {
  if (text.empty() || text.size() > 9) return false;
  value = 0;
  for (char c : text) {
    if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    value = value * 10 + (c - '0');
  }
  return true;
}

std::uint64_t mod_period(std::int64_t phase, std::uint64_t period) {
  const auto p = static_cast<std::int64_t>(period);
  return static_cast<std::uint64_t>(((phase % p) + p) % p);
}

int parity(std::uint64_t x) { return __builtin_popcountll(x) & 1; }

// Row e_n^T T^d of the serial output: which register bits at clock k make up s[k + d].
class RowTable {
 public:
  RowTable(const Gf2Matrix& t, const Gf2Matrix& tq, std::uint64_t period)
      : t_(t), tq_(tq), period_(period) {}
  std::uint64_t row(std::int64_t phase) { return lookup(phase).first; }
  // Row of the value this phase takes one parallel clock later, computed as row * T^q.
  std::uint64_t next_row(std::int64_t phase) { return lookup(phase).second; }

 private:
  std::pair<std::uint64_t, std::uint64_t> lookup(std::int64_t phase) {
    const std::uint64_t key = mod_period(phase, period_);
    auto found = cache_.find(key);
    if (found != cache_.end()) return found->second;
    const Gf2Row r = gf2_power(t_, key).row(t_.rows() - 1);
    const Gf2Row next = gf2_reduce(r * tq_);
    auto value = std::make_pair(gf2_pack_row(r), gf2_pack_row(next));
    cache_.emplace(key, value);
    return value;
  }
  Gf2Matrix t_, tq_;
  std::uint64_t period_;
  std::unordered_map<std::uint64_t, std::pair<std::uint64_t, std::uint64_t>> cache_;
};

struct Member {
  std::int64_t phase;
  int owner;  // output whose run this phase extends
  int step;   // phase = owner + step * q
};

struct Candidate {
  std::vector<Member> members;
  std::vector<int> wire_from;                 // -1: fed by an XOR
  std::vector<std::pair<int, int>> xor_pair;  // per member fed by an XOR
  std::vector<int> fanout;
  int xors = 0;
  int max_fanout = 0;
};

// Chooses one XOR pair per run end so that the largest fanout is smallest.
bool choose_pairs(const std::vector<int>& ends, const std::vector<std::vector<std::pair<int, int>>>& options,
                  std::vector<int>& fanout, std::vector<std::pair<int, int>>& chosen, int& max_fanout) {
  const int base = fanout.empty() ? 0 : *std::max_element(fanout.begin(), fanout.end());
  for (int limit = std::max(base, 1);; ++limit) {
    long budget = 200000;
    std::vector<int> fan = fanout;
    std::vector<std::pair<int, int>> pick(ends.size());
    std::function<bool(size_t)> dfs = [&](size_t k) -> bool {
      if (k == ends.size()) return true;
      for (const auto& [u, v] : options[k]) {
        if (--budget < 0) return false;
        if (fan[u] + 1 > limit || fan[v] + 1 > limit) continue;
        ++fan[u];
        ++fan[v];
        pick[k] = {u, v};
        if (dfs(k + 1)) return true;
        --fan[u];
        --fan[v];
      }
      return false;
    };
    if (dfs(0)) {
      fanout = fan;
      chosen = pick;
      max_fanout = limit;
      return true;
    }
    if (limit > static_cast<int>(fanout.size()) * 2 + 2) return false;
  }
}

bool evaluate(const std::vector<Member>& members, int q, std::uint64_t period, RowTable& rows, int xor_cap,
              Candidate& out) {
  const int n = static_cast<int>(members.size());
  std::unordered_map<std::uint64_t, int> by_key;
  std::unordered_map<std::uint64_t, int> by_row;
  std::vector<std::uint64_t> row(n);
  for (int i = 0; i < n; ++i) {
    by_key[mod_period(members[i].phase, period)] = i;
    row[i] = rows.row(members[i].phase);
    by_row[row[i]] = i;
  }
  Candidate c;
  c.members = members;
  c.wire_from.assign(n, -1);
  c.xor_pair.assign(n, {-1, -1});
  c.fanout.assign(n, 0);
  std::vector<int> ends;
  std::vector<std::vector<std::pair<int, int>>> options;
  for (int i = 0; i < n; ++i) {
    auto wire = by_key.find(mod_period(members[i].phase + q, period));
    if (wire != by_key.end()) {
      c.wire_from[i] = wire->second;
      ++c.fanout[wire->second];
      continue;
    }
    const std::uint64_t target = rows.next_row(members[i].phase);
    std::vector<std::pair<int, int>> pairs;
    for (int u = 0; u < n; ++u) {
      auto v = by_row.find(target ^ row[u]);
      if (v != by_row.end() && v->second > u) pairs.emplace_back(u, v->second);
    }
    if (pairs.empty()) return false;
    ends.push_back(i);
    options.push_back(std::move(pairs));
    if (static_cast<int>(ends.size()) > xor_cap) return false;
  }
  c.xors = static_cast<int>(ends.size());
  std::vector<std::pair<int, int>> chosen;
  if (!choose_pairs(ends, options, c.fanout, chosen, c.max_fanout)) return false;
  for (size_t k = 0; k < ends.size(); ++k) c.xor_pair[ends[k]] = chosen[k];
  out = std::move(c);
  return true;
}

}  // namespace

Polynomial parse_polynomial(const std::string& text, const std::string& where, int position) {
  std::string s;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) s += static_cast<char>(std::tolower(c));
  Polynomial poly;
  std::stringstream terms(s);
  std::string term;
  auto bad = [&](const std::string& why) {
    return InputError(where, position, "polynomial '" + text + "': " + why + " (expected e.g. x^7+x^6+1)");
  };
  if (s.empty()) throw bad("empty");
  while (std::getline(terms, term, '+')) {
    long long e = 0;
    if (term == "1") e = 0;
    else if (term == "x") e = 1;
    else if (term.size() > 2 && term.compare(0, 2, "x^") == 0 && parse_digits(term.substr(2), e)) {
    } else throw bad("cannot read term '" + term + "'");
    if (!poly.exponents.empty() && e >= poly.exponents.back()) throw bad("exponents must strictly decrease");
    poly.exponents.push_back(static_cast<int>(e));
  }
  if (s.back() == '+') throw bad("trailing '+'");
  if (poly.exponents.size() < 2 || poly.exponents.back() != 0) throw bad("needs a constant term 1 and a degree >= 1");
  for (size_t i = 0; i < poly.exponents.size(); ++i) {
    const int e = poly.exponents[i];
    poly.text += (i ? "+" : "") + (e == 0 ? std::string("1") : e == 1 ? std::string("x") : "x^" + std::to_string(e));
  }
  const auto& known = known_polynomials();
  if (std::find(known.begin(), known.end(), poly.text) == known.end())
    throw InputError(where, position, "unknown polynomial '" + poly.text + "' (known: " + join_known() + ")");
  return poly;
}

int parse_q(const std::string& text, const std::string& where, int position) {
  long long q = 0;
  if (!parse_digits(text, q)) throw InputError(where, position, "q '" + text + "' is not a whole number");
  if (q < 2 || q > 64) throw InputError(where, position, "q = " + text + " is out of range (2 to 64)");
  if ((q & (q - 1)) != 0)
    throw InputError(where, position,
                     "q = " + text + " is not a power of two (direct multiplexing uses a tree of 2:1 multiplexers)");
  return static_cast<int>(q);
}

Gf2Matrix transition_matrix(const Polynomial& poly) {
  const int n = poly.degree();
  Gf2Matrix t = Gf2Matrix::Zero(n, n);
  for (int e : poly.exponents)
    if (e > 0) t(0, e - 1) = 1;  // r1 <= XOR of the tapped stages
  for (int i = 1; i < n; ++i) t(i, i - 1) = 1;  // shift
  return t;
}

int sequence_bit(const Polynomial& poly, std::int64_t phase) {
  const Gf2Matrix t = transition_matrix(poly);
  const std::uint64_t period = (std::uint64_t{1} << poly.degree()) - 1;
  const Gf2Row r = gf2_power(t, mod_period(phase, period)).row(t.rows() - 1);
  return parity(gf2_pack_row(r));  // seed: every register bit 1
}

ParallelPrbs build_parallel_prbs(const Polynomial& poly, int q) {
  const int n = poly.degree();
  if (n > 62) throw std::runtime_error("degree above 62 is not supported");
  ParallelPrbs g;
  g.poly = poly;
  g.q = q;
  g.t = transition_matrix(poly);
  const std::uint64_t full = (std::uint64_t{1} << n) - 1;
  g.period = gf2_order_dividing(g.t, full);
  if (g.period != full)
    throw std::runtime_error("polynomial " + poly.text + " is not primitive: T has order " +
                             std::to_string(g.period) + ", not 2^" + std::to_string(n) + "-1");
  g.tq = gf2_power(g.t, static_cast<std::uint64_t>(q));
  RowTable rows(g.t, g.tq, g.period);

  // Every output phase i starts a run i, i+q, i+2q, ... (a chain of wired DFFs); the extra
  // dffs-q flip-flops extend these runs before (ext[2i]) or after (ext[2i+1]) the output.
  // A DFF whose successor phase is not held needs an XOR, so XORs >= runs; isolated extra runs would
  // only add XORs, hence the search is over run extensions only.
  auto search = [&](int dffs, int xor_cap, Candidate& best) {
    bool found = false;
    const int extra = dffs - q;
    std::vector<int> ext(2 * q, 0);
    std::function<void(int, int)> enumerate = [&](int slot, int left) {
      if (slot == 2 * q - 1) {
        ext[slot] = left;
        std::vector<Member> members;
        std::set<std::uint64_t> keys;
        for (int i = 0; i < q; ++i)
          for (int j = -ext[2 * i]; j <= ext[2 * i + 1]; ++j) {
            const std::int64_t phase = i + static_cast<std::int64_t>(j) * q;
            members.push_back({phase, i, j});
            keys.insert(mod_period(phase, g.period));
          }
        if (static_cast<int>(keys.size()) != dffs) return;
        ++g.candidates_examined;
        Candidate c;
        const int cap = found ? best.xors : xor_cap;
        if (!evaluate(members, q, g.period, rows, cap, c)) return;
        if (!found || c.xors < best.xors || (c.xors == best.xors && c.max_fanout < best.max_fanout)) {
          best = std::move(c);
          found = true;
        }
        return;
      }
      for (int take = 0; take <= left; ++take) {
        ext[slot] = take;
        enumerate(slot + 1, left - take);
      }
    };
    enumerate(0, extra);
    return found;
  };
  Candidate best;
  bool found = false;
  const int first_n = std::max(n, q);
  int dffs = first_n;
  for (; dffs <= first_n + 3 && !found; ++dffs) found = search(dffs, dffs, best);
  if (!found)
    throw std::runtime_error("no parallel structure with one 2-input XOR per DFF input found for " + poly.text +
                             ", q = " + std::to_string(q));
  const std::uint64_t examined = g.candidates_examined;
  {
    // What one more DFF would buy at the same XOR count (reported, not used).
    Candidate more;
    g.fanout_with_one_more_dff = search(dffs, best.xors, more) ? more.max_fanout : -1;
  }
  g.candidates_examined = examined;

  // Order: outputs by phase, then the others by (run, step).
  const int count = static_cast<int>(best.members.size());
  std::vector<int> order(count);
  for (int i = 0; i < count; ++i) order[i] = i;
  auto is_output = [&](int i) { return best.members[i].step == 0; };
  std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
    const auto& ma = best.members[a];
    const auto& mb = best.members[b];
    if (is_output(a) != is_output(b)) return is_output(a);
    if (ma.owner != mb.owner) return ma.owner < mb.owner;
    return ma.step < mb.step;
  });
  std::vector<int> new_index(count);
  for (int k = 0; k < count; ++k) new_index[order[k]] = k;
  g.dffs.resize(count);
  g.fanout.assign(count, 0);
  for (int k = 0; k < count; ++k) {
    const int old = order[k];
    PrbsDff& d = g.dffs[k];
    d.phase = best.members[old].phase;
    d.output = is_output(old) ? best.members[old].owner : -1;
    d.init = parity(rows.row(d.phase));  // all-ones seed
    g.fanout[k] = best.fanout[old];
    if (best.wire_from[old] >= 0) {
      d.wire_from = new_index[best.wire_from[old]];
    } else {
      PrbsXor x;
      x.a = new_index[best.xor_pair[old].first];
      x.b = new_index[best.xor_pair[old].second];
      if (x.a > x.b) std::swap(x.a, x.b);
      x.drives = k;
      d.xor_index = static_cast<int>(g.xors.size());
      g.xors.push_back(x);
    }
  }
  g.max_fanout = best.max_fanout;
  return g;
}

std::string module_name(const ParallelPrbs& g) {
  return "rg_prbs" + std::to_string(g.poly.degree()) + "_q" + std::to_string(g.q);
}

namespace {
std::string phase_text(std::int64_t phase, int q) {
  std::string s = "s[" + std::to_string(q) + "k";
  if (phase > 0) s += "+" + std::to_string(phase);
  if (phase < 0) s += std::to_string(phase);
  return s + "]";
}
std::string input_text(const ParallelPrbs& g, const PrbsDff& d) {
  if (d.wire_from >= 0) return "s[" + std::to_string(d.wire_from) + "]";
  const PrbsXor& x = g.xors[d.xor_index];
  return "s[" + std::to_string(x.a) + "] ^ s[" + std::to_string(x.b) + "]";
}
}  // namespace

std::string emit_verilog(const ParallelPrbs& g) {
  const int nd = static_cast<int>(g.dffs.size());
  const int nx = static_cast<int>(g.xors.size());
  std::ostringstream v;
  v << "// Generated by `rulegrid prbs --q " << g.q << " --poly " << g.poly.text << "`; do not edit.\n"
    << "// Parallel 2^" << g.poly.degree() << "-1 PRBS generator built from T^" << g.q
    << " over GF(2): " << nd << " rg_dff_1, " << nx << " rg_xor2_1, max fanout " << g.max_fanout << ".\n"
    << "// Y[i] carries s[" << g.q << "k+i]: serialising Y[0], Y[1], ..., Y[" << g.q - 1
    << "] per clock gives the serial sequence\n"
    << "// of the LFSR for " << g.poly.text << " started from the all-ones seed (INIT = reset seed).\n"
    << "// Only cell models are instantiated; the assigns below are net aliases for the ports.\n"
    << "// Differential signals: X and XN; supplies and VB are not modelled.\n"
    << "module " << module_name(g) << " (CK, CKN, Y, YN);\n"
    << "  input CK, CKN;\n"
    << "  output [" << g.q - 1 << ":0] Y, YN;\n"
    << "  wire [" << nd - 1 << ":0] s, sn;  // DFF outputs\n";
  if (nx > 0) v << "  wire [" << nx - 1 << ":0] x, xn;  // XOR outputs\n";
  v << "  assign Y = s[" << g.q - 1 << ":0];\n"
    << "  assign YN = sn[" << g.q - 1 << ":0];\n";
  for (int k = 0; k < nx; ++k) {
    const PrbsXor& x = g.xors[k];
    v << "  rg_xor2_1 u_x" << k << " (.A(s[" << x.a << "]), .AN(sn[" << x.a << "]), .B(s[" << x.b << "]), .BN(sn["
      << x.b << "]), .Z(x[" << k << "]), .ZN(xn[" << k << "]));  // feedback tap for s[" << x.drives << "]\n";
  }
  for (int k = 0; k < nd; ++k) {
    const PrbsDff& d = g.dffs[k];
    const std::string net = d.wire_from >= 0 ? "s[" + std::to_string(d.wire_from) + "]"
                                             : "x[" + std::to_string(d.xor_index) + "]";
    const std::string netn = d.wire_from >= 0 ? "sn[" + std::to_string(d.wire_from) + "]"
                                              : "xn[" + std::to_string(d.xor_index) + "]";
    v << "  rg_dff_1 #(.INIT(1'b" << d.init << ")) u_d" << k << " (.D(" << net << "), .DN(" << netn
      << "), .CK(CK), .CKN(CKN), .Q(s[" << k << "]), .QN(sn[" << k << "]));  // " << phase_text(d.phase, g.q)
      << "\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::string emit_tb_params(const ParallelPrbs& g) {
  std::ostringstream v;
  v << "`define PRBS_TOP " << module_name(g) << "\n"
    << "`define PRBS_Q " << g.q << "\n"
    << "`define PRBS_NDFF " << g.dffs.size() << "\n";
  return v.str();
}

namespace {
std::string mux_tree(const std::vector<int>& phases) {
  if (phases.size() == 1) return "Y[" + std::to_string(phases[0]) + "]";
  std::vector<int> even, odd;
  for (size_t i = 0; i < phases.size(); ++i) (i % 2 ? odd : even).push_back(phases[i]);
  return "mux(" + mux_tree(even) + ", " + mux_tree(odd) + ")";
}
std::string cited(int v) { return v < 0 ? "-" : std::to_string(v); }
}  // namespace

std::string emit_report(const std::vector<ParallelPrbs>& generators, const std::string& extra_args) {
  if (generators.empty()) throw std::invalid_argument("emit_report: no generators");
  const Polynomial& poly = generators.front().poly;
  const int n = poly.degree();
  std::ostringstream r;
  std::string qs;
  for (const auto& g : generators) qs += " --q " + std::to_string(g.q);
  r << "# Parallel 2^" << n << "-1 PRBS generators from T^q over GF(2)\n\n"
    << "Generated by `rulegrid prbs --poly " << poly.text << qs << extra_args << " --report docs/prbs.md`; do not edit.\n"
    << "`make prbs-docs-check` fails when this file differs from the regenerated one.\n\n"
    << "## Convention\n\n"
    << "The serial LFSR for " << poly.text << " is the Fibonacci register r1..r" << n
    << " (r1 newest) with r1 <= r" << poly.exponents[1] << " ^ r" << n
    << ", serial output s = r" << n << " (so s[t] = s[t-" << poly.exponents[1] << "] ^ s[t-" << n
    << "]); reset seed: every register bit 1 (`prbs/ref_lfsr.v` is that register, written independently).\n"
    << "T is its " << n << "x" << n << " transition matrix (x(t+1) = T x(t), register order r1..r" << n
    << "), period " << generators.front().period << " (T^" << generators.front().period
    << " = I, no smaller power). A DFF of the parallel generator that holds s[qk+d] after k clocks\n"
    << "needs s[qk+d+q] next: row e_" << n << "^T T^d times T^q. It is fed by a wire when phase d+q is held by another DFF,\n"
    << "otherwise by one 2-input XOR of two DFFs whose rows add up to that row. The tool searches the phase sets\n"
    << "(runs d, d+q, d+2q, ... through each output phase 0..q-1) for the fewest DFFs, then the fewest XORs, then the\n"
    << "smallest max fanout. Fanout = gate inputs (DFF D, XOR A/B) a DFF output drives; the output port to the\n"
    << "multiplexer is not counted, as in the paper's Table I.\n\n"
    << "## Counts (rulegrid)\n\n"
    << "| q | DFFs | XORs | max fanout |\n|---|---|---|---|\n";
  for (const auto& g : generators)
    r << "| " << g.q << " | " << g.dffs.size() << " | " << g.xors.size() << " | " << g.max_fanout << " |\n";
  r << "\n## Paper, Table I, 2^" << n << "-1 " << poly.text << " (cited values)\n\n"
    << "Copied from E. Laskin, S. P. Voinigescu, JSSC 2006, Table I (docs/reference/000_552d5baa5160c8a2.txt);\n"
    << "data about the paper, printed beside rulegrid's counts. The last column compares rulegrid with the paper's parallel column.\n\n"
    << "| q | series DFFs (shift reg.) | series DFFs (re-timing) | series XORs | series max fanout | parallel DFFs | "
       "parallel XORs | parallel max fanout | rulegrid DFFs / XORs / max fanout | rulegrid vs paper parallel |\n"
    << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& g : generators) {
    const PaperTable1Row* p = paper_table1_row(poly.text, g.q);
    const int dffs = static_cast<int>(g.dffs.size()), xors = static_cast<int>(g.xors.size());
    r << "| " << g.q << " | ";
    if (!p) {
      r << "- | - | - | - | - | - | - | " << dffs << " / " << xors << " / " << g.max_fanout
        << " | not in the paper |\n";
      continue;
    }
    std::string verdict;
    if (dffs == p->parallel_dffs && xors == p->parallel_xors && g.max_fanout == p->parallel_max_fanout)
      verdict = "matches";
    else if (dffs <= p->parallel_dffs && xors <= p->parallel_xors && g.max_fanout <= p->parallel_max_fanout)
      verdict = "beats";
    else {
      verdict = "worse:";
      if (dffs > p->parallel_dffs) verdict += " DFFs";
      if (xors > p->parallel_xors) verdict += " XORs";
      if (g.max_fanout > p->parallel_max_fanout) verdict += " max fanout";
      verdict += " (see below)";
    }
    r << p->series_dffs_shift << " | " << p->series_dffs_retiming << " | " << p->series_xors << " | "
      << p->series_max_fanout << " | " << cited(p->parallel_dffs) << " | " << cited(p->parallel_xors) << " | "
      << cited(p->parallel_max_fanout) << " | " << dffs << " / " << xors << " / " << g.max_fanout << " | " << verdict
      << " |\n";
  }
  for (const auto& g : generators) {
    if (static_cast<int>(g.dffs.size()) > n) {
      r << "\nq = " << g.q << " needs " << g.dffs.size() << " DFFs, " << g.dffs.size() - n
        << " more than the " << n << "-bit register: every one of the " << g.q
        << " outputs must come straight from its own DFF\n"
        << "(re-timed, so that the first multiplexer stage needs only a latch and a selector), and " << g.q
        << " distinct phases need " << g.q << " flip-flops.\n"
        << "Their contents are linearly dependent (the state space has dimension " << n
        << "), which is the price of having every phase re-timed; the paper's " << g.q << "-DFF entry says the same.\n";
    }
  }
  for (const auto& g : generators) {
    const PaperTable1Row* p = paper_table1_row(poly.text, g.q);
    if (!p || g.max_fanout <= p->parallel_max_fanout) continue;
    std::string loaded;
    for (size_t k = 0; k < g.fanout.size(); ++k)
      if (g.fanout[k] > p->parallel_max_fanout) loaded += (loaded.empty() ? "" : ", ") + ("s[" + std::to_string(k) + "]");
    r << "\nq = " << g.q << ": max fanout " << g.max_fanout << " against the paper's " << p->parallel_max_fanout
      << " (DFFs over " << p->parallel_max_fanout << ": " << loaded << "). With " << g.dffs.size()
      << " DFFs and " << g.xors.size() << " XORs the search tried every DFF phase set and every choice of\n"
      << "XOR pairs (" << g.candidates_examined << " phase sets in all) and found none with a smaller max fanout; ";
    if (g.fanout_with_one_more_dff > 0)
      r << "one DFF more with no more XORs gives max fanout " << g.fanout_with_one_more_dff << ".\n";
    else
      r << "one DFF more with no more XORs gives no structure at all.\n";
    r << "The paper's Fig. 1(b) is not in the text copy, so its structure cannot be compared gate by gate; the LFSR convention\n"
      << "(see above) fixes which phases are sums of two others, and the Icarus proof (`make prbs-sim`) checks this netlist.\n";
  }
  for (const auto& g : generators) {
    r << "\n## q = " << g.q << " (`build/prbs/q" << g.q << "/" << module_name(g) << ".v`)\n\n"
      << "T^" << g.q << " (rows r1..r" << n << "):\n\n```\n";
    for (Eigen::Index i = 0; i < g.tq.rows(); ++i) {
      for (Eigen::Index j = 0; j < g.tq.cols(); ++j) r << g.tq(i, j);
      r << "\n";
    }
    r << "```\n\n| DFF | holds | output | D input | init | fanout |\n|---|---|---|---|---|---|\n";
    for (size_t k = 0; k < g.dffs.size(); ++k) {
      const PrbsDff& d = g.dffs[k];
      r << "| s[" << k << "] | " << phase_text(d.phase, g.q) << " | "
        << (d.output >= 0 ? "Y[" + std::to_string(d.output) + "]" : std::string("-")) << " | " << input_text(g, d)
        << " | " << d.init << " | " << g.fanout[k] << " |\n";
    }
    std::vector<int> phases(g.q);
    for (int i = 0; i < g.q; ++i) phases[i] = i;
    r << "\nDirect multiplexing: serial bit q*k+i is Y[i] of clock k, so the serial order per clock is ";
    for (int i = 0; i < g.q; ++i) r << (i ? ", " : "") << "Y[" << i << "]";
    r << ".\nAs a tree of 2:1 multiplexers, mux(first, second), last stage outermost: `" << mux_tree(phases)
      << "`.\n";
  }
  return r.str();
}

}  // namespace rulegrid::prbs
