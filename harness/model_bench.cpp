#include "model_bench.hpp"

#include "channel.hpp"
#include "devices.hpp"
#include "fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <stdexcept>
#include <string>

namespace snelim {

namespace {

void figure(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

constexpr long jitter_words = 1600;

}

Stimulus jitter_stimulus(unsigned seed)
{
    Stimulus jitter;
    jitter.frequency_offset = 200e-6;
    jitter.sine_jitter_pp = 0.4 * link_unit_interval;
    jitter.sine_frequency = 1e6;
    jitter.random_jitter = 0.01 * link_unit_interval;
    jitter.seed = seed;
    return jitter;
}

double loop_error_seeds(const LinkParams& params, unsigned first_seed, int count, double temperature)
{
    if (count < 1)
        throw std::invalid_argument("at least one seed is needed");
    const Channel channel = nominal_channel();
    double worst = 0;
    for (int k = 0; k < count; ++k) {
        const unsigned seed = first_seed + unsigned(k);
        JitterResult run = jitter_run(params, channel, jitter_stimulus(seed), jitter_words, temperature);
        if (!run.training.reached_run)
            throw std::runtime_error("jitter run with seed " + std::to_string(seed) + ": training ended in " +
                                     state_name(run.training.state));
        std::printf("seed %u: tracking_error_ui = %.6g, loop_error_ui = %.6g\n", seed, run.tracking_error,
                    run.loop_error);
        worst = std::max(worst, run.loop_error);
    }
    figure("worst_loop_error_ui", worst);
    std::fflush(stdout);
    return worst;
}

ModelBench run_model(const LinkParams& params, const std::string& out_dir, double temperature)
{
    ModelBench result;
    result.params = params;
    const Channel channel = nominal_channel();
    std::clock_t start = std::clock();

    // training
    Stimulus plain;
    LinkBench bench(params, channel, plain);
    result.training = train(bench, 20000, 256);
    const Training& training = result.training;
    std::printf("training ends in %s after %ld words", state_name(training.state), training.words);
    if (training.state == State::fail)
        std::printf(", cause %s", cause_name(training.cause));
    std::printf("\n");
    std::fflush(stdout);

    // A link that does not train carries no data, and its rows must fail rather than go unmeasured.
    if (!training.reached_run) {
        std::printf("the logic did not reach RUN on the model, so the link carries no data\n");
        figure("ber_estimate", 0.5);
        figure("loop_error_ui", 0.5);
        std::fflush(stdout);
        return result;
    }
    figure("trained_dac", training.dac);
    figure("trained_data_code", training.data_code);
    figure("training_words", training.words);
    figure("training_prbs_errors", training.errors);
    figure("training_bits_checked", training.checked_bits);
    if (!out_dir.empty())
        write_training_trace(out_dir + "/training.dat", training.trace);

    // latch-input eye at the trained codes
    LinkCodes codes;
    codes.dac = training.dac;
    codes.data = training.data_code;
    codes.edge = (training.data_code + 16) % interpolator_codes;
    result.eye = model_eye(params, channel, codes);
    figure("model_eye_height_mv", result.eye.height * 1e3);
    figure("model_eye_width_ui", result.eye.width);
    figure("model_latency_ns", result.eye.latency * 1e9);
    figure("model_eye_wrong_decisions", result.eye.wrong_decisions);

    // dither on a clean line
    result.dither = dither_run(params, channel, 1600);

    // jitter run, five periods of the sinusoid
    const long words = jitter_words;
    result.jitter = jitter_run(params, channel, jitter_stimulus(), words, temperature);
    const JitterResult& run = result.jitter;
    if (!run.training.reached_run)
        throw std::runtime_error(std::string("jitter run: training ended in ") + state_name(run.training.state));
    const double margin_sigma = std::min(run.least_time_sigma, run.least_voltage_sigma);
    std::printf("ber_estimate extrapolates Gaussian tails from %ld bits: the least margin is %.3g sigma\n",
                run.bits, margin_sigma);
    figure("ber_estimate", run.ber_estimate);
    figure("ber_margin_sigma", margin_sigma);
    figure("time_margin_sigma", run.least_time_sigma);
    figure("voltage_margin_sigma", run.least_voltage_sigma);
    figure("worst_bit_ber", run.worst_bit_ber);
    figure("least_margin_ui", run.least_margin);
    figure("dither_ui", result.dither);
    figure("tracking_error_ui", run.tracking_error);
    figure("loop_error_ui", run.loop_error);
    figure("centre_offset_ui", run.centre_offset);
    figure("random_jitter_ui", run.terms.random_jitter);
    figure("noise_jitter_ui", run.terms.noise_jitter);
    figure("gaussian_sigma_ui", run.terms.sigma);
    figure("residual_offset_ui", run.terms.residual_offset);
    figure("duty_cycle_error_ui", run.terms.duty_cycle_error);
    figure("baseline_wander_ui", run.terms.baseline_wander);
    figure("residual_offset_mv", run.terms.residual_offset_volts * 1e3);
    figure("input_noise_uv", run.terms.input_noise * 1e6);
    figure("crossing_slope_mv_per_ps", run.terms.crossing_slope * 1e-9);
    figure("limiter_slope_mv_per_ps", run.terms.limiter_slope * 1e-9);
    figure("jitter_bits", run.bits);
    figure("jitter_wrong_decisions", run.wrong_decisions);
    figure("jitter_prbs_errors", run.errors);
    figure("jitter_run_us", double(words) * 32 * link_unit_interval * 1e6);
    if (!out_dir.empty())
        write_bathtub(out_dir + "/bathtub.dat", run);
    std::fflush(stdout);

    // smallest launch that meets the specification's BER
    const double launch = min_launch(params, channel, jitter_stimulus(), words, temperature, 1e-12);
    if (std::isnan(launch))
        std::printf("no launch up to 160 mVppd meets 1e-12\n");
    else
        figure("min_launch_mvppd", launch * 1e3);

    figure("model_cpu_s", double(std::clock() - start) / CLOCKS_PER_SEC);
    std::fflush(stdout);
    if (run.errors > 0)
        throw std::runtime_error("jitter run: the PRBS checker counted " + std::to_string(run.errors) + " errors");
    return result;
}

ModelBench run_model_bench(const std::string& root, int fit_jobs)
{
    FitSetup setup;
    setup.root = root;
    setup.dir = environment("SIGNOFF_DIR");
    setup.corner = environment("SIGNOFF_CORNER");
    setup.header = environment("SIGNOFF_HEADER");
    setup.cells = without_self_heating(environment("SIGNOFF_NETLIST"), setup.dir + "/cells_fit.spice");
    setup.vdd = std::stod(environment("SIGNOFF_VDD"));
    setup.parallel = fit_jobs;
    const std::string path = setup.dir + "/link_params.txt";

    // every bench fits for itself
    FitResult fit = run_fit(setup);
    double cpu = 0;
    for (const auto& [deck, seconds] : fit.cpu_seconds)
        cpu += seconds;
    figure("fit_cpu_minutes", cpu / 60);
    write_params(fit.params, path, "build/bin/snelim_lane under signoff at corner " + setup.corner);
    std::printf("link parameters written to %s\n", path.c_str());
    std::fflush(stdout);
    return run_model(read_params(path), setup.dir, std::stod(environment("SIGNOFF_TEMP")));
}

}
