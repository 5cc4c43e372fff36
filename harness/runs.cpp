#include "runs.hpp"

#include "link_eye.hpp"
#include "loop_error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace snelim {

namespace {

// Timing budget lines that the model does not simulate. The residual offset is half a code of
// trim plus 0.7 code of tracking deadband, at 100 C where the DAC step has grown with VT.
constexpr double residual_offset_codes = 1.2;
constexpr double hot_temperature = 100;
constexpr double duty_cycle_error_ui = 0.018;
constexpr double baseline_wander_ui = 0.003;

double kelvin(double celsius)
{
    return celsius + 273.15;
}

// unwrapped circular mean of codes, rounded back into 0..63
int mean_code(const std::vector<int>& codes)
{
    if (codes.empty())
        throw std::invalid_argument("no codes to average");
    double sum = 0, last = codes.front(), unwrapped = codes.front();
    for (int code : codes) {
        double step = code - last;
        step -= interpolator_codes * std::round(step / interpolator_codes);
        unwrapped += step;
        last = code;
        sum += unwrapped;
    }
    long mean = std::lround(sum / double(codes.size()));
    return int(((mean % interpolator_codes) + interpolator_codes) % interpolator_codes);
}

}

Training train(LinkBench& bench, long max_words, long check_words)
{
    Training result;
    bench.keep_trace = true;
    bench.reset();
    result.reached_run = bench.run_until(State::run, max_words);
    result.words = long(bench.trace.size());
    if (result.reached_run) {
        bench.write(registers::error_count_low, 0);
        std::vector<int> codes;
        for (long k = 0; k < check_words; ++k) {
            bench.step();
            codes.push_back(bench.codes().data);
        }
        result.errors = bench.error_count();
        result.checked_bits = 64 * (check_words / 2);
        if (!codes.empty())
            result.data_code = mean_code(codes);
        result.dac = bench.codes().dac;
    }
    result.state = bench.state();
    result.cause = bench.cause();
    result.trace = bench.trace;
    return result;
}

EyeResult model_eye(const LinkParams& params, const Channel& channel, const LinkCodes& codes)
{
    LinkEye eye = link_eye(params, channel, codes);
    return {eye.height, eye.width, eye.latency, eye.wrong_decisions};
}

// An input offset moves the limiter input's crossings, and the limited edges follow them, so the offset
// term takes that slope. Noise from every stage adds up at the latch input, so the noise term takes the
// latch input's slope.
JitterTerms jitter_terms(const LinkParams& params, double random_jitter, double crossing_slope, double limiter_slope,
                         double temperature)
{
    if (!(crossing_slope > 0) || !(limiter_slope > 0))
        throw std::invalid_argument("crossing slope must be positive");
    if (!(kelvin(temperature) > 0))
        throw std::invalid_argument("temperature below absolute zero");
    JitterTerms terms;
    terms.crossing_slope = crossing_slope;
    terms.limiter_slope = limiter_slope;
    terms.input_noise = params.input_noise_rms;
    terms.random_jitter = random_jitter / link_unit_interval;
    terms.noise_jitter = params.input_noise_rms / crossing_slope / link_unit_interval;
    terms.sigma = std::hypot(terms.random_jitter, terms.noise_jitter);
    terms.residual_offset_volts = residual_offset_codes * std::fabs(params.dac_volts_per_code) *
                                  kelvin(hot_temperature) / kelvin(temperature);
    terms.residual_offset = terms.residual_offset_volts / limiter_slope / link_unit_interval;
    terms.duty_cycle_error = duty_cycle_error_ui;
    terms.baseline_wander = baseline_wander_ui;
    terms.time_loss = terms.residual_offset + terms.duty_cycle_error + terms.baseline_wander;
    return terms;
}

ErrorTerms error_terms(const JitterTerms& terms)
{
    ErrorTerms error;
    error.jitter = terms.sigma * link_unit_interval;
    error.time_loss = terms.time_loss * link_unit_interval;
    error.noise = terms.input_noise;
    error.offset = terms.residual_offset_volts;
    return error;
}

