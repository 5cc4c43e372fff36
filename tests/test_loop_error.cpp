// Loop error figures on sampling errors with a known answer
#include "check.hpp"
#include "loop_error.hpp"

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace snelim;
using namespace snelim::testing;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui = 100e-12;

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

std::string detail(double value)
{
    return "got " + std::to_string(value);
}

// One error a bit over 5 us: a static offset, 0.05 UI of 1 MHz sine and a square wave of
// the given amplitude and 20 ns period. A 40 ns average holds two whole periods of the square,
// so only the sine is left, at 0.05 sinc(0.04) = 0.04987 UI. A 3.2 ns average keeps the square.
void errors(double offset, double square, std::vector<double>& times, std::vector<double>& values)
{
    times.clear();
    values.clear();
    for (long bit = 0; bit < 50000; ++bit) {
        double t = bit * ui;
        double phase = std::fmod(t, 20e-9);
        times.push_back(t);
        values.push_back(offset + 0.05 * std::sin(2 * pi * 1e6 * t) + (phase < 10e-9 ? square : -square));
    }
}

void run_checks()
{
    std::vector<double> times, values;

    // offset left out of both peaks, either sign
    for (double offset : {0.035, -0.035}) {
        errors(offset, 0.03, times, values);
        LoopError error = loop_error(times, values, 20e-9, 1.6e-9);
        std::string name = offset > 0 ? " (positive offset)" : " (negative offset)";
        check(near(error.offset, offset, 1e-4), "offset is the mean" + name, detail(error.offset));
        check(near(error.tracking, 0.0499, 0.001), "tracking is the sine alone" + name, detail(error.tracking));
        check(near(error.total, 0.08, 0.002), "total holds sine and square" + name, detail(error.total));
    }

    // without the square the two peaks meet
    errors(0.0, 0.0, times, values);
    LoopError sine_only = loop_error(times, values, 20e-9, 1.6e-9);
    check(near(sine_only.total, 0.05, 0.001) && near(sine_only.tracking, 0.0499, 0.001), "sine alone",
          detail(sine_only.total));

    // a larger square raises the total only
    errors(0.0, 0.06, times, values);
    LoopError larger = loop_error(times, values, 20e-9, 1.6e-9);
    check(near(larger.total, 0.11, 0.002) && near(larger.tracking, 0.0499, 0.001), "square of 0.06 UI",
          detail(larger.total));

    // averages
    std::vector<double> steps = {0, 1, 2, 3, 4};
    std::vector<double> ramp = {0, 10, 20, 30, 40};
    std::vector<double> smooth = average_in_time(steps, ramp, 1.0);
    check(near(smooth[0], 5, 1e-12) && near(smooth[2], 20, 1e-12) && near(smooth[4], 35, 1e-12),
          "three-point average of a ramp, ends cut");

    // worst of unequal excursions, either side
    check(near(peak_excursion({0, 0, 0, 4}), 3, 1e-12), "excursion above the mean");
    check(near(peak_excursion({0, 0, 0, -4}), 3, 1e-12), "excursion below the mean");
    check(near(peak_excursion({4, 0, 0, 0}), 3, 1e-12), "excursion first");
    check(near(peak_excursion({2, 2, 2}), 0, 1e-12), "no excursion");

    // missing or garbled input
    const double nan = std::numeric_limits<double>::quiet_NaN();
    check_throws([] { loop_error({}, {}, 20e-9, 1.6e-9); }, "no errors throws");
    check_throws([] { loop_error({0, 1e-10}, {0.01}, 20e-9, 1.6e-9); }, "length mismatch throws");
    check_throws([=] { loop_error({0, 1e-10}, {0.01, nan}, 20e-9, 1.6e-9); }, "NaN error throws");
    check_throws([] { loop_error({1e-10, 0}, {0.01, 0.02}, 20e-9, 1.6e-9); }, "falling times throw");
    check_throws([] { peak_excursion({}); }, "empty excursion throws");
    check_throws([=] { peak_excursion({0, nan}); }, "NaN excursion throws");
}

}

int main()
{
    return run_tests(run_checks);
}
