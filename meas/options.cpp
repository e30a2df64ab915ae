#include "meas/options.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "meas/error.hpp"

namespace meas {

std::vector<std::string> split_words(const std::string& line)
{
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word)
    words.push_back(word);
  return words;
}

double parse_number(const std::string& text, const std::string& what)
{
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (text.empty() || end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(what + ": '" + text + "' is not a number");
  return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  long value = std::strtol(begin, &end, 0);
  if (text.empty() || end == begin || *end != '\0' || errno == ERANGE)
    throw Error(what + ": '" + text + "' is not an integer");
  return value;
}

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& known,
                 const std::set<std::string>& repeatable)
{
  for (std::size_t i = 0; i < args.size(); i += 2) {
    const std::string& name = args[i];
    if (known.count(name) == 0)
      throw Error("unknown option '" + name + "'");
    if (i + 1 >= args.size())
      throw Error("option " + name + " needs a value");
    if (values_.count(name) != 0 && repeatable.count(name) == 0)
      throw Error("option " + name + " is given twice");
    values_[name].push_back(args[i + 1]);
  }
}

bool Options::has(const std::string& name) const
{
  return values_.count(name) != 0;
}

std::vector<std::string> Options::all(const std::string& name) const
{
  auto found = values_.find(name);
  return found == values_.end() ? std::vector<std::string>{} : found->second;
}

std::string Options::text(const std::string& name) const
{
  auto found = values_.find(name);
  if (found == values_.end())
    throw Error("option " + name + " is required");
  return found->second.front();
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
  return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const
{
  return parse_number(text(name), name);
}

double Options::number(const std::string& name, double fallback) const
{
  return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const
{
  return parse_integer(text(name), name);
}

long Options::integer(const std::string& name, long fallback) const
{
  return has(name) ? integer(name) : fallback;
}

}  // namespace meas
