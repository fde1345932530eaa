#pragma once
// Nothing half-written is left behind: write to <path>.tmp.<pid>, then rename over <path>.
#include <string>
#include <utility>
#include <vector>

namespace rulegrid {

// Writes `bytes` to `path` atomically; throws std::runtime_error naming the path and the reason on failure.
void write_file_atomically(const std::string& path, const std::string& bytes);

// Writes a set of files together: every file goes to a temporary beside its target first; only when all
// are written are they renamed into place. If any step fails, the targets keep their previous contents
// (renamed ones are rolled back from hard-link backups) and std::runtime_error names the file and reason.
void write_files_together(const std::vector<std::pair<std::string, std::string>>& files);

}  // namespace rulegrid
