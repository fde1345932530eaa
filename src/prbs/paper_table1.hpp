#pragma once
// Cited data, not design inputs: Table I of E. Laskin, S. P. Voinigescu, "A 60 mW per Lane,
// 4x23-Gb/s 2^7-1 PRBS Generator", IEEE JSSC 2006 (docs/reference/000_552d5baa5160c8a2.txt,
// "COMPARISON OF THE CIRCUITRY REQUIRED FOR SERIES AND PARALLEL PRBS GENERATORS OF DIFFERENT SIZES").
// Copied from the paper so that docs/prbs.md can print them beside rulegrid's own counts and the
// unit tests can check that rulegrid matches or beats the parallel column.
#include <string>
#include <vector>

namespace rulegrid::prbs {

struct PaperTable1Row {
  std::string polynomial;  // as printed in the paper
  int q;                   // rate 1/q (q = 1: full rate)
  int series_dffs_shift;
  int series_dffs_retiming;
  int series_xors;
  int series_max_fanout;
  int parallel_dffs;  // -1: "-" in the paper (no parallel entry at full rate)
  int parallel_xors;
  int parallel_max_fanout;
};

inline const std::vector<PaperTable1Row>& paper_table1() {
  static const std::vector<PaperTable1Row> rows = {
      {"x^7+x^6+1", 1, 7, 0, 1, 2, -1, -1, -1},
      {"x^7+x^6+1", 2, 7, 2, 2, 2, 7, 2, 2},
      {"x^7+x^6+1", 4, 7, 4, 5, 3, 7, 4, 2},
      {"x^7+x^6+1", 8, 7, 8, 11, 3, 8, 8, 2},
      {"x^15+x^14+1", 1, 15, 0, 1, 2, -1, -1, -1},
      {"x^15+x^14+1", 2, 15, 2, 2, 2, 15, 2, 2},
      {"x^15+x^14+1", 4, 15, 4, 5, 3, 15, 4, 2},
      {"x^15+x^14+1", 8, 15, 8, 15, 4, 15, 8, 2},
      {"x^15+x^14+1", 16, 15, 16, 38, 8, 16, 16, 2},
  };
  return rows;
}

// The cited row for (polynomial, q), or nullptr when the paper has none.
inline const PaperTable1Row* paper_table1_row(const std::string& polynomial, int q) {
  for (const auto& row : paper_table1())
    if (row.polynomial == polynomial && row.q == q) return &row;
  return nullptr;
}

}  // namespace rulegrid::prbs
