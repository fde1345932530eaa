#pragma once
// rulegrid's own GDSII stream writer: records, real8 encoding, structures, boundaries, texts, SREFs.
// Deterministic: the same Library gives the same bytes (fixed timestamps, shapes in the given order).
#include <cstdint>
#include <string>

#include "tech/geometry.hpp"

namespace rulegrid {

// GDSII 8-byte real (sign bit, 7-bit base-16 exponent in excess 64, 56-bit mantissa), as a big-endian
// 64-bit pattern. A double's 53-bit significand fits the 56-bit mantissa, so the encoding is exact (the
// same bytes KLayout and gdstk write, e.g. 1e-3 -> 0x3E4189374BC6A7F0). Throws std::invalid_argument for
// NaN, infinity or magnitudes outside the format's range.
std::uint64_t gds_real8(double value);

// Inverse of gds_real8 (for tests and readers).
double gds_real8_decode(std::uint64_t bits);

// Returns the GDSII stream of `library` as bytes.
// Throws std::invalid_argument on what GDSII cannot hold: a coordinate outside int32, an empty box,
// a rotation that is not a multiple of 90 degrees, a string longer than a record.
std::string gds_stream(const Library& library);

// Writes the stream atomically (temporary file, then rename).
void write_gds(const std::string& path, const Library& library);

}  // namespace rulegrid
