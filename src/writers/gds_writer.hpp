#pragma once
// rulegrid's own GDSII stream writer: records, real8 encoding, structures, boundaries, texts, SREFs.
// Deterministic: the same Library gives the same bytes (fixed timestamps, shapes in the given order).
#include <string>

#include "tech/geometry.hpp"

namespace rulegrid {

// Returns the GDSII stream of `library` as bytes.
std::string gds_stream(const Library& library);

// Writes the stream atomically (temporary file, then rename).
void write_gds(const std::string& path, const Library& library);

}  // namespace rulegrid
