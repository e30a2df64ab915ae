#include <iostream>

#include "meas/tools.hpp"

int main(int argc, char** argv)
{
  return meas::lane_measure_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