JitterResult jitter_run(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words,
                        double temperature)
{
    JitterResult result;
    result.latency = link_latency(params, channel, stimulus.launch);
    LinkBench bench(params, channel, stimulus);
    result.training = train(bench, 20000, 64);
    if (!result.training.reached_run)
        return result;

    bench.keep_trace = false;
    bench.write(registers::error_count_low, 0);
    bench.model.set_latency(result.latency);
    bench.model.keep_samples(true);
    bench.run(words);
    result.errors = bench.error_count();
    bench.model.keep_samples(false);

    const std::vector<DataSample>& samples = bench.model.samples;
    result.bits = long(samples.size());
    result.terms = jitter_terms(params, stimulus.random_jitter, bench.model.crossing_slope(),
                                bench.model.limiter_crossing_slope(), temperature);
    const ErrorTerms terms = error_terms(result.terms);

    // every bit against its own eye, in time and voltage
    double sum = 0;
    result.least_margin = 1.0;
    result.least_time_sigma = result.least_voltage_sigma = std::numeric_limits<double>::infinity();
    std::vector<double> error, error_time;
    for (const DataSample& sample : samples) {
        double ber = sample_ber(sample, terms);
        sum += ber;
        result.worst_bit_ber = std::max(result.worst_bit_ber, ber);
        result.wrong_decisions += sample.value != sample.sent;
        for (double margin : {sample.left, sample.right})
            if (margin >= 0) {
                result.least_margin = std::min(result.least_margin, margin / link_unit_interval);
                result.least_time_sigma = std::min(result.least_time_sigma, (margin - terms.time_loss) / terms.jitter);
            }
        const double volts = sample.sent ? sample.volts : -sample.volts;
        result.least_voltage_sigma = std::min(result.least_voltage_sigma, (volts - terms.offset) / terms.noise);
        if (sample.left >= 0 && sample.right >= 0) {
            error.push_back((sample.instant - sample.centre) / link_unit_interval);
            error_time.push_back(sample.instant);
        }
    }
    result.ber_estimate = sum / double(samples.size());

    // Averaged over 40 ns for the tracking error and over one wclk for the whole loop error, so that
    // the data-dependent crossings drop out while the dither stays in the latter.
    LoopError loop = loop_error(error_time, error, 20e-9, 1.6e-9);
    result.centre_offset = loop.offset;
    result.tracking_error = loop.tracking;
    result.loop_error = loop.total;

    // bathtub over the sampling phase
    for (int k = -50; k <= 50; ++k) {
        double shift = 0.01 * k * link_unit_interval;
        double total = 0;
        for (const DataSample& sample : samples) {
            DataSample moved = sample;
            if (moved.left >= 0)
                moved.left += shift;
            if (moved.right >= 0)
                moved.right -= shift;
            total += sample_ber(moved, terms);
        }
        result.bathtub_phase.push_back(0.01 * k);
        result.bathtub_ber.push_back(total / double(samples.size()));
    }
    return result;
}

double min_launch(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words,
                  double temperature, double target)
{
    auto meets = [&](double launch) {
        Stimulus scaled = stimulus;
        scaled.launch = launch;
        JitterResult run = jitter_run(params, channel, scaled, words, temperature);
        if (!run.training.reached_run) {
            std::printf("launch %.4g mVppd: training ends in %s\n", launch * 1e3, state_name(run.training.state));
            return false;
        }
        std::printf("launch %.4g mVppd: BER %.3g, %u checker errors, margins %.3g sigma in time and %.3g in voltage\n",
                    launch * 1e3, run.ber_estimate, run.errors, run.least_time_sigma, run.least_voltage_sigma);
        std::fflush(stdout);
        return run.errors == 0 && run.ber_estimate <= target;
    };

    // halve or double from the given launch to a bracket, then bisect on a log scale
    double low = stimulus.launch, high = stimulus.launch;
    if (meets(high)) {
        do {
            high = low;
            low *= 0.5;
        } while (low > 0.5e-3 && meets(low));
        if (low <= 0.5e-3)
            return high;
    } else {
        do {
            low = high;
            high *= 2;
            if (high > 160e-3)
                return std::numeric_limits<double>::quiet_NaN();
        } while (!meets(high));
    }
    while (high / low > 1.02) {
        double middle = std::sqrt(low * high);
        (meets(middle) ? high : low) = middle;
    }
    return high;
}

double dither_run(const LinkParams& params, const Channel& channel, long words)
{
    Stimulus stimulus;
    stimulus.seed = 7;
    LinkBench bench(params, channel, stimulus);
    Training training = train(bench, 20000, 64);
    if (!training.reached_run)
        throw std::runtime_error(std::string("dither run: training ended in ") + state_name(training.state));

    bench.keep_trace = false;
    std::vector<double> phase_ui;
    for (long k = 0; k < words; ++k) {
        bench.step();
        phase_ui.push_back(bench.model.phase() / link_unit_interval);
    }
    return peak_excursion(phase_ui);
}

void write_training_trace(const std::string& path, const std::vector<TracePoint>& trace)
{
    std::ofstream out(path);
    out << "# word dac data_code edge_code state\n";
    for (const TracePoint& point : trace)
        out << point.word << ' ' << point.dac << ' ' << point.data_code << ' ' << point.edge_code << ' '
            << int(point.state) << '\n';
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void write_bathtub(const std::string& path, const JitterResult& result)
{
    std::ofstream out(path);
    out << "# phase_ui ber\n";
    for (std::size_t k = 0; k < result.bathtub_phase.size(); ++k)
        out << result.bathtub_phase[k] << ' ' << std::max(result.bathtub_ber[k], 1e-300) << '\n';
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

}
