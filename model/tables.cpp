#include "model/tables.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace model {

namespace {

std::vector<std::string> split(const std::string& line)
{
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word)
    words.push_back(word);
  return words;
}

bool skipped(const std::string& line)
{
  for (char c : line) {
    if (c == '#')
      return true;
    if (!std::isspace(static_cast<unsigned char>(c)))
      return false;
  }
  return true;
}

bool to_number(const std::string& text, double& value)
{
  errno = 0;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string at(const std::string& path, std::size_t line)
{
  return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

bool Table::has(const std::string& name) const
{
  for (const auto& n : names)
    if (n == name)
      return true;
  return false;
}

std::string Table::where(std::size_t row) const
{
  return at(path, row < lines.size() ? lines[row] : 0);
}

const std::vector<double>& Table::column(const std::string& name) const
{
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == name)
      return columns[i];
  throw Error(path + ": no column '" + name + "'");
}

Table read_table(const std::string& path, const std::vector<std::string>& required, const std::string& increasing)
{
  std::ifstream file(path);
  if (!file)
    throw Error(path + ": cannot open block-run table");

  Table table;
  table.path = path;
  std::string line;
  std::size_t number = 0;
  std::size_t header_line = 0;
  while (std::getline(file, line)) {
    ++number;
    if (skipped(line))
      continue;
    table.names = split(line);
    header_line = number;
    break;
  }
  if (table.names.empty())
    throw Error(path + ": empty table, no header line");

  double probe = 0;
  if (to_number(table.names.front(), probe))
    throw Error(at(path, header_line) + "header expected, found the number '" + table.names.front() + "'");
  for (std::size_t i = 0; i < table.names.size(); ++i)
    for (std::size_t j = 0; j < i; ++j)
      if (table.names[i] == table.names[j])
        throw Error(at(path, header_line) + "column '" + table.names[i] + "' appears twice");
  for (const auto& name : required)
    if (!table.has(name))
      throw Error(at(path, header_line) + "missing column '" + name + "'");

  std::size_t rising = table.names.size();
  for (std::size_t i = 0; i < table.names.size(); ++i)
    if (!increasing.empty() && table.names[i] == increasing)
      rising = i;

  table.columns.assign(table.names.size(), {});
  while (std::getline(file, line)) {
    ++number;
    if (skipped(line))
      continue;
    const auto words = split(line);
    if (words.size() < table.names.size())
      throw Error(at(path, number) + "short row, " + std::to_string(words.size()) + " values where the header names " +
                  std::to_string(table.names.size()));
    if (words.size() > table.names.size())
      throw Error(at(path, number) + "long row, " + std::to_string(words.size()) + " values where the header names " +
                  std::to_string(table.names.size()));
    for (std::size_t i = 0; i < words.size(); ++i) {
      double value = 0;
      if (!to_number(words[i], value))
        throw Error(at(path, number) + "'" + words[i] + "' in column '" + table.names[i] + "' is not a number");
      if (i == rising && !table.columns[i].empty() && !(value > table.columns[i].back()))
        throw Error(at(path, number) + table.names[i] + " " + words[i] + " does not increase");
      table.columns[i].push_back(value);
    }
    table.lines.push_back(number);
  }
  if (table.rows() == 0)
    throw Error(path + ": empty table, a header and no rows");
  return table;
}

double Keys::get(const std::string& name) const
{
  auto found = values.find(name);
  if (found == values.end())
    throw Error(path + ": missing key '" + name + "'");
  return found->second;
}

int Keys::code(const std::string& name, int low, int high) const
{
  double value = get(name);
  if (value != std::floor(value) || value < low || value > high)
    throw Error(path + ": key '" + name + "' = " + std::to_string(value) + " is not a whole number from " +
                std::to_string(low) + " to " + std::to_string(high));
  return static_cast<int>(value);
}

Keys read_keys(const std::string& path, const std::vector<std::string>& required)
{
  std::ifstream file(path);
  if (!file)
    throw Error(path + ": cannot open key file");

  Keys keys;
  keys.path = path;
  std::string line;
  std::size_t number = 0;
  while (std::getline(file, line)) {
    ++number;
    if (skipped(line))
      continue;
    const auto words = split(line);
    if (words.size() != 3 || words[1] != "=")
      throw Error(at(path, number) + "expected 'name = number', found '" + line + "'");
    double value = 0;
    if (!to_number(words[2], value))
      throw Error(at(path, number) + "'" + words[2] + "' for key '" + words[0] + "' is not a number");
    if (keys.has(words[0]))
      throw Error(at(path, number) + "key '" + words[0] + "' is given twice");
    keys.values[words[0]] = value;
  }
  if (keys.values.empty())
    throw Error(path + ": no keys");
  for (const auto& name : required)
    if (!keys.has(name))
      throw Error(path + ": missing key '" + name + "'");
  return keys;
}

}  // namespace model
