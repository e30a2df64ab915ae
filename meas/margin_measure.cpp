#include <iostream>

#include "meas/margin.hpp"

int main(int argc, char** argv)
{
  return meas::margin_measure_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
