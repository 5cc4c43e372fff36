// Eye fold, correlation delay and waveform reading on signals with a known answer.
#include "check.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

const double ui = 100e-12;
const double delay = 230e-12;
const double main_level = 0.2;
double post_level = 0.05;
const double ramp = 80e-12;

// NRZ with one post-cursor: bit m sits at A s[m] + B s[m-1] and moves to the next
// level on a linear ramp centred on the boundary. Crossings spread over
// ramp B / (2 A) = 10 ps after each boundary, so the eye is 0.9 UI wide and
// 2 (A - B) = 300 mV high, with its middle 5 ps after the bit centre.
double level(const std::vector<int>& pattern, long m)
{
    auto sign = [&](long n) { return pattern_bit(pattern, n) ? 1.0 : -1.0; };
    return main_level * sign(m) + post_level * sign(m - 1);
}

void synthetic_nrz(const std::vector<int>& pattern, int bits, std::vector<double>& time, std::vector<double>& values)
{
    for (long m = 0; m < bits; ++m) {
        double boundary = delay + m * ui;
        time.push_back(boundary - 0.5 * ramp);
        values.push_back(level(pattern, m - 1));
        time.push_back(boundary + 0.5 * ramp);
        values.push_back(level(pattern, m));
    }
}

std::vector<EyeBit> bit_centres(const std::vector<int>& pattern, int first, int last)
{
    std::vector<EyeBit> bits;
    for (int m = first; m < last; ++m)
        bits.push_back({delay + (m + 0.5) * ui, pattern_bit(pattern, m)});
    return bits;
}

// Pulls the waveform to -100 mV over 15 ps around the given time.
void add_dip(std::vector<double>& time, std::vector<double>& values, double centre)
{
    const double outer = 8e-12, inner = 7e-12;
    std::vector<double> new_time, new_values;
    std::size_t i = 0;
    for (; i < time.size() && time[i] < centre - outer; ++i) {
        new_time.push_back(time[i]);
        new_values.push_back(values[i]);
    }
    for (double offset : {-outer, -inner, inner, outer}) {
        new_time.push_back(centre + offset);
        new_values.push_back(std::fabs(offset) == outer ? interpolate(time, values, centre + offset) : -0.1);
    }
    for (; i < time.size(); ++i) {
        if (time[i] <= centre + outer)
            continue;
        new_time.push_back(time[i]);
        new_values.push_back(values[i]);
    }
    time = new_time;
    values = new_values;
}

bool near(double value, double target, double tolerance)
{
    return std::fabs(value - target) <= tolerance;
}

}

