// Bit-by-bit link model at 10 GBd: channel, amplifier, samplers and demultiplexer tree
#pragma once

#include "bitmap.hpp"
#include "channel.hpp"
#include "params.hpp"

#include <array>
#include <complex>
#include <cstdint>
#include <deque>
#include <limits>
#include <random>
#include <vector>

namespace snelim {

constexpr double link_unit_interval = 100e-12;
constexpr double clock_period = 2 * link_unit_interval;
constexpr int grid_points_per_ui = 32;

// Amplifier pieces
std::complex<double> front_transfer(const LinkParams& params, double f);
double limiter(const LinkParams& params, double x);
double limiter_slope(const LinkParams& params, double x);

// First-order lag on a uniform grid, exact for an input that is linear between grid points.
class Pole {
public:
    Pole(double frequency, double dt);
    double step(double input);
    void reset(double level);

private:
    double tau_;
    double decay_;
    double dt_;
    double last_input_ = 0;
    double output_ = 0;
};

// Interpolator lines back to a code. A sign whose phase carries no current does not count,
// so the half-way state between the unit and the sign step reads as the new code.
struct PiLineState {
    bool sign0;
    bool sign1;
    uint16_t unit;  // bit j is unit line j
};
int pi_code(const PiLineState& lines);

// Error rate of one side of an eye with a Gaussian edge
double gaussian_tail(double margin, double sigma);

enum class Pattern { prbs7, prbs31 };

// Streaming PRBS, one bit a call, in the order the checkers expect
class PatternSource {
public:
    explicit PatternSource(Pattern pattern);
    int next();

private:
    Pattern pattern_;
    uint32_t state_;
};

struct Stimulus {
    Pattern pattern = Pattern::prbs7;
    double launch = 40e-3;         // V, peak to peak differential, 30 ps edges
    double frequency_offset = 0;   // source bit rate against the bench clocks, relative
    double sine_jitter_pp = 0;     // s, peak to peak, on the source edges
    double sine_frequency = 1e6;   // Hz
    double random_jitter = 0;      // s rms, on every sampling instant
    bool noise = true;
    bool obeys_quiet = true;
    double offset_drift = 0;       // V/s, input-referred
    double drift_start = 0;        // s
    double drift_stop = 0;         // s
    DividerState dividers;
    unsigned seed = 1;
};

struct LinkCodes {
    int dac = 64;
    int data = 0;
    int edge = 16;
};

struct LaneWord {
    uint32_t d = 0;
    uint32_t e = 0;
};

// One data sample kept for the jitter estimate: the sampling instant without random jitter,
// the zero crossings of the noise-free latch input on either side within one UI, and the
// input-referred voltage at the instant.
struct DataSample {
    double instant;
    double left;    // s before the instant, or a negative value when there is no crossing
    double right;   // s after the instant, likewise
    double centre;  // s, middle of the open region when both crossings exist
    int value;      // decision
    int sent = -1;  // sent bit, or -1 when the latency is not set
    double volts = std::numeric_limits<double>::quiet_NaN();  // V, against the latch threshold
};

// Statistical eye terms. Time terms act on the crossings and voltage terms at the instant.
struct ErrorTerms {
    double jitter = 0;     // s rms, random and noise jitter
    double time_loss = 0;  // s, off each time margin
    double noise = 0;      // V rms, input-referred
    double offset = 0;     // V, input-referred, off the voltage margin
};

// BER of one data sample in time and voltage. A wrong decision is a certain error.
double sample_ber(const DataSample& sample, const ErrorTerms& terms);

class LinkModel {
public:
    LinkModel(const LinkParams& params, const Channel& channel, const Stimulus& stimulus);

    // Codes registered at the next wclk rise; they hold until the one after.
    void set_codes(const LinkCodes& codes) { codes_ = codes; }
    void set_quiet(bool quiet) { quiet_ = quiet; }
    void keep_samples(bool keep) { keep_samples_ = keep; }
    void keep_latch(bool keep) { keep_latch_ = keep; }
    // Source to latch input, so that each kept sample knows its sent bit
    void set_latency(double latency) { latency_ = latency; }
    void set_drift(double volts_per_second, double start, double stop);

    // Input-referred offset left at the data samplers, the latch offset included
    double trimmed_offset() const;

    // Runs the lane up to the next load of the word registers and returns that word.
    LaneWord next_word();

    // Latch input at an absolute time, noise-free; valid over the last few hundred UI.
    double latch_input(double t) const;
    double pre_limiter(double t) const;
    double now() const { return grid_start_ + (double(grid_.size()) - 1) * dt_; }
    // s by which the limiter input leads the latch input
    double output_lag() const;
    long word_count() const { return words_; }
    double phase() const { return phase_; }

    std::vector<DataSample> samples;
    std::vector<double> latch_time;
    std::vector<double> latch_value;

    // zero crossings while samples are kept, input-referred: at the latch input, where the noise is
    // taken, and at the limiter input, where an input offset moves them
    double crossing_slope() const;
    double limiter_crossing_slope() const;
    // pad to latch input at the latch threshold
    double small_signal_gain() const;
    // limiter input at which the data latch decides
    double threshold() const { return threshold_; }

    const LinkParams& params() const { return params_; }
    double step_final() const { return step_final_; }
    double step_window() const { return window_; }

private:
    struct Transition {
        double time;
        double change;
    };
    struct SentBit {
        double time;
        int value;
    };

    void extend_grid(double until);
    void send_bits(double until);
    double source_time(long bit) const;
    double offset_at(double t) const;
    int decide(double instant, double latch_offset, bool is_data);
    void keep(double instant, int value);
    int sent_bit(double instant) const;
    void run_cycle();
    void apply_codes();

    LinkParams params_;
    Stimulus stimulus_;
    double dt_;

    // step response of channel and front section to a source step of half the launch swing
    std::vector<double> step_;
    double step_dt_;
    double step_final_;
    double window_;

    // source
    PatternSource pattern_;
    long next_bit_ = 0;
    int level_ = 0;
    bool quiet_ = false;
    std::deque<Transition> transitions_;
    std::deque<SentBit> sent_;
    double latency_ = -1;
    double settled_ = 0;

    // grid: limiter input and latch input (before the output delay)
    double grid_start_ = -2e-9;
    std::vector<double> grid_;
    std::vector<double> latch_grid_;
    std::vector<Pole> output_poles_;
    std::vector<double> output_zero_gain_;  // f_pole / f_zero of the zero paired with each pole, 0 for none
    double baseline_ = 0;
    double baseline_decay_;
    double threshold_ = 0;
    double output_lag_ = 0;  // s, low-frequency group delay of the output section
    double lag_sum_ = 0;     // s, from each limiter input crossing to the latch input crossing after it
    long lag_count_ = 0;
    double last_limiter_crossing_ = -1;

    // clocks and codes
    LinkCodes codes_;
    LinkCodes active_;
    bool codes_applied_ = false;
    double phase_ = 0;
    double edge_delay_ = 0;
    double data_falling_delay_ = 0;
    double edge_falling_delay_ = 0;
    long cycle_ = 0;
    long words_ = 0;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    bool keep_samples_ = false;
    bool keep_latch_ = false;
    double slope_sum_ = 0;
    long slope_count_ = 0;
    double limiter_slope_sum_ = 0;
    long limiter_slope_count_ = 0;

    // samples by index, and the word map
    std::vector<uint8_t> data_;
    std::vector<uint8_t> edge_;
    std::array<long, word_bits> data_index_{};
    std::array<long, word_bits> edge_index_{};
    long load_cycle_ = 0;
};

}
