#include "model/zq.hpp"

#include "model/tables.hpp"

namespace model {

// The leg table is taken at the pad at vdd/2 and used as a fixed resistance at every node voltage.
double zq_node(const ZqLoop& loop, bool pd_on, bool pu_on, int pu, int pd)
{
  if (pu < 0 || pu > 63 || pd < 0 || pd > 63)
    throw Error("ZQ codes must be 0 to 63");
  const double n = loop.replica_legs;
  const double pull_down = loop.legs.pd_ohm[static_cast<std::size_t>(pd)] / n;
  const double pull_up = loop.legs.pu_ohm[static_cast<std::size_t>(pu)] / n;
  if (pu_on)
    return loop.vdd * pull_down / (pull_up + pull_down);
  if (pd_on)
    return loop.vdd * pull_down / (loop.external_ohm + pull_down);
  return loop.vdd;
}

int zq_high(const ZqLoop& loop, bool pd_on, bool pu_on, bool swap, int pu, int pd)
{
  const double node = zq_node(loop, pd_on, pu_on, pu, pd);
  const double vref = 0.5 * loop.vdd;
  const double plus = swap ? vref : node;
  const double minus = swap ? node : vref;
  return plus + loop.offset_v > minus ? 1 : 0;
}

}  // namespace model
