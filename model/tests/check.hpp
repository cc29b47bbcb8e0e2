// Test checks

#pragma once

#include <cmath>
#include <cstdio>
#include <string>

namespace check {

inline int failures = 0;
inline int checks = 0;

inline void say(const std::string& text) {
  std::printf("%s\n", text.c_str());
  std::fflush(stdout);
}

inline void that(bool condition, const std::string& what) {
  ++checks;
  if (!condition) ++failures;
  std::printf("  %s %s\n", condition ? "ok  " : "FAIL", what.c_str());
  std::fflush(stdout);
}

// Relative or absolute closeness, printed with both values
inline void near(double value, double expected, double tolerance, const std::string& what, bool relative = true) {
  double error = relative ? std::fabs(value - expected) / std::fabs(expected) : std::fabs(value - expected);
  char text[256];
  std::snprintf(text, sizeof text, "%s: %.6g against %.6g (%s %.2g)", what.c_str(), value, expected,
                relative ? "relative error" : "error", error);
  that(std::isfinite(value) && error <= tolerance, text);
}

inline int finish(const char* name) {
  std::printf("%s: %d checks, %d failed\n", name, checks, failures);
  return failures == 0 && checks > 0 ? 0 : 1;
}

}  // namespace check
