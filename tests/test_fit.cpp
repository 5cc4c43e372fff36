// Fit parts on inputs with a known answer, and garbled inputs that must fail.
#include "check.hpp"
#include "fit.hpp"
#include "link.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <complex>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>
#include <stdexcept>
#include <sys/stat.h>
#include <unistd.h>

using namespace snelim;
using namespace snelim::testing;

namespace {

const double pi = 3.14159265358979323846;

std::string write_case(const std::string& name, const std::string& text)
{
    std::string path = "build/test_fit_" + name;
    std::ofstream(path) << text;
    return path;
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

Response synthetic(double gain, std::vector<double> poles, std::vector<double> zeros, double delay)
{
    RationalFit truth;
    truth.gain = gain;
    truth.poles = poles;
    truth.zeros = zeros;
    truth.delay = delay;
    Response r;
    for (double f = 100e6; f < 100e9; f *= std::pow(10.0, 1.0 / 40)) {
        r.frequency.push_back(f);
        r.value.push_back(evaluate(truth, f));
    }
    return r;
}

void tables()
{
    const std::string good = " frequency a_re a_im\n 1e6 1.0 -0.5\n 2e6 0.9 -0.6\n 3e6 0.8 -0.7\n";
    Table table = read_table(write_case("good.dat", good), {"a_re", "a_im"});
    check(table.rows() == 3 && near(table.column("a_im")[2], -0.7, 1e-12), "table: values read");
    check(table.names[0] == "frequency", "table: scale first");

    check_throws([] { read_table(write_case("nan.dat", " v-sweep la\n 0 1\n 1 nan\n 2 3\n"), {}); }, "table: nan");
    check_throws([] { read_table(write_case("cut.dat", " v-sweep la\n 0 1\n 1 2\n 2 -9.000"), {}); },
                 "table: last line cut");
    check_throws([] { read_table(write_case("short.dat", " v-sweep la pad\n 0 1 2\n 1 2\n 2 3 4\n"), {}); },
                 "table: short row");
    check_throws([] { read_table(write_case("missing.dat", " v-sweep la\n 0 1\n 1 2\n"), {"pad"}); },
                 "table: missing column");
    check_throws([] { read_table(write_case("backwards.dat", " time la\n 0 1\n 2 2\n 1 3\n"), {}); },
                 "table: scale runs backwards");
    check_throws([] { read_table("build/test_fit_absent.dat", {}); }, "table: absent file");
    check_throws([] { read_table(write_case("empty.dat", ""), {}); }, "table: empty file");

    std::string log = write_case("tagged.log", "junk\nfit_dac 0 1.5e-3\nOSDI warning\nfit_dac 1 2.5e-3\n");
    auto rows = read_tagged(log, "fit_dac", 2);
    check(rows.size() == 2 && near(rows[1][1], 2.5e-3, 1e-15), "tagged: rows read");
    check(read_tagged(log, "fit_noise", 1).empty(), "tagged: absent tag gives no rows");
    check_throws([] { read_tagged(write_case("tag_short.log", "fit_dac 3\n"), "fit_dac", 2); }, "tagged: short row");
    check_throws([] { read_tagged(write_case("tag_nan.log", "fit_dac 3 nan\n"), "fit_dac", 2); }, "tagged: nan");
}

void pole_fits()
{
    Response two = synthetic(-30, {8e9, 20e9}, {}, 5e-12);
    RationalFit fit = fit_poles(two, 2, 0, 60e9);
    check(fit.poles.size() == 2 && near(fit.poles[0], 8e9, 0.08e9) && near(fit.poles[1], 20e9, 0.2e9),
          "poles: two real poles found", std::to_string(fit.poles[0]) + " " + std::to_string(fit.poles[1]));
    check(near(fit.delay, 5e-12, 0.1e-12), "poles: delay found", std::to_string(fit.delay));
    check(near(fit.gain, -30, 0.1), "poles: inverted gain keeps its sign", std::to_string(fit.gain));

    Response zero = synthetic(10, {6e9, 15e9, 40e9}, {12e9}, 0);
    RationalFit with_zero = fit_lowest_order(zero, 4, 60e9, 0.01);
    check(with_zero.poles.size() == 3 && with_zero.zeros.size() == 1, "poles: order with one zero",
          std::to_string(with_zero.poles.size()) + " poles");
    check(with_zero.zeros.size() == 1 && near(with_zero.zeros[0], 12e9, 0.5e9), "poles: zero found");
    check(near(bandwidth(synthetic(1, {10e9}, {}, 0)), 10e9, 0.05e9), "bandwidth of one pole");
    check(near(falls_to(synthetic(1, {10e9}, {}, 0), 0.316), 30e9, 1.8e9), "one pole falls 10 dB near 3 times its corner");

    Table ratio;
    ratio.names = {"frequency", "a_re", "a_im", "b_re", "b_im"};
    ratio.columns = {{1e9, 2e9}, {2, 0}, {0, 2}, {1, 0}, {0, 0}};
    check_throws([&] { response(ratio, "a", "b"); }, "response: zero denominator");
    ratio.columns[3] = {1, 1};
    ratio.columns[4] = {0, 1};
    Response quotient = response(ratio, "a", "b");
    check(near(quotient.value[1].real(), 1, 1e-12) && near(quotient.value[1].imag(), 1, 1e-12), "response: complex quotient");

    Response garbled = two;
    garbled.value[10] = std::complex<double>(NAN, 0);
    check_throws([&] { fit_poles(garbled, 2, 0, 60e9); }, "poles: nan in the response");
    Response unordered = two;
    std::swap(unordered.frequency[3], unordered.frequency[4]);
    check_throws([&] { fit_poles(unordered, 2, 0, 60e9); }, "poles: frequency not rising");
}

void filters()
{
    const double dt = 0.05e-12, pole = 10e9;
    std::vector<double> step(8000, 1.0);
    step[0] = 0;
    std::vector<double> out = filter(step, dt, {pole}, {});
    double tau = 1 / (2 * pi * pole);
    std::size_t at_tau = static_cast<std::size_t>(tau / dt);
    check(near(out[at_tau], 1 - std::exp(-1.0), 0.005), "filter: one pole at its time constant",
          std::to_string(out[at_tau]));
    check(near(out.back(), 1, 1e-6), "filter: unity dc gain");

    std::vector<double> x = {-1, 0, 1}, y = {-0.3, 0, 0.3};
    check(near(table_lookup(x, y, 0.5), 0.15, 1e-12) && near(table_lookup(x, y, 5), 0.3, 1e-12),
          "lookup: inside and clamped");
}

void decisions()
{
    const double instant = 7e-12;
    std::vector<DecisionSample> samples;
    for (double offset = -40e-12; offset < 40e-12; offset += 0.37e-12)
        samples.push_back({offset, offset < instant});
    Decision decision = decision_instant(samples, 1e-12);
    check(near(decision.instant, instant, 0.4e-12), "decision: instant found", std::to_string(decision.instant));

    std::vector<DecisionSample> reversed = samples;
    for (auto& sample : reversed)
        sample.after = !sample.after;
    check_throws([&] { decision_instant(reversed, 1e-12); }, "decision: swapped sides fail");

    std::vector<DecisionSample> stray = samples;
    stray.push_back({-30e-12, false});
    check_throws([&] { decision_instant(stray, 3e-12); }, "decision: a stray sample far from the instant fails");
    std::vector<DecisionSample> close = samples;
    close.push_back({instant + 0.8e-12, true});
    Decision blurred = decision_instant(close, 3e-12);
    check(blurred.wrong == 1 && near(blurred.spread, 0.8e-12, 0.4e-12), "decision: a close stray sample is counted");

    std::vector<DecisionSample> late;
    for (double offset = -40e-12; offset < 40e-12; offset += 0.37e-12)
        late.push_back({offset, offset < -20e-12});
    check(near(decision_instant(late, 1e-12).instant, -20e-12, 0.4e-12), "decision: early instant found");
    check_throws([] { decision_instant({{1e-12, true}, {2e-12, false}}, 1e-12); }, "decision: too few samples");
}

void instants()
{
    const double period = 200e-12, reference = 18.75e-12;
    // two windows of 1 ns, the second near the period boundary
    std::vector<double> crossings;
    for (int k = 0; k < 5; ++k)
        crossings.push_back(3e-9 + reference + 30e-12 + k * period);
    for (int k = 0; k < 5; ++k)
        crossings.push_back(4e-9 + reference + 199.5e-12 + k * period + (k % 2 ? 0.2e-12 : -0.2e-12));
    double creep = 0;
    auto found = window_instants(crossings, {3e-9, 4e-9, 5e-9}, 0.5e-9, reference, period, &creep);
    check(found.size() == 2 && near(found[0], 30e-12, 1e-15), "windows: instant against the reference");
    check(found.size() == 2 && near(found[1], 199.5e-12, 0.05e-12), "windows: mean across the period boundary",
          std::to_string(found[1] * 1e12));
    check(near(creep, 0.2e-12, 0.05e-12), "windows: creep to the first crossing after the window",
          std::to_string(creep * 1e12));
    std::vector<double> moving = crossings;
    moving[9] += 3e-12;
    window_instants(moving, {3e-9, 4e-9, 5e-9}, 0.5e-9, reference, period, &creep);
    check(near(creep, 2.8e-12, 0.05e-12), "windows: a late move shows as creep", std::to_string(creep * 1e12));
    check_throws([&] { window_instants(crossings, {3e-9, 4e-9, 5e-9, 6e-9}, 0.5e-9, reference, period); },
                 "windows: an empty window fails");
    // a longer first window, whose early crossings carry the code before
    std::vector<double> longer = crossings;
    for (int k = 0; k < 3; ++k)
        longer[k] += 5e-12;
    auto late = window_instants(longer, {2.5e-9, 4e-9, 5e-9}, 0.5e-9, reference, period);
    check(near(late[0], 30e-12, 1e-15), "windows: a longer window is read at its end", std::to_string(late[0] * 1e12));

    std::vector<double> rising(64), falling(64);
    for (int c = 0; c < 64; ++c) {
        rising[c] = std::fmod(150e-12 + c * period / 64, period);
        falling[c] = std::fmod(150e-12 + (64 - c) * period / 64, period);
    }
    bool passed_up = true, passed_down = true;
    try {
        check_code_instants(rising, period, "rising");
    } catch (...) {
        passed_up = false;
    }
    try {
        check_code_instants(falling, period, "falling");
    } catch (...) {
        passed_down = false;
    }
    check(passed_up && passed_down, "codes: monotonic tables either way pass");
    std::vector<double> swapped = rising;
    std::swap(swapped[20], swapped[21]);
    check_throws([&] { check_code_instants(swapped, period, "swapped"); }, "codes: two swapped codes fail");
    std::vector<double> doubled = rising;
    for (int c = 0; c < 64; ++c)
        doubled[c] = std::fmod(2 * rising[c], period);
    check_throws([&] { check_code_instants(doubled, period, "doubled"); }, "codes: two periods fail");
    check_throws([&] { check_code_instants(std::vector<double>(63, 0.0), period, "short"); }, "codes: 63 codes fail");
}

void dac_and_stages()
{
    std::vector<int> codes(dac_codes);
    std::vector<double> volts(dac_codes), inverted(dac_codes);
    for (int c = 0; c < dac_codes; ++c) {
        codes[c] = c;
        volts[c] = 0.5e-3 * (c - 63.5) + 1e-3;
        inverted[c] = -0.7e-3 * (c - 63.5);
    }
    DacFit dac = fit_dac(codes, volts, 64);
    check(near(dac.volts_per_code, 0.5e-3, 1e-9) && near(dac.at_zero_code, 1.25e-3, 1e-9), "dac: slope and offset");
    check(near(fit_dac(codes, inverted, 64).volts_per_code, -0.7e-3, 1e-9), "dac: negative sign kept");
    std::vector<double> kink = volts;
    kink[80] = kink[78];
    check_throws([&] { fit_dac(codes, kink, 64); }, "dac: non-monotonic sweep fails");
    std::vector<int> few(codes.begin(), codes.begin() + 95);
    check_throws([&] { fit_dac(few, std::vector<double>(volts.begin(), volts.begin() + 95), 64); },
                 "dac: 95 codes fail");
    std::vector<int> short_top(codes.begin(), codes.begin() + 100);
    check_throws([&] { fit_dac(short_top, std::vector<double>(volts.begin(), volts.begin() + 100), 64); },
                 "dac: a sweep that stops at code 99 fails");
    std::vector<int> missing_top(codes.begin(), codes.end() - 1);
    DacFit partial = fit_dac(missing_top, std::vector<double>(volts.begin(), volts.end() - 1), 64);
    check(near(partial.volts_per_code, 0.5e-3, 1e-9) && near(partial.at_zero_code, 1.25e-3, 1e-9),
          "dac: a missing top code keeps slope and offset");

    // sweep file: a repeated plot and a missing value are codes not solved
    {
        const std::string path = "test_fit_dac_sweep.txt";
        {
            std::ofstream file(path);
            for (int c = 0; c < 64; ++c) {
                if (c == 63)
                    file << "fit_dac 63 0.031 op63\n";  // plot of code 62 again
                else if (c == 10)
                    file << "fit_dac 10\n";
                else
                    file << "fit_dac " << c << ' ' << 0.5e-3 * (c - 32) << " op" << c + 1 << '\n';
            }
        }
        DacSweep sweep = read_dac_sweep(path, 64);
        check(sweep.codes.size() == 62 && sweep.codes.back() == 62 && sweep.codes[10] == 11,
              "dac sweep: failed codes left out");
        {
            std::ofstream file(path);
            file << "fit_dac 0 0.001 op1\n";
        }
        check_throws([&] { read_dac_sweep(path, 64); }, "dac sweep: a short file fails");
        {
            std::ofstream file(path);
            for (int c = 0; c < 64; ++c)
                file << (c == 5 ? "garbage\n" : "fit_dac " + std::to_string(c) + " 0.001 op" + std::to_string(c + 1) + "\n");
        }
        check_throws([&] { read_dac_sweep(path, 64); }, "dac sweep: a garbled line fails");
        std::remove(path.c_str());
        check_throws([&] { read_dac_sweep(path, 64); }, "dac sweep: a missing file fails");
    }

    // bit weights: a binary DAC with a heavy bit 3 and a light bit 6, read at the fit's own codes
    {
        const std::vector<double> weights = {0.5e-3, 1.0e-3, 2.0e-3, 4.6e-3, 8.0e-3, 16.0e-3, 31.5e-3};
        auto dac_value = [&](int code) {
            double v = -32e-3;
            for (int b = 0; b < dac_bits; ++b)
                if ((code >> b) & 1)
                    v += weights[b];
            return v;
        };
        DacSweep sweep;
        for (int code : dac_sweep_codes) {
            sweep.codes.push_back(code);
            sweep.volts.push_back(dac_value(code));
        }
        DacBits bits = fit_dac_bits(sweep);
        check(bits.weights.size() == 7 && near(bits.offset, -32e-3, 1e-12) && near(bits.weights[3], 4.6e-3, 1e-12) &&
                  near(bits.weights[6], 31.5e-3, 1e-12) && bits.worst_residual < 1e-12,
              "dac bits: offset and weights");
        check(bits.transfer.size() == 128 && near(bits.transfer[43], dac_value(43), 1e-12) &&
                  near(bits.transfer[30], dac_value(30), 1e-12) && near(bits.transfer[100], dac_value(100), 1e-12),
              "dac bits: codes never swept");
        // bit 6 a code light: 63 to 64 falls, which the line fit through all codes rejects
        std::vector<int> all(dac_codes);
        for (int c = 0; c < dac_codes; ++c)
            all[c] = c;
        check_throws([&] { fit_dac(all, bits.transfer, 64); }, "dac bits: a light top bit fails as non-monotonic");

        DacSweep inverted = sweep;
        for (double& v : inverted.volts)
            v = -v;
        check(near(fit_dac_bits(inverted).weights[0], -0.5e-3, 1e-12), "dac bits: negative sign kept");

        DacSweep bent = sweep;
        bent.volts[7] += 0.3e-3;  // code 42 off the sum of its bits
        check(fit_dac_bits(bent).worst_residual > 0.1e-3, "dac bits: a code off the sum of its bits shows");

        DacSweep no_bit4;
        for (std::size_t i = 0; i < sweep.codes.size(); ++i)
            if (!((sweep.codes[i] >> 4) & 1)) {
                no_bit4.codes.push_back(sweep.codes[i]);
                no_bit4.volts.push_back(sweep.volts[i]);
            }
        check_throws([&] { fit_dac_bits(no_bit4); }, "dac bits: a bit that no code sets fails");
        DacSweep eight;
        eight.codes = {0, 1, 2, 4, 8, 16, 32, 64};
        for (int code : eight.codes)
            eight.volts.push_back(dac_value(code));
        check_throws([&] { fit_dac_bits(eight); }, "dac bits: as many codes as unknowns fail");
        DacSweep garbled = sweep;
        garbled.volts[3] = NAN;
        check_throws([&] { fit_dac_bits(garbled); }, "dac bits: nan fails");
        DacSweep beyond = sweep;
        beyond.codes.back() = 128;
        check_throws([&] { fit_dac_bits(beyond); }, "dac bits: a code past 127 fails");
    }

    // the sweep deck drives the seven lines of offset_dac in port order, bit 6 from the code's top bit
    {
        FitSetup setup;
        setup.root = ".";
        setup.dir = "build/test_fit_runs";
        setup.header = "header.spice";
        setup.cells = "cells.spice";
        const std::string deck = dac_deck(setup);
        check(deck.find("\nxdac c0 c1 c2 c3 c4 c5 c6 vdd idacp idacn vdd 0 bias offset_dac\n") != std::string::npos,
              "dac deck: seven code lines, then wclk held high");
        check(deck.find("\nBc6 c6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))\n") !=
                  std::string::npos,
              "dac deck: line 6 carries the weight of 64");
        check(deck.find(".param dac_code=64\n") != std::string::npos, "dac deck: zero code at the start");
        std::string sweep_line = "\nforeach code";
        for (int code : dac_sweep_codes)
            sweep_line += " " + std::to_string(code);
        check(deck.find(sweep_line + "\n") != std::string::npos && dac_sweep_codes.back() == 127,
              "dac deck: sweep up to code 127");
    }

    // stage 0 linear with gain 3, stage 1 a mild tanh, stage 2 a hard one
    std::vector<double> input, linear, soft, hard;
    for (double x = -0.1; x <= 0.1001; x += 0.001) {
        input.push_back(x);
        linear.push_back(3 * x);
        soft.push_back(0.3 * std::tanh(5 * x / 0.3));
        hard.push_back(0.3 * std::tanh(100 * x / 0.3));
    }
    std::vector<SmallSignal> small = {small_signal(input, linear), small_signal(input, soft), small_signal(input, hard)};
    check(near(small[0].slope, 3, 1e-9) && near(small[0].centre, 0, 1e-12), "stages: small signal of a line");
    check(first_limiting_stage(input, {linear, soft, hard}, small, 0.02, 0.9) == 2, "stages: third stage limits");
    check(first_limiting_stage(input, {linear, hard, soft}, {small[0], small[2], small[1]}, 0.02, 0.9) == 1,
          "stages: second stage limits when it comes first");
    check(first_limiting_stage(input, {linear}, {small[0]}, 0.02, 0.9) == -1, "stages: none limits");
    check_throws([&] { first_limiting_stage(input, {linear}, {small[0]}, 0.5, 0.9); }, "stages: sweep too narrow");
}

void parameter_file()
{
    LinkParams p;
    p.corner = "typ";
    p.front_poles = {5e9, 50e9};
    p.limiter_in = {-0.1, 0, 0.1};
    p.limiter_out = {-0.3, 0, 0.3};
    p.output_poles = {30e9};
    for (int c = 0; c < 64; ++c) {
        p.data_instant[c] = c * 3.125e-12;
        p.edge_falling_instant[c] = 1e-10 + c * 1e-12;
    }
    p.dac_volts_per_code = -0.49e-3;
    const std::string path = "build/test_fit_params.txt";
    write_params(p, path, "test_fit");
    LinkParams back = read_params(path);
    check(back.front_poles.size() == 2 && back.output_zeros.empty() && near(back.edge_falling_instant[63], 1.63e-10, 1e-20) &&
              near(back.dac_volts_per_code, -0.49e-3, 1e-15),
          "parameters: round trip");

    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    auto without = [&](const std::string& key) {
        std::size_t at = text.find("\n" + key + " =");
        return text.substr(0, at + 1) + text.substr(text.find('\n', at + 1) + 1);
    };
    check_throws([&] { read_params(write_case("params_missing.txt", without("data_falling_instant"))); },
                 "parameters: missing key");
    check_throws([&] { read_params(write_case("params_twice.txt", text + "output_zeros = 1e9\n")); },
                 "parameters: repeated key");
    std::string garbled = text;
    garbled.replace(garbled.find("output_delay = 0"), 16, "output_delay = nan");
    check_throws([&] { read_params(write_case("params_nan.txt", garbled)); }, "parameters: nan");
}

const std::string register_cell =
    "* cells\n"
    ".subckt pi_dff d q qb ck vdd vss drive=1\n"
    "XM1 ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u\n"
    "XM3 d ckn y vss sg13_lv_nmos w=0.3u l=0.13u\n"
    "XM11 x ck z vss sg13_lv_nmos w=0.3u l=0.13u\n"
    "XM13 qb ckn z vss sg13_lv_nmos w=0.15u l=0.13u\n"
    "XM15 q z vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u\n"
    "XM16 q z vdd vdd sg13_lv_pmos\n"
    "+ w={1u*drive} l=0.13u\n"
    "XM17 qb q vss vss sg13_lv_nmos w={0.5u*drive} l=0.13u\n"
    "XM18 qb q vdd vdd sg13_lv_pmos w={1u*drive} l=0.13u\n"
    ".ends pi_dff\n"
    ".subckt pi ip in\n"
    "XM1 a b c d sg13_lv_nmos w=1u l=0.13u\n"
    ".ends pi\n";

// The clock decks see every pi_dff as its output stage, loaded from d.
void held_registers()
{
    const std::string copy = "build/test_fit_register_held.spice";
    registers_held(write_case("register.spice", register_cell), copy);
    std::ifstream in(copy);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    check(text.find("Ez z vss vdd d 1\n") != std::string::npos, "held register: z is the inverse of d");
    check(text.find("XM15 q z") != std::string::npos && text.find("XM16 q z vdd vdd sg13_lv_pmos\n+ w=") != std::string::npos &&
              text.find("XM17 qb q") != std::string::npos && text.find("XM18 qb q") != std::string::npos,
          "held register: output stage kept with its continuation line", text);
    check(text.find("XM3 ") == std::string::npos && text.find("XM11 ") == std::string::npos &&
              text.find("XM13 ") == std::string::npos && text.find("XM1 ckn") == std::string::npos,
          "held register: latches, clock inverter and keepers dropped", text);
    check(text.find("XM1 a b c d") != std::string::npos, "held register: other cells untouched", text);

    std::string no_stage = register_cell;
    no_stage.replace(no_stage.find("XM17 qb q"), 9, "XM17 qb x");
    check_throws([&] { registers_held(write_case("register_no_stage.spice", no_stage), copy); },
                 "held register: a cell without its output stage fails");
    check_throws([&] { registers_held(write_case("register_none.spice", "* cells\n"), copy); },
                 "held register: cells without pi_dff fail");
}

// The decks run under a stand-in for ngspice that answers the bias deck and fails on one clock deck.
void failing_deck()
{
    mkdir("build/test_fit_bin", 0755);
    mkdir("build/test_fit_runs", 0755);
    {
        std::ofstream script("build/test_fit_bin/ngspice");
        script << "#!/bin/sh\n"
                  "case \"$2\" in\n"
                  "  *fit_bias*) echo 'fit_bias 0.09 0.44 0.62 0.83' ;;\n"
                  "  *fit_clock2*) exit 1 ;;\n"
                  "esac\n"
                  "exit 0\n";
    }
    chmod("build/test_fit_bin/ngspice", 0755);
    const char* old_path = std::getenv("PATH");
    // absolute, because each run starts in its own folder
    char here[4096];
    if (!getcwd(here, sizeof here))
        throw std::runtime_error("no working directory");
    std::string path = std::string(here) + "/build/test_fit_bin:" + (old_path ? old_path : "");
    setenv("PATH", path.c_str(), 1);

    FitSetup setup;
    setup.corner = "typ";
    setup.root = ".";
    setup.dir = "build/test_fit_runs";
    setup.header = "header.spice";
    setup.cells = write_case("register.spice", register_cell);
    std::string message;
    try {
        run_fit(setup);
    } catch (const std::exception& failure) {
        message = failure.what();
    }
    check(message.find("fit_clock2") != std::string::npos, "runs: a failed clock deck stops the fit by name", message);
    setenv("PATH", old_path ? old_path : "", 1);
}

}

// A latch that flips at +1 mV on its input must read zeros at +0.5 mV in the model.
void latch_sign()
{
    std::vector<double> input, output;
    for (int i = -50; i <= 50; ++i) {
        input.push_back(i * 0.1e-3);
        output.push_back(0.3 * std::tanh((input.back() - 1e-3) / 0.5e-3));
    }
    const double offset = latch_offset(input, output);
    check(near(offset, -1e-3, 1e-9), "latch: offset is the negated threshold", std::to_string(offset * 1e3) + " mV");

    LinkParams p;
    p.front_gain = 1;
    p.limiter_in = {-1, 0, 1};
    p.limiter_out = {-1, 0, 1};
    p.dac_volts_per_code = 0.5e-3;
    for (int c = 0; c < interpolator_codes; ++c) {
        p.data_instant[c] = std::fmod(20e-12 + c * 3.125e-12, clock_period);
        p.edge_instant[c] = p.data_instant[c];
    }
    p.data_latch_offset = p.edge_latch_offset = offset;
    auto quiet_word = [&](double input_offset) {
        p.input_offset = input_offset;
        Stimulus stimulus;
        stimulus.noise = false;
        LinkModel model(p, nominal_channel(), stimulus);
        model.set_quiet(true);
        model.set_codes(LinkCodes{});
        LaneWord word;
        for (int k = 0; k < 8; ++k)
            word = model.next_word();
        return word.d;
    };
    check(quiet_word(0.5e-3) == 0u, "latch: the model reads zeros below the threshold");
    check(quiet_word(1.5e-3) == 0xffffffffu, "latch: the model reads ones above the threshold");
}

int main()
{
    return run_tests([] {
        tables();
        pole_fits();
        filters();
        decisions();
        instants();
        dac_and_stages();
        parameter_file();
        held_registers();
        failing_deck();
        latch_sign();
    });
}
