#pragma once

#include <string>

#include "model/byte_link.hpp"

namespace model {

// Far-end differential voltage of one lane with its sampler clock and both decisions, as ngspice's wrdata
// writes the lane bench (columns time vdiff clk q_even q_odd), from 0 to `stop`.
void write_waveform(ByteLink& link, int lane, double stop, double step, double vdd, const std::string& path);

}  // namespace model
