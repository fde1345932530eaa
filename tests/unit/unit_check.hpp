#pragma once
// The few helpers every unit test shares: CHECK counts failures (and names the line), throws<E>()
// tells whether a call throws E, finish() prints the verdict and gives main's exit status.
#include <iostream>
#include <stdexcept>
#include <string>

namespace unit_check {
inline int failures = 0;

template <class E = std::invalid_argument, class F>
bool throws(F f) {
  try {
    f();
  } catch (const E&) {
    return true;
  }
  return false;
}

inline int finish(const std::string& test) {
  if (failures) std::cerr << test << ": " << failures << " check(s) failed\n";
  else std::cout << test << ": all checks passed\n";
  return failures ? 1 : 0;
}
}  // namespace unit_check

#define CHECK(cond)                                                                 \
  do {                                                                              \
    if (!(cond)) {                                                                  \
      ++unit_check::failures;                                                       \
      std::cerr << __FILE__ << ":" << __LINE__ << ": check failed: " #cond << "\n"; \
    }                                                                               \
  } while (0)
