#include <iostream>

#include "meas/block_table.hpp"

int main(int argc, char** argv)
{
  return meas::block_table_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
