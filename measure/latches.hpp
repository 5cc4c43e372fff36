// Start states of the lane's regenerative loops for its operating point
#pragma once

#include "stress.hpp"

#include <string>
#include <utility>
#include <vector>

namespace snelim {

using NodeLevels = std::vector<std::pair<std::string, std::string>>;

// Nodesets that put every regenerative loop among the devices into one of its two states: each
// cross-coupled npn pair (one collector at "{vcc}", the other at "{vcc-0.3}") and each CMOS loop of
// two inverters, closed directly or through a switch ("0" and "{vdd}" in turn). A loop with a node
// in `given` takes its state from that node, and nodes of `given` are not repeated. The CMOS rails
// are `vss` and `vdd`.
NodeLevels latch_states(const std::vector<Device>& devices, const NodeLevels& given, const std::string& vss,
                        const std::string& vdd);

}
