#include <iostream>

#include "meas/tools.hpp"

int main(int argc, char** argv)
{
  return meas::prbs_pwl_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
