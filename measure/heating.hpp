#pragma once

#include "stress.hpp"

#include <map>
#include <string>
#include <vector>

namespace snelim {

// The kit's npn13G2 thermal resistance with self-heating on, rth = scale * (4 / Nx)^exponent in K/W,
// read from the model's rth line.
struct ThermalResistance {
    double scale = 0;
    double exponent = 0;

    double at(double emitters) const;
};
ThermalResistance kit_thermal_resistance(const std::string& model_library);

struct Heating {
    std::string device;
    double emitters = 0;
    double watts = 0;
    double watts_per_emitter = 0;
    double warm_up = 0;  // K
};

// Device with the largest dissipation an emitter unit, from each npn13G2's average dissipation.
// Every npn13G2 of the list must have a dissipation and a plain Nx.
Heating hottest_emitter(const std::vector<Device>& devices, const std::map<std::string, double>& watts,
                        const ThermalResistance& thermal);

// Lines "device watts" as the lane deck echoes them.
std::map<std::string, double> read_dissipation(const std::string& path);

}
