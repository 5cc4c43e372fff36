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
    double latency = 0;  // s, source to latch input
    long wrong_decisions = 0;
};

// Latch-input eye with fixed codes, no noise or jitter, PRBS7, folded by the sent bit
EyeResult model_eye(const LinkParams& params, const Channel& channel, const LinkCodes& codes);

struct JitterTerms {
    double random_jitter = 0;     // UI rms
    double noise_jitter = 0;      // UI rms, input noise over the crossing slope at the latch input
    double sigma = 0;             // UI rms, both
    double residual_offset = 0;   // UI, residual offset over the limiter input's crossing slope
    double duty_cycle_error = 0;  // UI
    double baseline_wander = 0;   // UI
    double time_loss = 0;         // UI, the last three together, off each time margin
    double residual_offset_volts = 0;  // V, input-referred
    double input_noise = 0;       // V rms, input-referred
    double crossing_slope = 0;    // V/s, input-referred at the latch input
    double limiter_slope = 0;     // V/s, input-referred at the limiter input
};

struct JitterResult {
    Training training;
    JitterTerms terms;
    double ber_estimate = 0;
    double worst_bit_ber = 0;
    double least_margin = 0;      // UI, either side, before the offset term
    double least_time_sigma = 0;     // least time margin after its losses, in sigma of the jitter
    double least_voltage_sigma = 0;  // least voltage margin after the offset, in sigma of the noise
    double latency = 0;           // s, source to latch input
    long wrong_decisions = 0;
    double tracking_error = 0;    // UI, peak of the 40 ns average about the centre offset
    double loop_error = 0;        // UI, peak of the one-wclk average about the centre offset
    double centre_offset = 0;     // UI, mean of the sampling instants against the eye centres
    long bits = 0;
    uint32_t errors = 0;
    std::vector<double> bathtub_phase;  // UI from the sampling instants
    std::vector<double> bathtub_ber;
};

// Terms of the statistical eye for parameters fitted at the given temperature (C), from the input-referred
// crossing slopes at the latch input and at the limiter input
JitterTerms jitter_terms(const LinkParams& params, double random_jitter, double crossing_slope, double limiter_slope,
                         double temperature);
ErrorTerms error_terms(const JitterTerms& terms);

// Trains with the stimulus, then keeps every data sample over the given words in RUN.
JitterResult jitter_run(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words,
                        double temperature);

// Smallest launch, within 2 %, at which the jitter run reaches RUN, its checker counts no error and the
// estimate meets the target. NaN when no launch up to 160 mVppd does.
double min_launch(const LinkParams& params, const Channel& channel, const Stimulus& stimulus, long words,
                  double temperature, double target);

// Trains on a line without frequency offset or jitter and returns the largest distance of the data clock
// phase from its mean over the given words in RUN, in UI.
double dither_run(const LinkParams& params, const Channel& channel, long words);

void write_training_trace(const std::string& path, const std::vector<TracePoint>& trace);
void write_bathtub(const std::string& path, const JitterResult& result);

}
