#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <unistd.h>

namespace check {

namespace {

int checks = 0;
int failures = 0;
int tests = 0;
int failed_tests = 0;
std::string current_test;
std::filesystem::path scratch;

void fail(const std::string& message, const char* file, int line)
{
  ++failures;
  std::cout << "FAIL " << current_test << " (" << file << ":" << line << "): " << message << "\n";
}

}  // namespace

void expect(bool ok, const std::string& what, const char* file, int line)
{
  ++checks;
  if (!ok)
    fail(what, file, line);
}

void expect_near(double value, double wanted, double tolerance, const std::string& what, const char* file, int line)
{
  ++checks;
  if (!(std::fabs(value - wanted) <= tolerance)) {
    char text[200];
    std::snprintf(text, sizeof text, " is %.9g, wanted %.9g +- %.3g", value, wanted, tolerance);
    fail(what + text, file, line);
  }
}

void expect_error(const std::function<void()>& action, const std::string& fragment, const std::string& what,
                  const char* file, int line)
{
  ++checks;
  try {
    action();
  } catch (const std::exception& error) {
    if (std::string(error.what()).find(fragment) == std::string::npos)
      fail(what + " failed with \"" + error.what() + "\", which lacks \"" + fragment + "\"", file, line);
    return;
  }
  fail(what + " did not fail", file, line);
}

void run(const std::string& name, const std::function<void()>& test)
{
  current_test = name;
  ++tests;
  int before = failures;
  try {
    test();
  } catch (const std::exception& error) {
    fail(std::string("unexpected error: ") + error.what(), "", 0);
  }
  if (failures != before)
    ++failed_tests;
}

int finish(const std::string& program)
{
  if (!scratch.empty()) {
    std::error_code ignored;
    std::filesystem::remove_all(scratch, ignored);
  }
  std::cout << program << ": " << tests << " tests, " << checks << " checks, " << failed_tests << " tests failed\n";
  return failures == 0 ? 0 : 1;
}

std::string case_path(const std::string& name)
{
  std::filesystem::path path = std::filesystem::path("tests/cases") / name;
  if (!std::filesystem::exists(path))
    throw std::runtime_error("test input " + path.string() + " is missing (run from the project root)");
  return path.string();
}

std::string temp_path(const std::string& name)
{
  if (scratch.empty()) {
    scratch = std::filesystem::temp_directory_path() / ("wphy_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(scratch);
  }
  return (scratch / name).string();
}

void write_text(const std::string& path, const std::string& text)
{
  std::ofstream file(path);
  file << text;
  if (!file)
    throw std::runtime_error("cannot write " + path);
}

}  // namespace check
