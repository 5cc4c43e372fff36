#include "runs.hpp"

#include "eye.hpp"
#include "loop_error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace snelim {

namespace {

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
    Stimulus stimulus;
    stimulus.noise = false;
    LinkModel model(params, channel, stimulus);
    model.set_codes(codes);
    for (int k = 0; k < 16; ++k)
        model.next_word();

    // 400 bits once settled, as the transistor lane compares. The trace starts a word ahead
    // because the latch input is worked out ahead of the sampling instants.
    model.keep_latch(true);
    model.next_word();
    model.keep_samples(true);
    for (int k = 0; k < 13; ++k)
        model.next_word();

    std::vector<EyeBit> bits;
    for (const DataSample& sample : model.samples)
        if (sample.instant - link_unit_interval > model.latch_time.front() &&
            sample.instant + link_unit_interval < model.latch_time.back())
            bits.push_back({sample.instant, sample.value});
    Eye eye = fold_eye(model.latch_time, model.latch_value, bits, link_unit_interval, 1e-12);
    return {eye.height, eye.width};
}

JitterTerms jitter_terms(const LinkParams& params, double random_jitter, double crossing_slope)
{
    if (!(crossing_slope > 0))
        throw std::invalid_argument("crossing slope must be positive");
    JitterTerms terms;
    terms.crossing_slope = crossing_slope;
    terms.random_jitter = random_jitter / link_unit_interval;
    terms.noise_jitter = params.input_noise_rms / crossing_slope / link_unit_interval;
    terms.sigma = std::hypot(terms.random_jitter, terms.noise_jitter);
    terms.residual_offset = 0.5 * std::fabs(params.dac_volts_per_code) / crossing_slope / link_unit_interval;
    return terms;
}

JitterResult jitter_run(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words)
{
    JitterResult result;
    LinkBench bench(params, channel, stimulus);
    result.training = train(bench, 20000, 64);
    if (!result.training.reached_run)
        return result;

    bench.keep_trace = false;
    bench.write(registers::error_count_low, 0);
    bench.model.keep_samples(true);
    bench.run(words);
    result.errors = bench.error_count();
    bench.model.keep_samples(false);

    const std::vector<DataSample>& samples = bench.model.samples;
    result.bits = long(samples.size());
    result.terms = jitter_terms(params, stimulus.random_jitter, bench.model.crossing_slope());

    // every bit against its own eye
    const double sigma = result.terms.sigma * link_unit_interval;
    const double offset = result.terms.residual_offset * link_unit_interval;
    double sum = 0;
    result.least_margin = 1.0;
    std::vector<double> error, error_time;
    for (const DataSample& sample : samples) {
        double ber = sample_ber(sample, sigma, offset);
        sum += ber;
        result.worst_bit_ber = std::max(result.worst_bit_ber, ber);
        for (double margin : {sample.left, sample.right})
            if (margin >= 0)
                result.least_margin = std::min(result.least_margin, margin / link_unit_interval);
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
            total += sample_ber(moved, sigma, offset);
        }
        result.bathtub_phase.push_back(0.01 * k);
        result.bathtub_ber.push_back(total / double(samples.size()));
    }
    return result;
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