void run_checks()
{
    const std::vector<int> pattern = prbs7(prbs7_period);
    std::vector<double> time, values;
    synthetic_nrz(pattern, 400, time, values);
    std::vector<EyeBit> bits = bit_centres(pattern, 20, 300);

    // known eye
    Eye eye = fold_eye(time, values, bits, ui, 1e-12);
    check(near(eye.height, 0.300, 1e-3), "eye height 300 mV, got " + std::to_string(eye.height * 1e3));
    check(near(eye.width, 0.90, 0.015), "eye width 0.9 UI, got " + std::to_string(eye.width));
    check(near(eye.centre_shift, 5e-12, 1.5e-12), "eye middle 5 ps late, got " + std::to_string(eye.centre_shift * 1e12));

    // a centre estimate 30 ps off is pulled back
    std::vector<EyeBit> early = bits;
    for (EyeBit& bit : early)
        bit.centre -= 30e-12;
    Eye recentred = fold_eye(time, values, early, ui, 1e-12);
    check(near(recentred.width, 0.90, 0.015) && near(recentred.height, 0.300, 1e-3), "fold recentres a late guess");
    for (EyeBit& bit : early)
        bit.centre -= 15e-12;
    Eye edge_cut = fold_eye(time, values, early, ui, 1e-12);
    check(near(edge_cut.width, 0.90, 0.015), "eye across the window edge read whole, got " +
                                                 std::to_string(edge_cut.width));

    // swapped bit values shut the eye
    std::vector<EyeBit> swapped = bits;
    for (EyeBit& bit : swapped)
        bit.value ^= 1;
    Eye shut = fold_eye(time, values, swapped, ui, 1e-12);
    check(shut.height < 0 && shut.width == 0, "swapped values give a shut eye");

    // one weak one after a zero, 150 mV - 80 mV, first and last in the list
    std::vector<double> weak = values;
    int weak_bit = 150;
    while (!(pattern_bit(pattern, weak_bit) && !pattern_bit(pattern, weak_bit - 1)))
        ++weak_bit;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (std::fabs(time[i] - (delay + weak_bit * ui + 0.5 * ramp)) < 1e-15 ||
            std::fabs(time[i] - (delay + (weak_bit + 1) * ui - 0.5 * ramp)) < 1e-15)
            weak[i] -= 0.08;
    std::vector<EyeBit> weak_bits = bit_centres(pattern, weak_bit - 20, weak_bit + 20);
    std::vector<EyeBit> reversed(weak_bits.rbegin(), weak_bits.rend());
    Eye weak_first = fold_eye(time, weak, weak_bits, ui, 1e-12);
    Eye weak_last = fold_eye(time, weak, reversed, ui, 1e-12);
    check(near(weak_first.height, 0.220, 1e-3) && near(weak_last.height, 0.220, 1e-3),
          "weak one lowers the eye to 220 mV in either order");

    // correlation finds the delay of a clean NRZ and sees an inversion
    post_level = 0.0;
    time.clear();
    values.clear();
    synthetic_nrz(pattern, 400, time, values);
    Correlation found = correlation_delay(time, values, pattern, 0.0, ui, 2e-9, 35e-9, 0.0, 2e-9, 1e-12);
    check(near(found.delay, delay, 1.5e-12), "delay 230 ps, got " + std::to_string(found.delay * 1e12));
    std::vector<double> inverted = values;
    for (double& v : inverted)
        v = -v;
    Correlation flipped = correlation_delay(time, inverted, pattern, 0.0, ui, 2e-9, 35e-9, 0.0, 2e-9, 1e-12);
    check(-flipped.trough > flipped.peak, "inverted waveform shows as a trough");

    // a clean eye split by a 15 ps dip is as wide as its longer half
    std::vector<EyeBit> clean_bits = bit_centres(pattern, 20, 300);
    int dip_bit = 150;
    while (!pattern_bit(pattern, dip_bit))
        ++dip_bit;
    double dip_centre = delay + (dip_bit + 0.5) * ui;
    for (double dip_offset : {0.0, -15e-12, 15e-12}) {
        std::vector<double> dip_time = time, dip_values = values;
        add_dip(dip_time, dip_values, dip_centre + dip_offset);
        Eye split = fold_eye(dip_time, dip_values, clean_bits, ui, 1e-12);
        double expected = 0.5 + std::fabs(dip_offset) / ui - 0.075;
        check(near(split.width, expected, 0.015),
              "dip at " + std::to_string(std::lround(dip_offset * 1e12)) + " ps leaves " + std::to_string(expected) +
                  " UI, got " + std::to_string(split.width));
    }
    Eye clean = fold_eye(time, values, clean_bits, ui, 1e-12);
    check(near(clean.width, 1.0, 0.015), "eye without a dip is 1 UI wide, got " + std::to_string(clean.width));

    // reading tables
    Wave wave = Wave::read("tests/cases/wave_small.dat");
    std::vector<double> latch = wave.difference("v(xrx.lap)", "v(xrx.lan)");
    check(wave.time().size() == 5 && near(wave.stop(), 60e-12, 1e-18), "small table read");
    check(near(wave.at(latch, 20e-12), 0.1, 1e-9), "interpolated value");
    std::vector<double> up = crossings(wave.time(), latch, 0.0, +1, 0.0, 1.0);
    std::vector<double> down = crossings(wave.time(), latch, 0.0, -1, 0.0, 1.0);
    check(up.size() == 1 && near(up[0], 10e-12, 1e-16), "rising crossing at 10 ps");
    check(down.size() == 1 && near(down[0], 50e-12, 1e-16), "falling crossing at 50 ps");

    // missing or garbled input
    check_throws([] { Wave::read("tests/cases/no_such_file.dat"); }, "missing table throws");
    check_throws([] { Wave::read("tests/cases/wave_truncated.dat"); }, "truncated table throws");
    check_throws([] { Wave::read("tests/cases/wave_cut_field.dat"); }, "table cut inside its last field throws");
    check_throws([] { Wave::read("tests/cases/wave_nan.dat"); }, "NaN in table throws");
    check_throws([] { Wave::read("tests/cases/wave_header_only.dat"); }, "table without rows throws");
    check_throws([&] { wave.column("v(xrx.ckdp)"); }, "missing column throws");
    std::vector<EyeBit> ones_only;
    for (const EyeBit& bit : bits)
        if (bit.value)
            ones_only.push_back(bit);
    check_throws([&] { fold_eye(time, values, ones_only, ui, 1e-12); }, "eye without zeros throws");
}

int main()
{
    return run_tests(run_checks);
}
