// Training, eye and jitter runs of the logic on the link model
#pragma once

#include "logic.hpp"

#include <string>
#include <vector>

namespace snelim {

struct Training {
    bool reached_run = false;
    long words = 0;          // reset to RUN
    State state = State::reset;
    Cause cause = Cause::none;
    int dac = -1;
    int data_code = -1;      // circular mean over the words checked in RUN
    long checked_bits = 0;
    uint32_t errors = 0;
    std::vector<TracePoint> trace;
};

// Resets the logic, runs it to RUN (or FAIL, or max_words) and checks the PRBS over check_words.
Training train(LinkBench& bench, long max_words, long check_words);

struct EyeResult {
    double height = 0;   // V
    double width = 0;    // UI
};

// Latch-input eye with fixed codes, no noise or jitter, PRBS7, folded around the data instants
EyeResult model_eye(const LinkParams& params, const Channel& channel, const LinkCodes& codes);

struct JitterTerms {
    double random_jitter = 0;     // UI rms
    double noise_jitter = 0;      // UI rms
    double sigma = 0;             // UI rms, both
    double residual_offset = 0;   // UI
    double crossing_slope = 0;    // V/s, input-referred
};

struct JitterResult {
    Training training;
    JitterTerms terms;
    double ber_estimate = 0;
    double worst_bit_ber = 0;
    double least_margin = 0;      // UI, either side, before the offset term
    double tracking_error = 0;    // UI, peak of the 40 ns average about the centre offset
    double loop_error = 0;        // UI, peak of the one-wclk average about the centre offset
    double centre_offset = 0;     // UI, mean of the sampling instants against the eye centres
    long bits = 0;
    uint32_t errors = 0;
    std::vector<double> bathtub_phase;  // UI from the sampling instants
    std::vector<double> bathtub_ber;
};

JitterTerms jitter_terms(const LinkParams& params, double random_jitter, double crossing_slope);

// Trains with the stimulus, then keeps every data sample over the given words in RUN.
JitterResult jitter_run(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words);

// Trains on a line without frequency offset or jitter and returns the largest distance of the data clock
// phase from its mean over the given words in RUN, in UI.
double dither_run(const LinkParams& params, const Channel& channel, long words);

void write_training_trace(const std::string& path, const std::vector<TracePoint>& trace);
void write_bathtub(const std::string& path, const JitterResult& result);

}
