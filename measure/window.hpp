#pragma once

#include <map>
#include <string>
#include <vector>

namespace snelim {

struct NodeWindow {
    std::vector<double> time;
    std::vector<std::vector<double>> voltage;  // [point][node], nodes in the order given
};

// Node voltages at every point of an ascii ngspice rawfile whose vectors after the scale are
// named n0, n1, ... in the order of nodes. Checks the point count that the header gives.
NodeWindow read_node_window(const std::string& raw_path, const std::vector<std::string>& nodes);

}
