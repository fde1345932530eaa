#include "prbs/macro.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "tech/macro_rules.hpp"
#include "util/errors.hpp"

namespace rulegrid::prbs {

namespace {

std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> split_ws(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

// Parses a whole-number value of key=value (case-insensitive key); `fallback` when the key is absent.
int int_param(const std::vector<std::string>& words, const std::string& key, int fallback, const std::string& file,
              int line) {
  for (const auto& w : words) {
    const auto eq = w.find('=');
    if (eq == std::string::npos || upper(w.substr(0, eq)) != upper(key)) continue;
    const std::string v = w.substr(eq + 1);
    if (v.empty() || v.size() > 6 || !std::all_of(v.begin(), v.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
      throw InputError(file, line, key + "='" + v + "' is not a whole number");
    return std::stoi(v);
  }
  return fallback;
}

}  // namespace

CellInterface read_cell_cdl(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot read the hand CDL of " + cell + " (the macro needs its port order)");
  // Join + continuation lines, keeping the number of each logical line's first physical line.
  std::vector<std::pair<int, std::string>> lines;
  std::string raw;
  int number = 0;
  while (std::getline(in, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty()) {
      lines.back().second += " " + raw.substr(1);
      continue;
    }
    lines.emplace_back(number, raw);
  }
  CellInterface c;
  c.name = cell;
  c.file = path;
  bool inside = false, found = false;
  for (const auto& [line, text] : lines) {
    const auto words = split_ws(text);
    if (words.empty() || words[0][0] == '*') continue;
    const std::string head = upper(words[0]);
    if (head == ".SUBCKT") {
      if (words.size() < 2) throw InputError(path, line, ".SUBCKT without a name");
      inside = words[1] == cell;
      if (inside) {
        if (found) throw InputError(path, line, ".SUBCKT " + cell + " defined twice");
        found = true;
        for (size_t i = 2; i < words.size(); ++i) {
          if (words[i].find('=') != std::string::npos) break;
          c.ports.push_back(words[i]);
        }
        if (c.ports.empty()) throw InputError(path, line, ".SUBCKT " + cell + " has no ports");
      }
      continue;
    }
    if (head == ".ENDS") {
      inside = false;
      continue;
    }
    if (!inside || head[0] != 'M') continue;
    // M<name> D G S B model W= L= ng= m=
    if (words.size() < 6) throw InputError(path, line, "MOS line needs D G S B and a model: '" + text + "'");
    if (words[2] != "VB") continue;
    const int ng = int_param(words, "ng", 1, path, line);
    const int m = int_param(words, "m", 1, path, line);
    if (ng < 1 || m < 1) throw InputError(path, line, "ng and m must be at least 1");
    c.tail_fingers += ng * m;
  }
  if (!found) throw InputError(path, 0, "no .SUBCKT " + cell + " in the file");
  return c;
}

const std::vector<std::string>& macro_cells() {
  static const std::vector<std::string> cells = {"rg_dff_1",    "rg_xor2_1",   "rg_and2_1",   "rg_mux2_1",
                                                 "rg_bufclk_1", "rg_bufo50_1", "rg_term50_1", "rg_bias_1"};
  return cells;
}

namespace {

struct Diff {
  std::string t, c;
};
Diff vec(const std::string& base, int k) {
  return {base + "[" + std::to_string(k) + "]", base + "n[" + std::to_string(k) + "]"};
}
Diff sig(const std::string& base) { return {base, base + "n"}; }
Diff inverted(const Diff& d) { return {d.c, d.t}; }

void connect(MacroInstance& inst, const std::string& pin, const std::string& pin_n, const Diff& d) {
  inst.pins.emplace_back(pin, d.t);
  inst.pins.emplace_back(pin_n, d.c);
}

// Logic pins that are inputs (for fanout counting).
bool is_input_pin(const std::string& cell, const std::string& pin) {
  if (pin == "CK" || pin == "CKN") return true;
  if (cell == "rg_term50_1") return pin == "P" || pin == "N";
  return pin == "A" || pin == "AN" || pin == "B" || pin == "BN" || pin == "D" || pin == "DN";
}

bool has_model(const std::string& cell) { return cell != "rg_bias_1" && cell != "rg_term50_1"; }

std::string spice_net(const std::string& net) {
  std::string s;
  for (char c : net)
    if (c != '[' && c != ']') s += c;
  return s;
}

}  // namespace

std::string macro_module_name(const ParallelPrbs& g) { return module_name(g) + "_macro"; }

PrbsMacro build_prbs_macro(const ParallelPrbs& core, const std::map<std::string, CellInterface>& cells) {
  const auto& rules = tech::macro_rules();
  for (const auto& c : macro_cells())
    if (!cells.count(c)) throw std::invalid_argument("build_prbs_macro: no interface for " + c);
  PrbsMacro m;
  m.core = core;
  const int q = core.q;
  const int n = static_cast<int>(core.dffs.size());
  m.lanes = q / 2;
  const int lanes = m.lanes;
  auto& insts = m.instances;

  // Start-up: which DFF gets the injected 1 (the last one fed by a wire, else the last one).
  m.inject_dff = n - 1;
  for (int k = n - 1; k >= 0; --k)
    if (core.dffs[k].wire_from >= 0) {
      m.inject_dff = k;
      m.inject_on_wire = true;
      break;
    }

  // Core XORs.
  for (size_t k = 0; k < core.xors.size(); ++k) {
    const PrbsXor& x = core.xors[k];
    MacroInstance i{"rg_xor2_1", "u_x" + std::to_string(k), {}, -1, "core", -1,
                    "feedback tap for s[" + std::to_string(x.drives) + "]"};
    connect(i, "A", "AN", vec("s", x.a));
    connect(i, "B", "BN", vec("s", x.b));
    connect(i, "Z", "ZN", vec("x", static_cast<int>(k)));
    insts.push_back(i);
  }
  // Core DFFs (clock pins are connected by the clock tree below).
  std::vector<size_t> clock_loads;
  for (int k = 0; k < n; ++k) {
    const PrbsDff& d = core.dffs[k];
    const Diff feed = d.wire_from >= 0 ? vec("s", d.wire_from) : vec("x", d.xor_index);
    MacroInstance i{"rg_dff_1", "u_d" + std::to_string(k), {}, d.init, "core", -1,
                    "s[" + std::to_string(q) + "k" + (d.phase > 0 ? "+" : "") +
                        (d.phase != 0 ? std::to_string(d.phase) : std::string()) + "]"};
    connect(i, "D", "DN", k == m.inject_dff ? sig("xi") : feed);
    connect(i, "Q", "QN", vec("s", k));
    clock_loads.push_back(insts.size());
    insts.push_back(i);
  }
  // Start-up: AND chain over the complement rails (every B input from a DFF: the MOS swing), flag DFF, inject XOR.
  {
    const PrbsDff& d = core.dffs[m.inject_dff];
    const Diff feed = d.wire_from >= 0 ? vec("s", d.wire_from) : vec("x", d.xor_index);
    MacroInstance xi{"rg_xor2_1", "u_xi", {}, -1, "startup", -1,
                     "start-up: injects the flag into s[" + std::to_string(m.inject_dff) + "]"};
    connect(xi, "A", "AN", feed);
    connect(xi, "B", "BN", sig("zf"));
    connect(xi, "Z", "ZN", sig("xi"));
    insts.push_back(xi);
    // The detector is pipelined: the inputs are split into groups of at most chain_max + 1; each group's chain of
    // rg_and2_1 (at most chain_max in series) is registered in a DFF (u_dp<i>) - a group of one input too, so that
    // every partial product passes the same number of registers - and the registers of one level go through the same
    // step until one group is left, whose chain feeds the flag DFF u_df. Every register of a level samples the same
    // clock and every input of a level has passed the same number of registers, so all partials of a level describe
    // the same state, and (each chain settling within a clock) the flag says "the state was all zero" some clocks
    // earlier and nothing else. With chain_max = 1 (tech::macro_rules) this is a tree of rg_and2_1 with a register
    // level after every AND level: one AND between any two flip-flops of the detector.
    const int group_max = tech::macro_rules().startup_and_chain_max + 1;
    if (group_max < 2) throw std::runtime_error("startup_and_chain_max must be at least 1");
    std::vector<std::pair<Diff, std::string>> level;  // (true rail means "this part is zero", what it covers)
    for (int k = 0; k < n; ++k) level.push_back({inverted(vec("s", k)), "~s[" + std::to_string(k) + "]"});
    int ands = 0, regs = 0;
    while (true) {
      const int groups = (static_cast<int>(level.size()) + group_max - 1) / group_max;
      std::vector<std::pair<Diff, std::string>> next;
      for (int g = 0; g < groups; ++g) {
        const int lo = static_cast<int>(static_cast<long>(g) * level.size() / groups);
        const int hi = static_cast<int>(static_cast<long>(g + 1) * level.size() / groups);
        Diff chain = level[lo].first;
        std::string covers = level[lo].second;
        for (int k = lo + 1; k < hi; ++k) {
          const Diff out = sig("za" + std::to_string(ands));
          covers += " & " + level[k].second;
          MacroInstance and_gate{"rg_and2_1", "u_a" + std::to_string(ands), {}, -1, "startup", -1,
                                 "all-zero detector: " + covers};
          connect(and_gate, "A", "AN", chain);
          connect(and_gate, "B", "BN", level[k].first);
          connect(and_gate, "Z", "ZN", out);
          insts.push_back(and_gate);
          chain = out;
          ++ands;
        }
        if (groups == 1) {
          MacroInstance f{"rg_dff_1", "u_df", {}, 0, "startup", -1, "start-up flag: the DFF state was all zero"};
          connect(f, "D", "DN", chain);
          connect(f, "Q", "QN", sig("zf"));
          clock_loads.push_back(insts.size());
          insts.push_back(f);
          m.flag_input = chain.t;
          break;
        }
        const Diff q = sig("zp" + std::to_string(regs));
        MacroInstance r{"rg_dff_1", "u_dp" + std::to_string(regs), {}, 0, "startup", -1,
                        "detector register: " + covers};
        connect(r, "D", "DN", chain);
        connect(r, "Q", "QN", q);
        clock_loads.push_back(insts.size());
        insts.push_back(r);
        m.detector_registers.push_back(r.name);
        next.push_back({q, "(" + covers + ")"});
        ++regs;
      }
      if (groups == 1) break;
      level = next;
    }
  }
  // Lane multiplexers, output buffers, terminations.
  for (int j = 0; j < lanes; ++j) {
    MacroInstance mx{"rg_mux2_1", "u_m" + std::to_string(j), {}, -1, "mux", -1,
                     "lane " + std::to_string(j) + ": s[" + std::to_string(j + lanes) + "] (latched) then s[" +
                         std::to_string(j) + "]"};
    connect(mx, "A", "AN", vec("s", j + lanes));
    connect(mx, "B", "BN", vec("s", j));
    connect(mx, "Z", "ZN", vec("m", j));
    clock_loads.push_back(insts.size());
    insts.push_back(mx);
  }
  for (int j = 0; j < lanes; ++j) {
    MacroInstance o{"rg_bufo50_1", "u_o" + std::to_string(j), {}, -1, "out", -1, "lane " + std::to_string(j) + " output"};
    connect(o, "A", "AN", vec("m", j));
    connect(o, "Z", "ZN", {"OUT[" + std::to_string(j) + "]", "OUTN[" + std::to_string(j) + "]"});
    insts.push_back(o);
  }
  for (int j = 0; j < lanes; ++j) {
    MacroInstance t{"rg_term50_1", "u_t" + std::to_string(j), {}, -1, "term", -1,
                    "50-ohm load of lane " + std::to_string(j) + " where it leaves the macro"};
    connect(t, "P", "N", {"OUT[" + std::to_string(j) + "]", "OUTN[" + std::to_string(j) + "]"});
    insts.push_back(t);
  }
  {
    MacroInstance t{"rg_term50_1", "u_tck", {}, -1, "term", -1, "50-ohm termination of the clock input"};
    connect(t, "P", "N", {"CK", "CKN"});
    insts.push_back(t);
  }
  // Clock tree: level sizes from the leaves up, fanout <= F, every load at the same depth.
  {
    const int fan = rules.clock_buffer_fanout;
    if (fan < 2) throw std::runtime_error("clock_buffer_fanout must be at least 2");
    m.clock_loads = static_cast<int>(clock_loads.size());
    std::vector<int> sizes;  // leaves first
    int count = m.clock_loads;
    do {
      count = (count + fan - 1) / fan;
      sizes.push_back(count);
    } while (count > 1);
    std::reverse(sizes.begin(), sizes.end());  // root first
    m.clock_level_sizes = sizes;
    m.clock_depth = static_cast<int>(sizes.size());
    // Input nets of each level: level 0 from the port; level l from the outputs of level l-1.
    std::vector<Diff> upper_nets = {{"CK", "CKN"}};
    for (int l = 0; l < m.clock_depth; ++l) {
      const int b = sizes[l];
      const int parents = static_cast<int>(upper_nets.size());
      std::vector<Diff> outs;
      for (int i = 0; i < b; ++i) {
        const int parent = static_cast<int>(static_cast<long>(i) * parents / b);
        const Diff out = sig("ck" + std::to_string(l) + "_" + std::to_string(i));
        MacroInstance c{"rg_bufclk_1", "u_c" + std::to_string(l) + "_" + std::to_string(i), {}, -1, "clock", -1,
                        "clock tree level " + std::to_string(l)};
        connect(c, "A", "AN", upper_nets[parent]);
        connect(c, "Z", "ZN", out);
        insts.push_back(c);
        outs.push_back(out);
      }
      upper_nets = outs;
    }
    const int leaves = static_cast<int>(upper_nets.size());
    for (int k = 0; k < m.clock_loads; ++k) {
      const int leaf = static_cast<int>(static_cast<long>(k) * leaves / m.clock_loads);
      connect(insts[clock_loads[k]], "CK", "CKN", upper_nets[leaf]);
    }
  }
  // Clusters (placement groups): leaf clock buffers with their loads; every other cell follows the cell it feeds (an
  // XOR its DFF), takes from (an AND the DFF on its B input, an output buffer its MUX, a termination its buffer).
  {
    const int count = static_cast<int>(insts.size());
    auto pin_net = [&](const MacroInstance& i, const std::string& pin) -> const std::string* {
      for (const auto& [p, n] : i.pins)
        if (p == pin) return &n;
      return nullptr;
    };
    std::map<std::string, int> driver;
    for (int k = 0; k < count; ++k)
      for (const auto& [p, n] : insts[k].pins)
        if (p == "Q" || p == "QN" || p == "Z" || p == "ZN") driver[n] = k;
    const std::string leaf_prefix = "u_c" + std::to_string(m.clock_depth - 1) + "_";
    std::map<std::string, int> leaf_of_net;
    int leaves = 0;
    for (int k = 0; k < count; ++k)
      if (insts[k].cell == "rg_bufclk_1" && insts[k].name.rfind(leaf_prefix, 0) == 0) {
        insts[k].cluster = leaves;
        leaf_of_net[*pin_net(insts[k], "Z")] = leaves++;
      }
    std::function<int(int, int)> owner = [&](int k, int depth) -> int {
      if (depth > count) throw std::runtime_error("build_prbs_macro: a loop of followers at " + insts[k].name);
      const auto& i = insts[k];
      if (pin_net(i, "CK") || i.cell == "rg_bufclk_1") return k;
      if (i.cell == "rg_term50_1" && *pin_net(i, "P") == "CK") return k;
      if (i.cell == "rg_xor2_1") {
        const std::string& z = *pin_net(i, "Z");
        for (int j = 0; j < count; ++j)
          if (const auto* d = pin_net(insts[j], "D"); d && *d == z) return owner(j, depth + 1);
      }
      const std::string pin = i.cell == "rg_and2_1" ? "B" : i.cell == "rg_term50_1" ? "P" : "A";
      auto d = driver.find(*pin_net(i, pin));
      if (d == driver.end()) throw std::runtime_error("build_prbs_macro: no driver for " + i.name + "." + pin);
      return owner(d->second, depth + 1);
    };
    for (int k = 0; k < count; ++k) {
      if (const auto* ck = pin_net(insts[k], "CK")) insts[k].cluster = leaf_of_net.at(*ck);
    }
    for (int k = 0; k < count; ++k) {
      insts[k].owner = owner(k, 0);
      if (insts[k].owner != k) insts[k].cluster = insts[insts[k].owner].cluster;
    }
    m.clusters = leaves;
  }
  // Bias domains: VB-gated fingers counted in the CDLs, at most bias_max_tail_fingers per rg_bias_1, each domain a run
  // of whole clusters (the spine counted with the middle cluster).
  {
    const int clusters = m.clusters;
    const int middle = clusters / 2;
    auto cluster_of = [&](const MacroInstance& i) { return i.cluster < 0 ? middle : i.cluster; };
    std::vector<int> fingers_of(clusters, 0);
    for (auto& i : insts) {
      const auto& ports = cells.at(i.cell).ports;
      if (std::find(ports.begin(), ports.end(), "VB") == ports.end()) continue;
      fingers_of[cluster_of(i)] += cells.at(i.cell).tail_fingers;
      m.total_tail_fingers += cells.at(i.cell).tail_fingers;
    }
    const int cap = rules.bias_max_tail_fingers;
    for (int c = 0; c < clusters; ++c)
      if (fingers_of[c] > cap)
        throw std::runtime_error("clock cluster " + std::to_string(c) + " holds " + std::to_string(fingers_of[c]) +
                                 " tail fingers, more than one rg_bias_1 serves (" + std::to_string(cap) + ")");
    std::vector<int> domain_of(clusters, 0);
    for (int domains = std::max(1, (m.total_tail_fingers + cap - 1) / cap);; ++domains) {
      const double target = static_cast<double>(m.total_tail_fingers) / domains;
      std::vector<int> fingers(domains, 0);
      int d = 0;
      for (int c = 0; c < clusters; ++c) {
        if (d + 1 < domains && fingers[d] > 0 && fingers[d] + fingers_of[c] / 2.0 > target) ++d;
        domain_of[c] = d;
        fingers[d] += fingers_of[c];
      }
      if (*std::max_element(fingers.begin(), fingers.end()) <= cap) {
        m.domain_fingers = fingers;
        break;
      }
    }
    for (auto& i : insts) {
      const auto& ports = cells.at(i.cell).ports;
      if (std::find(ports.begin(), ports.end(), "VB") != ports.end()) i.vb_domain = domain_of[cluster_of(i)];
    }
    for (size_t d = 0; d < m.domain_fingers.size(); ++d) {
      // The bias cell sits in the middle cluster of its domain.
      int first = -1, last = -1;
      for (int c = 0; c < clusters; ++c)
        if (domain_of[c] == static_cast<int>(d)) (first < 0 ? first : last) = c, last = c;
      MacroInstance b{"rg_bias_1", "u_b" + std::to_string(d), {}, -1, "bias", static_cast<int>(d),
                      "bias domain VB" + std::to_string(d) + ": " + std::to_string(m.domain_fingers[d]) + " tail fingers"};
      b.cluster = (first + last) / 2;
      b.owner = static_cast<int>(insts.size());
      insts.push_back(b);
    }
  }
  // Counts and fanouts.
  std::map<std::string, int> loads;
  for (const auto& i : insts) {
    ++m.cell_counts[i.cell];
    for (const auto& [pin, net] : i.pins)
      if (is_input_pin(i.cell, pin) && pin != "CK" && pin != "CKN" && i.cell != "rg_term50_1" &&
          pin.back() != 'N')
        ++loads[net];
  }
  for (const auto& i : insts)
    if (i.cell == "rg_bufclk_1") {
      int fan = 0;
      const std::string& out = i.pins[2].second;  // Z
      for (const auto& j : insts)
        for (const auto& [pin, net] : j.pins)
          if (pin == "CK" || (j.cell == "rg_bufclk_1" && pin == "A")) fan += net == out;
      m.clock_max_fanout = std::max(m.clock_max_fanout, fan);
    }
  // A differential net's load is counted on its true rail; a complemented use (detector) is counted on the rail it
  // takes as true: fold s[k] and sn[k] together.
  std::map<std::string, int> pair_loads;
  for (const auto& [net, count] : loads) {
    std::string key = net;
    const auto br = key.find('[');
    const std::string base = br == std::string::npos ? key : key.substr(0, br);
    if (br != std::string::npos && base.size() > 1 && base.back() == 'n') key = base.substr(0, base.size() - 1) + key.substr(br);
    pair_loads[key] += count;
  }
  for (const auto& [net, count] : pair_loads)
    if (count > m.max_data_fanout) {
      m.max_data_fanout = count;
      m.max_data_fanout_net = net;
    }
  // Every logic pin must be a port of the cell's CDL.
  for (const auto& i : insts) {
    const auto& c = cells.at(i.cell);
    for (const auto& [pin, net] : i.pins)
      if (std::find(c.ports.begin(), c.ports.end(), pin) == c.ports.end())
        throw InputError(c.file, 0, ".SUBCKT " + i.cell + " has no port " + pin + " (instance " + i.name + ")");
  }
  return m;
}

std::string emit_macro_verilog(const PrbsMacro& m) {
  const ParallelPrbs& g = m.core;
  const int n = static_cast<int>(g.dffs.size());
  const int nx = static_cast<int>(g.xors.size());
  std::ostringstream v;
  v << "// Generated by `rulegrid prbs --macro --q " << g.q << " --poly " << g.poly.text << "`; do not edit.\n"
    << "// PRBS macro: the T^" << g.q << " generator (" << n << " rg_dff_1, " << nx
    << " rg_xor2_1), a start-up that leaves the all-zero state, " << m.lanes
    << " rg_mux2_1 to " << m.lanes << " lanes, a clock tree of rg_bufclk_1\n"
    << "// (depth " << m.clock_depth << ", fanout <= " << m.clock_max_fanout << "), lane outputs through rg_bufo50_1.\n"
    << "// Lane j carries, per clock k: s[" << g.q << "(k-1)+j+" << m.lanes << "] while CK is high, then s[" << g.q
    << "k+j] while CK is low (lane rate = 2 x clock).\n"
    << "// rg_bias_1 and rg_term50_1 carry no logic and have no Verilog model: they appear as comments (see the CDL).\n"
    << "module " << macro_module_name(g) << " (CK, CKN, OUT, OUTN);\n"
    << "  input CK, CKN;\n"
    << "  output [" << m.lanes - 1 << ":0] OUT, OUTN;\n"
    << "  wire [" << n - 1 << ":0] s, sn;  // DFF outputs\n";
  if (nx > 0) v << "  wire [" << nx - 1 << ":0] x, xn;  // XOR outputs\n";
  v << "  wire [" << m.lanes - 1 << ":0] m, mn;  // multiplexer outputs\n";
  std::set<std::string> scalars;
  for (const auto& i : m.instances)
    for (const auto& [pin, net] : i.pins)
      if (net.find('[') == std::string::npos && net != "CK" && net != "CKN") scalars.insert(net);
  for (const auto& s : scalars) v << "  wire " << s << ";\n";
  for (const auto& i : m.instances) {
    if (!has_model(i.cell)) {
      v << "  // " << i.cell << " " << i.name << " (";
      bool first = true;
      for (const auto& [pin, net] : i.pins) {
        v << (first ? "" : ", ") << "." << pin << "(" << net << ")";
        first = false;
      }
      if (i.vb_domain >= 0 || i.cell == "rg_bias_1") v << (first ? "" : ", ") << "VB" << i.vb_domain;
      v << ");  " << i.comment << "\n";
      continue;
    }
    v << "  " << i.cell;
    if (i.init >= 0) v << " #(.INIT(1'b" << i.init << "))";
    v << " " << i.name << " (";
    for (size_t p = 0; p < i.pins.size(); ++p) v << (p ? ", " : "") << "." << i.pins[p].first << "(" << i.pins[p].second << ")";
    v << ");  // " << i.comment << "\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::string emit_macro_spice(const PrbsMacro& m, const std::map<std::string, CellInterface>& cells) {
  const ParallelPrbs& g = m.core;
  std::ostringstream s;
  s << "* Generated by `rulegrid prbs --macro --q " << g.q << " --poly " << g.poly.text << "`; do not edit.\n"
    << "* The macro as instances of the cells' hand CDLs (port order read from cells/<cell>/<cell>.cdl);\n"
    << "* for LVS, concatenate the cells' CDLs and this file. Nets as in " << macro_module_name(g)
    << ".v without brackets.\n";
  for (const auto& [cell, count] : m.cell_counts) s << "*   " << cell << ": " << count << "\n";
  s << ".SUBCKT " << macro_module_name(g) << " CK CKN";
  for (int j = 0; j < m.lanes; ++j) s << " OUT" << j << " OUTN" << j;
  s << " VDD VSS\n";
  for (const auto& i : m.instances) {
    const auto& c = cells.at(i.cell);
    s << "X" << i.name;
    for (const auto& port : c.ports) {
      std::string net;
      for (const auto& [pin, n] : i.pins)
        if (pin == port) net = n;
      if (net.empty()) {
        if (port == "VB") net = "VB" + std::to_string(i.vb_domain);
        else if (port == "VDD" || port == "VSS") net = port;
        else throw InputError(c.file, 0, "port " + port + " of " + i.cell + " is not connected by the macro (instance " + i.name + ")");
      }
      s << " " << spice_net(net);
    }
    s << " " << i.cell << "\n";
  }
  s << ".ENDS " << macro_module_name(g) << "\n";
  return s.str();
}

std::string emit_macro_tb_params(const PrbsMacro& m) {
  const ParallelPrbs& g = m.core;
  const int n = static_cast<int>(g.dffs.size());
  std::ostringstream v;
  v << "`define PRBS_TOP " << macro_module_name(g) << "\n"
    << "`define PRBS_Q " << g.q << "\n"
    << "`define PRBS_L " << m.lanes << "\n"
    << "`define PRBS_NDFF " << n << "\n"
    << "`define PRBS_NSTATE " << n + 1 + m.detector_registers.size() << "\n"
    << "// Power-up state v: bit k -> DFF u_dk, bit " << n << " -> the start-up flag u_df, then the detector registers.\n"
    << "`define PRBS_SET_STATE(v) begin";
  for (int k = 0; k < n; ++k) v << " dut.u_d" << k << ".state = v[" << k << "];";
  v << " dut.u_df.state = v[" << n << "];";
  for (size_t r = 0; r < m.detector_registers.size(); ++r)
    v << " dut." << m.detector_registers[r] << ".state = v[" << n + 1 + r << "];";
  v << " end\n"
    << "// Quiet start-up: the flag is 0 and so is its input (nothing more can be injected while the state is nonzero).\n"
    << "`define PRBS_QUIET (dut.u_df.state === 1'b0 && dut." << m.flag_input << " === 1'b0)\n";
  return v.str();
}

std::string emit_macro_summary(const PrbsMacro& m) {
  std::ostringstream s;
  s << "q=" << m.core.q << "\nlanes=" << m.lanes << "\n";
  for (const auto& [cell, count] : m.cell_counts) s << "count_" << cell << "=" << count << "\n";
  s << "clock_loads=" << m.clock_loads << "\nclock_depth=" << m.clock_depth
    << "\nclock_max_fanout=" << m.clock_max_fanout << "\ntail_fingers=" << m.total_tail_fingers
    << "\nbias_domains=" << m.domain_fingers.size() << "\nmax_data_fanout=" << m.max_data_fanout
    << "\ninject_dff=" << m.inject_dff << "\ndetector_registers=" << m.detector_registers.size() << "\n";
  return s.str();
}

std::string emit_macro_report(const std::vector<PrbsMacro>& macros) {
  if (macros.empty()) return "";
  const auto& rules = tech::macro_rules();
  std::ostringstream r;
  r << "\n## The macro (`rulegrid prbs --macro`)\n\n"
    << "Netlists `build/prbs/q<q>/rg_prbs7_q<q>_macro.v` (Icarus, from the cells' Verilog models) and `.cdl`\n"
    << "(instances of the cells' hand CDLs, for LVS). Structure, the same for every q:\n\n"
    << "- generator core: the DFFs and XORs above;\n"
    << "- start-up: the all-zero detector is rg_and2_1 over the complement rails of every core DFF (each B input\n"
    << "  straight from a flip-flop, which swings the MOS swing the lower pair needs), pipelined: groups of at most "
    << tech::macro_rules().startup_and_chain_max + 1 << " inputs,\n"
    << "  each a chain of at most " << tech::macro_rules().startup_and_chain_max
    << " AND(s) registered in a DFF (a group of one input too), then the registers the same way, into a flag\n"
    << "  DFF; one rg_xor2_1 adds the flag into one core DFF's input. All registers of a level sample the same clock\n"
    << "  and every input of a level has passed the same number of registers, so all partials describe the same\n"
    << "  state and, once every chain settles within a clock, the flag rises for the all-zero state only. At most "
    << tech::macro_rules().startup_and_chain_max << " AND(s)\n"
    << "  between two flip-flops (one chain of DFFs - 1 ANDs failed the schematic q = 4 macro at a 30 GHz clock, chains\n"
    << "  of 3 the extracted one at 12.5 GHz: docs/prbs-macro.md, docs/prbs-macro-run.md).\n"
    << "  `make prbs-macro-sim` starts the macro from every power-up state of its DFFs (flag and detector registers\n"
    << "  included) and requires it to be locked (a state of the reference's 127-state cycle, flag and flag input 0)\n"
    << "  within 16 clocks (the worst case it measured is in docs/prbs-macro.md);\n"
    << "- multiplexers: one q-to-q/2 stage of rg_mux2_1 (the paper's 8-to-4: one latch and one selector per 2:1), clocked\n"
    << "  by the generator clock: lane j = mux(A = Y[j+L], B = Y[j]), L = q/2 lanes; the latch holds A while CK is\n"
    << "  high, so a lane carries s[q(k-1)+j+L] (CK high) then s[qk+j] (CK low): lane rate 2 x clock, and the L lanes\n"
    << "  interleaved give the serial sequence;\n"
    << "- clock: a tree of rg_bufclk_1 with fanout <= " << rules.clock_buffer_fanout
    << " (paper Sec. IV-B5), every clock load (DFF, mux) at the same depth;\n"
    << "- outputs: each lane through rg_bufo50_1, loaded by an rg_term50_1 (the 50-ohm load where the lane leaves\n"
    << "  the macro); an rg_term50_1 terminates the clock input;\n"
    << "- bias: one rg_bias_1 per " << rules.bias_max_tail_fingers
    << " VB-gated tail fingers (counted from the hand CDLs; bench/bias/README.md);\n"
    << "  a bias domain is a run of whole clock clusters (a leaf rg_bufclk_1 with its loads and the cells that follow\n"
    << "  them: the floorplan's rows), so that no row's VB track joins two domains.\n\n"
    << "| q | lanes | rg_dff_1 | rg_xor2_1 | rg_and2_1 | rg_mux2_1 | rg_bufclk_1 (levels) | rg_bufo50_1 | rg_term50_1 | "
       "rg_bias_1 (tail fingers) | max clock fanout | max data fanout |\n"
    << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  auto count = [](const PrbsMacro& m, const std::string& c) {
    auto f = m.cell_counts.find(c);
    return f == m.cell_counts.end() ? 0 : f->second;
  };
  for (const auto& m : macros) {
    std::string levels;
    for (size_t l = 0; l < m.clock_level_sizes.size(); ++l) levels += (l ? "+" : "") + std::to_string(m.clock_level_sizes[l]);
    r << "| " << m.core.q << " | " << m.lanes << " | " << count(m, "rg_dff_1") << " | " << count(m, "rg_xor2_1") << " | "
      << count(m, "rg_and2_1") << " | " << count(m, "rg_mux2_1") << " | " << count(m, "rg_bufclk_1") << " (" << levels
      << ") | " << count(m, "rg_bufo50_1") << " | " << count(m, "rg_term50_1") << " | " << count(m, "rg_bias_1") << " ("
      << m.total_tail_fingers << ") | " << m.clock_max_fanout << " | " << m.max_data_fanout << " (" << m.max_data_fanout_net
      << ") |\n";
  }
  r << "\nCounts include the start-up (a flag DFF, the detector's register DFFs, one XOR, DFFs - 1 ANDs). Data fanout = input pairs on one\n"
    << "differential net (XOR, AND, DFF, MUX inputs; a DFF's true and complement uses counted together).\n"
    << "Paper, for its q = 8 chip (cited, Sec. IV-A and IV-B4): eight DFFs, eight XORs and two clock buffers for the\n"
    << "generator; four 2-to-1 MUXes (8-to-4) to four lanes; no start-up circuit is described.\n";
  for (const auto& m : macros)
    r << "\nq = " << m.core.q << ": the start-up XOR feeds s[" << m.inject_dff << "] ("
      << (m.inject_on_wire ? "a wired input: one XOR level, as the rest of the core"
                           : "an XOR-fed input: two XOR levels on that path")
      << ").\n";
  return r.str();
}

}  // namespace rulegrid::prbs
