#pragma once
// Parallel PRBS generators built from T^q over GF(2) (Laskin & Voinigescu, JSSC 2006, Sec. II and
// its reference [19]): q outputs, each straight from a DFF, every DFF input either a wire from
// another DFF or one 2-input XOR of two DFF outputs.
//
// Convention. The serial LFSR "for x^n + x^k + 1" is the usual Fibonacci PRBS register r1..rn
// (r1 newest): r1 <= r_k XOR r_n, r_i <= r_(i-1), serial output s = r_n (ITU-T O.150 style;
// for x^7+x^6+1 the sequence obeys s[t] = s[t-6] ^ s[t-7]). T is the n x n transition matrix of that
// register, state x(t+1) = T x(t); its characteristic polynomial is the reciprocal x^n + x^(n-k) + 1.
// Reset seed: every register bit 1.
#include <cstdint>
#include <string>
#include <vector>

#include "prbs/gf2.hpp"

namespace rulegrid::prbs {

struct Polynomial {
  std::string text;              // canonical, e.g. "x^7+x^6+1"
  std::vector<int> exponents;    // descending, last is 0
  int degree() const { return exponents.front(); }
};

// The polynomials this tool knows (Table I of the paper): x^7+x^6+1 and x^15+x^14+1.
const std::vector<std::string>& known_polynomials();

// Parsers for command-line values; `where` names the argument (used as the InputError "file"),
// `position` is its 1-based position on the command line (the InputError "line").
Polynomial parse_polynomial(const std::string& text, const std::string& where = "--poly", int position = 0);
int parse_q(const std::string& text, const std::string& where = "--q", int position = 0);

// The LFSR transition matrix T (register order r1..rn).
Gf2Matrix transition_matrix(const Polynomial& poly);

struct PrbsDff {
  std::int64_t phase = 0;   // this DFF holds s[q*k + phase] after k parallel clocks
  int output = -1;          // output index (= phase) when this DFF drives output Y[phase], else -1
  int wire_from = -1;       // input is the output of DFF wire_from ...
  int xor_index = -1;       // ... or the output of XOR xor_index
  int init = 0;             // value at reset (s[phase] for the all-ones seed)
};

struct PrbsXor {
  int a = -1, b = -1;       // DFF indices of the two inputs
  int drives = -1;          // DFF index fed by this XOR
};

struct ParallelPrbs {
  Polynomial poly;
  int q = 0;
  std::uint64_t period = 0;
  Gf2Matrix t, tq;
  std::vector<PrbsDff> dffs;      // outputs first (phase 0..q-1), then the other DFFs
  std::vector<PrbsXor> xors;
  std::vector<int> fanout;        // per DFF: gate inputs it drives (DFF D inputs + XOR inputs)
  int max_fanout = 0;
  std::uint64_t candidates_examined = 0;
  int fanout_with_one_more_dff = -1;  // best max fanout with one DFF more and no more XORs (-1: none)
};

// Searches the smallest generator: fewest DFFs, then fewest XORs, then smallest max fanout.
// Throws std::runtime_error if T is not of maximal order or no single-XOR structure exists.
ParallelPrbs build_parallel_prbs(const Polynomial& poly, int q);

// Value of s[phase] (phase taken modulo the period) for the all-ones seed, computed from T.
int sequence_bit(const Polynomial& poly, std::int64_t phase);

std::string module_name(const ParallelPrbs& g);
std::string emit_verilog(const ParallelPrbs& g);
// Testbench parameters for prbs/tb_prbs.v (`define lines).
std::string emit_tb_params(const ParallelPrbs& g);
// Markdown report for several q of one polynomial.
std::string emit_report(const std::vector<ParallelPrbs>& generators, const std::string& extra_args = "");

}  // namespace rulegrid::prbs
