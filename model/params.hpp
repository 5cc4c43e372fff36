// Link model parameters at one corner, as fitted from the block decks
#pragma once

#include <array>
#include <string>
#include <vector>

namespace snelim {

constexpr int interpolator_codes = 64;
constexpr int dac_bits = 7;
constexpr int dac_codes = 1 << dac_bits;

struct LinkParams {
    std::string corner;

    // receiver input at the bond pads, differential (half the capacitance of one side), as the channel's load
    double input_resistance = 100.0;     // ohm, at 100 MHz
    double input_capacitance = 100e-15;  // F, at 5 GHz

    // pad to the first limiting stage
    double front_gain = 1.0;             // V/V at 100 MHz
    std::vector<double> front_poles;     // Hz, real
    std::vector<double> front_zeros;     // Hz, real

    // static limiter, differential in to differential out
    std::vector<double> limiter_in;      // V, rising
    std::vector<double> limiter_out;     // V

    // limiter to the loaded samplers
    std::vector<double> output_poles;    // Hz, real
    std::vector<double> output_zeros;    // Hz, real, fewer than the poles
    double output_delay = 0.0;           // s, pad to latch input besides the poles

    // decision
    double data_latch_offset = 0.0;      // V at the latch input
    double edge_latch_offset = 0.0;      // V at the latch input

    // sampling instants of each code, modulo the 200 ps clock period, against the rising I clock at the
    // bench source, as seen at the latch input: D0 and E90 on the rising data and edge clocks, D180 and
    // E270 on the falling ones
    std::array<double, interpolator_codes> data_instant{};          // s
    std::array<double, interpolator_codes> edge_instant{};          // s
    std::array<double, interpolator_codes> data_falling_instant{};  // s
    std::array<double, interpolator_codes> edge_falling_instant{};  // s

    // offset DAC, input-referred: the front end acts as if input_offset + (code - dac_zero_code) *
    // dac_volts_per_code were added to the pad voltage
    double dac_volts_per_code = 0.5e-3;  // V a code, signed
    int dac_zero_code = 64;
    double input_offset = 0.0;           // V at dac_zero_code

    // noise
    double input_noise_rms = 0.0;        // V, input-referred
    double baseline_shift = 0.0;         // V at the latch input after a 31-bit run, self-heating
};

// Plain text, one "key = value [value ...]" a line, '#' starts a comment. Every key must be present
// exactly once and every value finite.
void write_params(const LinkParams& params, const std::string& path, const std::string& written_by);
LinkParams read_params(const std::string& path);

}
