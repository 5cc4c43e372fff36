#pragma once

#include <vector>

namespace snelim {

// Time average over [from, to] by the trapezoid rule.
double time_average(const std::vector<double>& time, const std::vector<double>& values, double from, double to);

struct Energy {
    double vcc_ma = 0;
    double vdd_ma = 0;
    double power_mw = 0;
    double pj_per_bit = 0;
};

// Supply currents as ngspice reports them for a source, negative while it delivers.
Energy supply_energy(const std::vector<double>& time, const std::vector<double>& vcc_current,
                     const std::vector<double>& vdd_current, double vcc, double vdd,
                     double from, double to, double bit_rate);

}
