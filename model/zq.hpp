#pragma once

#include "model/blocks.hpp"

namespace model {

// Off-chip resistor and replica legs of the ZQ loop, with the comparator's own input offset.
struct ZqLoop {
  Legs legs;
  double external_ohm = 200;
  int replica_legs = 4;
  double vdd = 1.8;
  double offset_v = 0;  // at the comparator's + input
};

// Node the comparator sees: the ZQ pad in the pull-down step, the replica node in the pull-up step.
double zq_node(const ZqLoop& loop, bool pd_on, bool pu_on, int pu, int pd);

// Comparator output: 1 when its + input is above its - input; zq_swap puts vref on the + input.
int zq_high(const ZqLoop& loop, bool pd_on, bool pu_on, bool swap, int pu, int pd);

}  // namespace model
