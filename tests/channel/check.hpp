#pragma once

#include <cmath>
#include <cstdio>
#include <string>

inline int failures = 0;

inline void check(bool condition, const std::string& what) {
  if (!condition) {
    std::printf("FAIL %s\n", what.c_str());
    ++failures;
  }
}

inline void check_near(double value, double expected, double tolerance, const std::string& what) {
  if (!(std::fabs(value - expected) <= tolerance)) {
    std::printf("FAIL %s: %.9g, expected %.9g +- %.3g\n", what.c_str(), value, expected, tolerance);
    ++failures;
  }
}

template <typename Action>
void check_throws(Action action, const std::string& fragment, const std::string& what) {
  try {
    action();
  } catch (const std::exception& error) {
    if (std::string(error.what()).find(fragment) == std::string::npos) {
      std::printf("FAIL %s: message '%s' lacks '%s'\n", what.c_str(), error.what(), fragment.c_str());
      ++failures;
    }
    return;
  }
  std::printf("FAIL %s: no error\n", what.c_str());
  ++failures;
}

inline int finish(const char* name) {
  if (failures) {
    std::printf("%s: %d failed\n", name, failures);
    return 1;
  }
  std::printf("%s: passed\n", name);
  return 0;
}
