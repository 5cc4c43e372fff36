// Supply averages and energy per bit from currents with a known answer.
#include "check.hpp"
#include "energy.hpp"
#include "wave.hpp"

#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

bool near(double value, double target, double tolerance)
{
    return std::fabs(value - target) <= tolerance;
}

}

void run_checks()
{
    // 80 mA from 2.5 V and 9 mA from 1.2 V: 210.8 mW, 21.08 pJ/bit at 10 Gb/s
    Wave table = Wave::read("tests/cases/wave_small.dat");
    Energy constant = supply_energy(table.time(), table.column("i(vcc)"), table.column("i(vdd)"), 2.5, 1.2, 5e-12,
                                    55e-12, 10e9);
    check(near(constant.vcc_ma, 80.0, 1e-9) && near(constant.vdd_ma, 9.0, 1e-9), "supply currents 80 and 9 mA");
    check(near(constant.power_mw, 210.8, 1e-9), "power 210.8 mW");
    check(near(constant.pj_per_bit, 21.08, 1e-9), "energy 21.08 pJ/bit");

    // the supplies swapped give a different figure
    Energy swapped = supply_energy(table.time(), table.column("i(vdd)"), table.column("i(vcc)"), 2.5, 1.2, 5e-12,
                                   55e-12, 10e9);
    check(!near(swapped.pj_per_bit, constant.pj_per_bit, 1.0), "swapped supplies change the energy");

    // ramp on an uneven grid, 10 mA rising to 30 mA over 10 ns, averages 20 mA
    std::vector<double> time, ramp, idle;
    for (double t = 0; t < 10e-9; t += (time.size() % 3 + 1) * 7e-12) {
        time.push_back(t);
        ramp.push_back(-(10e-3 + 20e-3 * t / 10e-9));
        idle.push_back(0.0);
    }
    time.push_back(10e-9);
    ramp.push_back(-30e-3);
    idle.push_back(0.0);
    check(near(time_average(time, ramp, 0, 10e-9), -20e-3, 1e-9), "ramp averages 20 mA");
    check(near(time_average(time, ramp, 2.5e-9, 7.5e-9), -20e-3, 1e-9), "centred window averages 20 mA");
    check(near(time_average(time, ramp, 0, 5e-9), -15e-3, 1e-9), "first half averages 15 mA");
    check(near(time_average(time, ramp, 5e-9, 10e-9), -25e-3, 1e-9), "second half averages 25 mA");

    Energy ramp_only = supply_energy(time, ramp, idle, 2.5, 1.2, 0, 10e-9, 10e9);
    check(near(ramp_only.pj_per_bit, 5.0, 1e-6), "20 mA at 2.5 V is 5 pJ/bit");

    // bad input
    check_throws([] { Wave::read("tests/cases/wave_nan.dat"); }, "NaN current throws");
    check_throws([&] { time_average(time, ramp, 5e-9, 11e-9); }, "window past the data throws");
    check_throws([&] { time_average(time, ramp, 6e-9, 5e-9); }, "reversed window throws");
    std::vector<double> short_ramp(ramp.begin(), ramp.end() - 1);
    check_throws([&] { time_average(time, short_ramp, 0, 1e-9); }, "mismatched columns throw");
    check_throws([&] { supply_energy(time, ramp, idle, 2.5, 1.2, 0, 1e-9, 0); }, "zero bit rate throws");
}

int main()
{
    return run_tests(run_checks);
}
