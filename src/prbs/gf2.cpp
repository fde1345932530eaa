#include "prbs/gf2.hpp"

#include <stdexcept>

namespace rulegrid::prbs {

Gf2Matrix gf2_reduce(const Gf2Matrix& m) {
  return m.unaryExpr([](int v) { return v & 1; });
}

Gf2Matrix gf2_multiply(const Gf2Matrix& a, const Gf2Matrix& b) {
  if (a.cols() != b.rows()) throw std::invalid_argument("gf2_multiply: shapes do not match");
  return gf2_reduce(a * b);
}

Gf2Matrix gf2_power(const Gf2Matrix& m, std::uint64_t e) {
  if (m.rows() != m.cols()) throw std::invalid_argument("gf2_power: matrix is not square");
  Gf2Matrix result = Gf2Matrix::Identity(m.rows(), m.cols());
  Gf2Matrix base = gf2_reduce(m);
  while (e != 0) {
    if (e & 1) result = gf2_multiply(result, base);
    e >>= 1;
    if (e != 0) base = gf2_multiply(base, base);
  }
  return result;
}

Gf2Matrix gf2_power_naive(const Gf2Matrix& m, std::uint64_t e) {
  Gf2Matrix result = Gf2Matrix::Identity(m.rows(), m.cols());
  for (std::uint64_t i = 0; i < e; ++i) result = gf2_multiply(result, m);
  return result;
}

bool gf2_is_identity(const Gf2Matrix& m) {
  return m.rows() == m.cols() && m == Gf2Matrix::Identity(m.rows(), m.cols());
}

std::uint64_t gf2_pack_row(const Gf2Row& r) {
  if (r.cols() > 64) throw std::invalid_argument("gf2_pack_row: more than 64 columns");
  std::uint64_t bits = 0;
  for (Eigen::Index j = 0; j < r.cols(); ++j)
    if (r(j) & 1) bits |= std::uint64_t{1} << j;
  return bits;
}

std::vector<std::uint64_t> prime_factors(std::uint64_t x) {
  std::vector<std::uint64_t> factors;
  for (std::uint64_t f = 2; f * f <= x; ++f) {
    if (x % f != 0) continue;
    factors.push_back(f);
    while (x % f == 0) x /= f;
  }
  if (x > 1) factors.push_back(x);
  return factors;
}

std::uint64_t gf2_order_dividing(const Gf2Matrix& m, std::uint64_t bound) {
  if (!gf2_is_identity(gf2_power(m, bound))) return 0;
  std::uint64_t order = bound;
  for (std::uint64_t f : prime_factors(bound))
    while (order % f == 0 && gf2_is_identity(gf2_power(m, order / f))) order /= f;
  return order;
}

std::uint64_t gf2_order_by_stepping(const Gf2Matrix& m, std::uint64_t limit) {
  Gf2Matrix p = gf2_reduce(m);
  for (std::uint64_t k = 1; k <= limit; ++k) {
    if (gf2_is_identity(p)) return k;
    p = gf2_multiply(p, m);
  }
  return 0;
}

}  // namespace rulegrid::prbs
