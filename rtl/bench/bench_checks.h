// ------------------------------------------------------------------
// bench_checks.h  Case counting shared by the logic benches
// ------------------------------------------------------------------
#pragma once

#include <cstdarg>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

#include "lane_table.h"

namespace hardix {

inline int cases         = 0;
inline int failures      = 0;
inline int case_failures = 0;

inline void check(bool ok, const std::string &what) {
  if (ok)
    return;
  failures++;
  case_failures++;
  std::printf("    miss: %s\n", what.c_str());
}

inline void run_case(const std::string &name, const std::function<void()> &body, int name_width) {
  cases++;
  case_failures = 0;
  try {
    body();
  } catch (const std::exception &error) {
    check(false, std::string("could not run: ") + error.what());
  }
  std::printf("case %-*s %s\n", name_width, name.c_str(), case_failures ? "FAIL" : "pass");
  std::fflush(stdout);
}

inline std::string text(const char *format, ...) __attribute__((format(printf, 1, 2)));
inline std::string text(const char *format, ...) {
  char buffer[512];
  va_list arguments;
  va_start(arguments, format);
  std::vsnprintf(buffer, sizeof buffer, format, arguments);
  va_end(arguments);
  return buffer;
}

inline std::string tables_folder = "tests/cases/tables";

inline Table corner_table(const std::string &name) {
  return read_table(tables_folder + "/" + name + ".table");
}

}  // namespace hardix
