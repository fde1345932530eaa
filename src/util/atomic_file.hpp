#pragma once
// Nothing half-written is left behind: write to <path>.tmp.<pid>, then rename over <path>.
#include <string>

namespace rulegrid {

// Writes `bytes` to `path` atomically; throws std::runtime_error naming the path on failure.
void write_file_atomically(const std::string& path, const std::string& bytes);

}  // namespace rulegrid
