// Register loads and output timing against the word clock
#include "check.hpp"
#include "deck.hpp"
#include "prbs.hpp"
#include "word_clock.hpp"

#include <cmath>
#include <string>
#include <vector>

using namespace snelim;
using namespace snelim::testing;

namespace {

constexpr double vdd = 1.2;

// A rail-to-rail step with a 20 ps ramp centred on `at`
std::vector<double> step(const std::vector<double>& time, double at, bool rising)
{
    std::vector<double> values;
    for (double t : time) {
        double part = std::fmin(1, std::fmax(0, (t - at) / 20e-12 + 0.5));
        values.push_back(vdd * (rising ? part : 1 - part));
    }
    return values;
}

std::vector<double> level(const std::vector<double>& time, bool high)
{
    return std::vector<double>(time.size(), high ? vdd : 0);
}

}

void run_checks()
{
    std::vector<double> time;
    for (int i = 0; i <= 20000; ++i)
        time.push_back(i * 1e-12);

    // wclk rises at 1.2, 4.4, 7.6, ... ns and falls 1.6 ns later
    const std::vector<double> rising{1.2e-9, 4.4e-9, 7.6e-9, 10.8e-9, 14e-9, 17.2e-9};
    std::vector<double> falling;
    for (double t : rising)
        falling.push_back(t + 1.6e-9);

    // start codes one step toward the middle of the quadrant, DAC to the neighbour that flips more bits
    check(interior_neighbour(53) == 54 && interior_neighbour(56) == 55 && interior_neighbour(48) == 49 &&
              interior_neighbour(15) == 14 && interior_neighbour(0) == 1 && interior_neighbour(63) == 62,
          "data code steps inside its quadrant");
    for (int code = 0; code < pi_codes; ++code) {
        PiLines trained = pi_lines(code), held = pi_lines(interior_neighbour(code));
        int units = 0;
        for (int j = 0; j < 16; ++j)
            units += trained.unit[j] != held.unit[j];
        check(trained.sign0 == held.sign0 && trained.sign1 == held.sign1 && units == 1,
              "one unit line and no sign line moves", std::to_string(code));
    }
    check(dac_neighbour(64) == 63 && dac_neighbour(63) == 64 && dac_neighbour(0) == 1 && dac_neighbour(127) == 126 &&
              dac_neighbour(65) == 66,
          "DAC neighbour");
    LaneDeck deck;
    deck.dac = 64;
    deck.pi_code = 53;
    deck.held_dac = 63;
    deck.held_pi_code = 54;
    auto trained = register_outputs(deck), held = held_register_outputs(deck);
    int moved = 0;
    for (std::size_t k = 0; k < trained.size(); ++k)
        moved += trained[k].second != held[k].second;
    check(moved == 9, "a data unit, an edge unit and seven DAC bits start off", std::to_string(moved));
    check(held_register_levels(deck).size() == register_levels(deck).size() &&
              held_register_levels(deck) != register_levels(deck),
          "held levels differ from the trained ones");

    // a power-up with start codes holds its registers there, following the rail, until the bias lets go
    deck.bits = 127;
    std::string text = lane_deck(deck, prbs7(127));
    check(text.find(" uic\n") != std::string::npos &&
              text.find("xrx.xpid.u10 0 I = (v(xrx.xpid.u10) - 0) * max(0, min(1, (2.500000e-09 - time) / 500p))") !=
                  std::string::npos &&
              text.find("xrx.xdac.c0 0 I = (v(xrx.xdac.c0) - v(vdd_rail))") != std::string::npos,
          "power-up holds the start codes");
    LaneDeck plain = deck;
    plain.held_dac = plain.held_pi_code = -1;
    check(lane_deck(plain, prbs7(127)).find("Bcode") == std::string::npos, "no hold without start codes");

    // registers: one holds its code, one loads at the first rising wclk
    std::vector<double> steady = level(time, true);
    std::vector<double> prompt = step(time, 1.3e-9, true);
    RegisterLoad load = register_load(time, {{"u0", &steady, true}, {"u5", &prompt, true}}, rising, vdd);
    check(load.started_off.size() == 1 && load.started_off[0] == "u5", "the off register is found");
    check(std::fabs(load.instant - 1.3e-9) < 1e-12 && load.last == "u5", "load instant printed",
          std::to_string(load.instant * 1e9));
    RegisterLoad none = register_load(time, {{"u0", &steady, true}}, rising, vdd);
    check(none.started_off.empty() && none.instant < 0, "nothing to load");

    // a register that flips after the second rising wclk, one that never loads, one that falls away
    std::vector<double> late = step(time, 4.5e-9, false);
    check_throws([&] { register_load(time, {{"u0", &steady, true}, {"c6", &late, false}}, rising, vdd); },
                 "register flipping after the second rising wclk throws");
    std::vector<double> stuck = level(time, false);
    check_throws([&] { register_load(time, {{"u5", &stuck, true}}, rising, vdd); }, "register never loaded throws");
    std::vector<double> lost = step(time, 12e-9, false);
    check_throws([&] { register_load(time, {{"s1", &lost, true}}, rising, vdd); }, "register losing its code throws");
    check_throws([&] { register_load(time, {{"u0", &steady, true}}, {1.2e-9}, vdd); }, "one wclk edge throws");

    // output timing: d0 changes 0.4 ns after each rising wclk, e3 0.5 ns after each falling one
    std::vector<double> d0(time.size(), 0), e3(time.size(), 0), quiet = level(time, false);
    for (std::size_t i = 0; i < time.size(); ++i) {
        int before = 0;
        for (double t : rising)
            before += time[i] > t + 0.4e-9;
        d0[i] = before % 2 ? vdd : 0;
        before = 0;
        for (double t : falling)
            before += time[i] > t + 0.5e-9;
        e3[i] = before % 2 ? vdd : 0;
    }
    std::vector<double> captures(falling.begin() + 1, falling.end() - 1);
    OutputTiming timing = output_timing(time, {{"d0", &d0}, {"e3", &e3}, {"d1", &quiet}}, falling, captures, vdd);
    check(std::fabs(timing.setup - 1.2e-9) < 2e-12 && timing.setup_output == "d0", "setup to the falling wclk",
          std::to_string(timing.setup * 1e9));
    check(std::fabs(timing.hold - 0.5e-9) < 2e-12 && timing.hold_output == "e3", "hold after the falling wclk",
          std::to_string(timing.hold * 1e9));
    check(timing.words == 4, "four words", std::to_string(timing.words));

    // one change moved to 20 ps before a capture, inside the 0.8 ns window
    std::vector<double> close = step(time, falling[3] - 20e-12, true);
    timing = output_timing(time, {{"d0", &d0}, {"d7", &close}}, falling, captures, vdd);
    check(std::fabs(timing.setup - 20e-12) < 2e-12 && timing.setup_output == "d7" && timing.setup < 0.8e-9,
          "a change 20 ps before the capture sets the setup", std::to_string(timing.setup * 1e9));
    std::vector<double> early = step(time, falling[2] + 0.1e-9, true);
    timing = output_timing(time, {{"d0", &d0}, {"d9", &early}}, falling, captures, vdd);
    check(std::fabs(timing.hold - 0.1e-9) < 2e-12 && timing.hold_output == "d9" && timing.hold < 0.8e-9,
          "a change 100 ps after the capture sets the hold", std::to_string(timing.hold * 1e9));

    // a change outside the compared words does not count
    std::vector<double> outside = step(time, falling[0] - 20e-12, true);
    timing = output_timing(time, {{"d0", &d0}, {"d7", &outside}}, falling, captures, vdd);
    check(std::fabs(timing.setup - 1.2e-9) < 2e-12, "a change before the first compared word is left out");

    check_throws([&] { output_timing(time, {{"d1", &quiet}}, falling, captures, vdd); }, "no change throws");
    std::vector<double> shorter(time.size() - 1, 0);
    check_throws([&] { output_timing(time, {{"d1", &shorter}}, falling, captures, vdd); }, "wrong length throws");
}

int main()
{
    return run_tests(run_checks);
}
