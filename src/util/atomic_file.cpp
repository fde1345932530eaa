#include "util/atomic_file.hpp"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <stdexcept>
#include <sys/stat.h>
#include <unistd.h>

namespace rulegrid {
namespace {

std::string reason() { return std::strerror(errno); }

std::string temporary_name(const std::string& path, const char* what) { return path + "." + what + "." + std::to_string(::getpid()); }

// Writes bytes to a new file `temporary`; throws naming `path` (the file the user asked for).
void write_temporary(const std::string& path, const std::string& temporary, const std::string& bytes) {
  std::FILE* out = std::fopen(temporary.c_str(), "wb");
  if (!out) throw std::runtime_error(path + ": cannot open for writing: " + reason());
  const bool written = std::fwrite(bytes.data(), 1, bytes.size(), out) == bytes.size();
  const int write_errno = errno;
  const bool closed = std::fclose(out) == 0;
  if (!written || !closed) {
    const std::string why = std::strerror(written ? errno : write_errno);
    std::remove(temporary.c_str());
    throw std::runtime_error(path + ": write failed: " + why);
  }
}

// A target that exists must be a regular file (a folder or device in its place is not replaced).
void check_target(const std::string& path) {
  struct stat st;
  if (::stat(path.c_str(), &st) == 0 && !S_ISREG(st.st_mode))
    throw std::runtime_error(path + ": exists and is not a regular file (a folder?); it cannot be replaced");
}

}  // namespace

void write_file_atomically(const std::string& path, const std::string& bytes) {
  check_target(path);
  const std::string temporary = temporary_name(path, "tmp");
  write_temporary(path, temporary, bytes);
  if (std::rename(temporary.c_str(), path.c_str()) != 0) {
    const std::string why = reason();
    std::remove(temporary.c_str());
    throw std::runtime_error(path + ": cannot rename temporary file into place: " + why);
  }
}

void write_files_together(const std::vector<std::pair<std::string, std::string>>& files) {
  std::vector<std::string> temporaries;
  auto remove_temporaries = [&] {
    for (const auto& t : temporaries) std::remove(t.c_str());
  };
  try {
    for (const auto& [path, bytes] : files) check_target(path);
    for (const auto& [path, bytes] : files) {
      temporaries.push_back(temporary_name(path, "tmp"));
      write_temporary(path, temporaries.back(), bytes);
    }
  } catch (...) {
    remove_temporaries();
    throw;
  }
  // Backups of the previous set (hard links: no copy), so that a failed rename can be undone.
  std::vector<std::string> backups(files.size());
  for (std::size_t i = 0; i < files.size(); ++i) {
    const std::string backup = temporary_name(files[i].first, "old");
    std::remove(backup.c_str());
    if (::link(files[i].first.c_str(), backup.c_str()) == 0) backups[i] = backup;
    else if (errno != ENOENT) {
      const std::string why = reason();
      for (const auto& b : backups)
        if (!b.empty()) std::remove(b.c_str());
      remove_temporaries();
      throw std::runtime_error(files[i].first + ": cannot keep the previous file while replacing it: " + why);
    }
  }
  for (std::size_t i = 0; i < files.size(); ++i) {
    if (std::rename(temporaries[i].c_str(), files[i].first.c_str()) == 0) continue;
    const std::string why = reason();
    for (std::size_t j = 0; j < i; ++j) {  // roll back what was renamed already
      if (!backups[j].empty()) std::rename(backups[j].c_str(), files[j].first.c_str());
      else std::remove(files[j].first.c_str());
    }
    for (const auto& b : backups)
      if (!b.empty()) std::remove(b.c_str());
    remove_temporaries();
    throw std::runtime_error(files[i].first + ": cannot rename temporary file into place: " + why + " (no output file was changed)");
  }
  for (const auto& b : backups)
    if (!b.empty()) std::remove(b.c_str());
}

}  // namespace rulegrid
