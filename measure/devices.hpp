// Device settings shared by every deck that the lane and the link model fit run
#pragma once

#include <string>

namespace snelim {

// Copies the cell netlist with selft=0 on every npn13G2 instance and returns the copy's path.
std::string without_self_heating(const std::string& cells, const std::string& copy);

}
