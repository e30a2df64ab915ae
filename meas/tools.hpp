#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

int prbs_pwl_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int lane_measure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
