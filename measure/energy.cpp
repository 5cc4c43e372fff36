#include "energy.hpp"

#include "wave.hpp"

#include <stdexcept>

namespace snelim {

double time_average(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    if (time.size() < 2 || values.size() != time.size())
        throw std::invalid_argument("average: mismatched waveform");
    if (!(to > from) || from < time.front() || to > time.back())
        throw std::invalid_argument("average: window outside the waveform");

    double area = 0;
    double t_last = from;
    double v_last = interpolate(time, values, from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        if (time[i] >= to)
            break;
        area += 0.5 * (values[i] + v_last) * (time[i] - t_last);
        t_last = time[i];
        v_last = values[i];
    }
    area += 0.5 * (interpolate(time, values, to) + v_last) * (to - t_last);
    return area / (to - from);
}

Energy supply_energy(const std::vector<double>& time, const std::vector<double>& vcc_current,
                     const std::vector<double>& vdd_current, double vcc, double vdd,
                     double from, double to, double bit_rate)
{
    if (!(bit_rate > 0))
        throw std::invalid_argument("energy: bit rate must be positive");
    Energy energy;
    energy.vcc_ma = -time_average(time, vcc_current, from, to) * 1e3;
    energy.vdd_ma = -time_average(time, vdd_current, from, to) * 1e3;
    energy.power_mw = energy.vcc_ma * vcc + energy.vdd_ma * vdd;
    energy.pj_per_bit = energy.power_mw * 1e-3 / bit_rate * 1e12;
    return energy;
}

}
