// Self-checking bench of the logic on the link model
#include "runs.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace snelim;

namespace {

const char* usage =
    "usage: snelim_logic_bench --params FILE\n"
    "  Runs the Verilated logic on the link model through its bring-up, PRBS, jitter, trim and\n"
    "  offset-drift cases, and prints failures and cases.\n";

struct Outcome {
    bool passed = false;
    std::string detail;
};

struct Case {
    std::string name;
    std::function<Outcome()> run;
};

LinkParams params;
Channel channel;

// words of a few microseconds, and the bring-up limit
constexpr long check_words = 256;
constexpr long bring_up_words = 20000;
constexpr long words_per_period = 313;  // 1 us of 3.2 ns words

std::string describe(const Training& training)
{
    std::ostringstream text;
    text << state_name(training.state) << " after " << training.words << " words";
    if (training.state == State::fail)
        text << ", cause " << cause_name(training.cause);
    if (training.reached_run)
        text << ", dac " << training.dac << ", data code " << training.data_code << ", " << training.errors
             << " errors in " << training.checked_bits << " bits";
    return text.str();
}

bool trained_clean(const Training& training)
{
    return training.reached_run && training.state == State::run && training.errors == 0 && training.checked_bits > 0;
}

// DAC code that cancels the untrimmed input offset
double ideal_dac(const LinkParams& p, double offset)
{
    return p.dac_zero_code - offset / p.dac_volts_per_code;
}

Outcome prbs7_bring_up()
{
    LinkBench bench(params, channel, Stimulus{});
    Training training = train(bench, bring_up_words, check_words);
    Outcome outcome;
    outcome.detail = describe(training);
    double dac_error = std::fabs(training.dac - ideal_dac(params, params.input_offset));
    outcome.passed = trained_clean(training) && bench.locked() && dac_error <= 2;
    return outcome;
}

Outcome prbs31()
{
    Stimulus stimulus;
    stimulus.pattern = Pattern::prbs31;
    LinkBench bench(params, channel, stimulus);
    bench.keep_trace = true;
    bench.reset();
    bench.write(registers::checker, checker_prbs31);
    Training training;
    training.reached_run = bench.run_until(State::run, bring_up_words);
    training.words = bench.trace.size();
    Outcome outcome;
    if (training.reached_run) {
        bench.write(registers::error_count_low, 0);
        bench.run(check_words);
        training.errors = bench.error_count();
        training.checked_bits = 64 * (check_words / 2);
        training.dac = bench.codes().dac;
        training.data_code = bench.codes().data;
    }
    training.state = bench.state();
    training.cause = bench.cause();
    outcome.detail = describe(training);
    outcome.passed = trained_clean(training) && bench.read(registers::checker) == checker_prbs31;
    return outcome;
}

Outcome frequency_offset_with_jitter()
{
    Stimulus stimulus;
    stimulus.frequency_offset = 200e-6;
    stimulus.sine_jitter_pp = 0.4 * link_unit_interval;
    stimulus.sine_frequency = 1e6;
    stimulus.seed = 3;
    LinkBench bench(params, channel, stimulus);
    Training training = train(bench, bring_up_words, check_words);
    Outcome outcome;
    if (!trained_clean(training)) {
        outcome.detail = describe(training);
        return outcome;
    }
    bench.write(registers::error_count_low, 0);
    bool held = true;
    for (long k = 0; k < 5 * words_per_period; ++k) {
        bench.step();
        held = held && bench.locked() && !bench.fail();
    }
    uint32_t errors = bench.error_count();
    State state = bench.state();
    std::ostringstream text;
    text << describe(training) << "; then " << errors << " errors over 5 periods of the sinusoid, ends in "
         << state_name(state) << (held ? "" : ", lost lock");
    outcome.detail = text.str();
    outcome.passed = held && errors == 0 && state == State::run;
    return outcome;
}

Outcome offset_beyond_trim_range()
{
    LinkParams beyond = params;
    beyond.input_offset = 40e-3;  // the trim reaches 32 mV
    LinkBench bench(beyond, channel, Stimulus{});
    Training training = train(bench, bring_up_words, 0);
    Outcome outcome;
    outcome.detail = describe(training);
    outcome.passed = training.state == State::fail && training.cause == Cause::trim_range && bench.fail();
    return outcome;
}

Outcome line_not_quiet()
{
    Stimulus stimulus;
    stimulus.obeys_quiet = false;
    LinkBench bench(params, channel, stimulus);
    Training training = train(bench, bring_up_words, 0);
    Outcome outcome;
    outcome.detail = describe(training);
    outcome.passed = training.state == State::fail && training.cause == Cause::not_quiet && bench.fail();
    return outcome;
}

// The untrimmed offset moves by 2 mV during RUN, as a VBE offset does from 0 to 100 C with the DAC
// current fixed. The drift takes 20 us, far faster than any temperature change, to keep the run short.
Outcome offset_drift()
{
    Stimulus stimulus;
    stimulus.offset_drift = 2e-3 / 20e-6;
    LinkBench bench(params, channel, stimulus);
    Training training = train(bench, bring_up_words, check_words);
    Outcome outcome;
    if (!trained_clean(training)) {
        outcome.detail = describe(training);
        return outcome;
    }
    // start the drift now, in source time
    const double start = bench.model.now();
    stimulus.drift_start = start;
    stimulus.drift_stop = start + 20e-6;
    bench.model.set_drift(stimulus.offset_drift, stimulus.drift_start, stimulus.drift_stop);
    bench.write(registers::error_count_low, 0);
    double before = bench.model.trimmed_offset();
    double worst = 0;
    const long words = long(30e-6 / (32 * link_unit_interval));
    for (long k = 0; k < words; ++k) {
        bench.step();
        if (bench.model.now() > stimulus.drift_stop)
            worst = std::max(worst, std::fabs(bench.model.trimmed_offset()));
    }
    uint32_t errors = bench.error_count();
    State state = bench.state();
    double after = bench.model.trimmed_offset();
    std::ostringstream text;
    text.precision(3);
    text << describe(training) << "; residual offset " << before * 1e3 << " mV before the drift, " << after * 1e3
         << " mV after it (worst " << worst * 1e3 << " mV once it ends), dac " << bench.codes().dac << ", " << errors
         << " errors, ends in " << state_name(state);
    outcome.detail = text.str();
    outcome.passed = worst <= 1e-3 && errors == 0 && state == State::run;
    return outcome;
}

}

