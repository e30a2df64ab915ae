#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace meas {

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
std::vector<std::string> split_words(const std::string& line);  // at white space

class Options {
public:
  Options(const std::vector<std::string>& args, const std::set<std::string>& known,
          const std::set<std::string>& repeatable = {});

  bool has(const std::string& name) const;
  std::vector<std::string> all(const std::string& name) const;

  std::string text(const std::string& name) const;
  std::string text(const std::string& name, const std::string& fallback) const;
  double number(const std::string& name) const;
  double number(const std::string& name, double fallback) const;
  long integer(const std::string& name) const;
  long integer(const std::string& name, long fallback) const;

private:
  std::map<std::string, std::vector<std::string>> values_;
};

}  // namespace meas
