#pragma once
// Matrices over GF(2) held in Eigen integer matrices whose entries are always 0 or 1.
#include <cstdint>
#include <vector>

#include <Eigen/Dense>

namespace rulegrid::prbs {

using Gf2Matrix = Eigen::Matrix<int, Eigen::Dynamic, Eigen::Dynamic>;
using Gf2Row = Eigen::Matrix<int, 1, Eigen::Dynamic>;

// Reduces every entry modulo 2 (entries become 0 or 1).
Gf2Matrix gf2_reduce(const Gf2Matrix& m);
// Product over GF(2).
Gf2Matrix gf2_multiply(const Gf2Matrix& a, const Gf2Matrix& b);
// m^e over GF(2) by square-and-multiply; m^0 = I.
Gf2Matrix gf2_power(const Gf2Matrix& m, std::uint64_t e);
// m^e by e-1 repeated multiplications (the plain definition; used to cross-check gf2_power).
Gf2Matrix gf2_power_naive(const Gf2Matrix& m, std::uint64_t e);
bool gf2_is_identity(const Gf2Matrix& m);
// Row vector over GF(2) packed into bits (bit j = column j); needs cols() <= 64.
std::uint64_t gf2_pack_row(const Gf2Row& r);
// Prime factors of x (distinct, ascending), by trial division.
std::vector<std::uint64_t> prime_factors(std::uint64_t x);
// Multiplicative order of the invertible matrix m, searched among the divisors of `bound`
// (m^bound must be I, otherwise returns 0).
std::uint64_t gf2_order_dividing(const Gf2Matrix& m, std::uint64_t bound);
// Smallest k >= 1 with m^k = I, by stepping (only for small limits; 0 if none up to `limit`).
std::uint64_t gf2_order_by_stepping(const Gf2Matrix& m, std::uint64_t limit);

}  // namespace rulegrid::prbs
