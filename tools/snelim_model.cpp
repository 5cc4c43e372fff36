// Link model at one corner: training, latch-input eye and jitter run
#include "runs.hpp"

#include <cstdio>
#include <ctime>
#include <exception>
#include <iostream>
#include <string>

using namespace snelim;

namespace {

const char* usage =
    "usage: snelim_model --params FILE [--out DIR]\n"
    "  Trains the logic on the link model, folds the model's latch-input eye at the trained codes and\n"
    "  estimates the BER under 200 ppm, 0.4 UIpp at 1 MHz and 0.01 UI rms random jitter.\n"
    "  With --out, the training trace and the bathtub are written there for make plots.\n";

void figure(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

}

int main(int argc, char** argv)
{
    std::string params_path, out_dir;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--params" && i + 1 < argc)
            params_path = argv[++i];
        else if (arg == "--out" && i + 1 < argc)
            out_dir = argv[++i];
        else {
            std::cerr << usage;
            return 2;
        }
    }
    if (params_path.empty()) {
        std::cerr << usage;
        return 2;
    }

    try {
        const LinkParams params = read_params(params_path);
        const Channel channel = nominal_channel();
        std::printf("parameters from %s, corner %s\n", params_path.c_str(), params.corner.c_str());

        // training
        std::clock_t start = std::clock();
        Stimulus plain;
        LinkBench bench(params, channel, plain);
        Training training = train(bench, 20000, 256);
        std::printf("training ends in %s after %ld words", state_name(training.state), training.words);
        if (training.state == State::fail)
            std::printf(", cause %s", cause_name(training.cause));
        std::printf("\n");
        if (!training.reached_run) {
            std::fflush(stdout);
            std::cerr << "training did not reach RUN\n";
            return 1;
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
        EyeResult eye = model_eye(params, channel, codes);
        figure("model_eye_height_mv", eye.height * 1e3);
        figure("model_eye_width_ui", eye.width);

        // jitter run, five periods of the sinusoid
        Stimulus jitter;
        jitter.frequency_offset = 200e-6;
        jitter.sine_jitter_pp = 0.4 * link_unit_interval;
        jitter.sine_frequency = 1e6;
        jitter.random_jitter = 0.01 * link_unit_interval;
        jitter.seed = 7;
        const long words = 1600;
        JitterResult run = jitter_run(params, channel, jitter, words);
        if (!run.training.reached_run) {
            std::fflush(stdout);
            std::cerr << "jitter run: training ended in " << state_name(run.training.state) << '\n';
            return 1;
        }
        figure("ber_estimate", run.ber_estimate);
        figure("worst_bit_ber", run.worst_bit_ber);
        figure("least_margin_ui", run.least_margin);
        figure("dither_ui", run.dither);
        figure("tracking_error_ui", run.tracking_error);
        figure("centre_offset_ui", run.centre_offset);
        figure("random_jitter_ui", run.terms.random_jitter);
        figure("noise_jitter_ui", run.terms.noise_jitter);
        figure("gaussian_sigma_ui", run.terms.sigma);
        figure("residual_offset_ui", run.terms.residual_offset);
        figure("crossing_slope_mv_per_ps", run.terms.crossing_slope * 1e-9);
        figure("jitter_bits", run.bits);
        figure("jitter_prbs_errors", run.errors);
        figure("jitter_run_us", double(words) * 32 * link_unit_interval * 1e6);
        if (!out_dir.empty())
            write_bathtub(out_dir + "/bathtub.dat", run);

        figure("model_cpu_s", double(std::clock() - start) / CLOCKS_PER_SEC);
        return 0;
    } catch (const std::exception& failure) {
        std::fflush(stdout);
        std::cerr << "snelim_model: " << failure.what() << '\n';
        return 1;
    }
}
