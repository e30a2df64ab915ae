#pragma once

#include <cstddef>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class Error : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// Header line of column names, then rows of numbers; '#' lines are comments.
struct Table {
  std::string path;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;
  std::vector<std::size_t> lines;  // file line of each row

  bool has(const std::string& name) const;
  const std::vector<double>& column(const std::string& name) const;
  std::size_t rows() const { return lines.size(); }
  std::string where(std::size_t row) const;  // "path:line: " of a row
};

// The first column of `required` that is listed in `increasing` must rise strictly from row to row.
Table read_table(const std::string& path, const std::vector<std::string>& required,
                 const std::string& increasing = "");

// Lines `name = number`; '#' lines are comments.
struct Keys {
  std::string path;
  std::map<std::string, double> values;

  bool has(const std::string& name) const { return values.count(name) != 0; }
  double get(const std::string& name) const;
  int code(const std::string& name, int low, int high) const;
};

Keys read_keys(const std::string& path, const std::vector<std::string>& required);

}  // namespace model