int main(int argc, char** argv)
{
    std::string params_path;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--params" && i + 1 < argc)
            params_path = argv[++i];
        else {
            std::cerr << usage;
            return 2;
        }
    }
    if (params_path.empty()) {
        std::cerr << usage;
        return 2;
    }

    std::vector<Case> cases = {
        {"prbs7_bring_up", prbs7_bring_up},
        {"prbs31", prbs31},
        {"ppm200_sj_1mhz", frequency_offset_with_jitter},
        {"offset_beyond_trim_range", offset_beyond_trim_range},
        {"line_not_quiet", line_not_quiet},
        {"offset_drift_0_to_100c", offset_drift},
    };

    try {
        params = read_params(params_path);
        channel = nominal_channel();
    } catch (const std::exception& failure) {
        std::cerr << "snelim_logic_bench: " << failure.what() << '\n';
        return 1;
    }
    std::printf("parameters from %s, corner %s\n", params_path.c_str(), params.corner.c_str());

    // A case that throws is a simulation that failed, so the bench stops with an error.
    int failures = 0;
    std::vector<std::string> misses;
    for (const Case& item : cases) {
        Outcome outcome;
        try {
            outcome = item.run();
        } catch (const std::exception& failure) {
            std::fflush(stdout);
            std::cerr << "case " << item.name << " could not run: " << failure.what() << '\n';
            return 1;
        }
        std::printf("case %-26s %s  %s\n", item.name.c_str(), outcome.passed ? "pass" : "MISS", outcome.detail.c_str());
        if (!outcome.passed) {
            ++failures;
            misses.push_back(item.name);
        }
    }
    for (const std::string& name : misses)
        std::printf("missed case: %s\n", name.c_str());
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
