#pragma once

#include <functional>
#include <string>

namespace check {

void expect(bool ok, const std::string& what, const char* file, int line);
void expect_near(double value, double wanted, double tolerance, const std::string& what, const char* file, int line);
void expect_error(const std::function<void()>& action, const std::string& fragment, const std::string& what,
                  const char* file, int line);

void run(const std::string& name, const std::function<void()>& test);
int finish(const std::string& program);

std::string case_path(const std::string& name);
std::string temp_path(const std::string& name);
void write_text(const std::string& path, const std::string& text);

}  // namespace check

#define CHECK(condition) check::expect((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(value, wanted, tolerance) \
  check::expect_near((value), (wanted), (tolerance), #value, __FILE__, __LINE__)
#define CHECK_ERROR(statement, fragment) \
  check::expect_error([&] { statement; }, (fragment), #statement, __FILE__, __LINE__)
