// Link model fit from block decks at one corner
#pragma once

#include "params.hpp"

#include <complex>
#include <string>
#include <utility>
#include <vector>

namespace snelim {

// Table from ngspice wrdata with wr_singlescale and wr_vecnames set. The first column is the scale.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};
Table read_table(const std::string& path, const std::vector<std::string>& required);

// Lines "TAG v1 v2 ..." from a log, each with exactly `fields` finite numbers.
std::vector<std::vector<double>> read_tagged(const std::string& path, const std::string& tag, std::size_t fields);

struct Response {
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
};
Response response(const Table& table, const std::string& numerator, const std::string& denominator);
double bandwidth(const Response& response);
// First frequency where the magnitude has fallen below ratio times its first value
double falls_to(const Response& response, double ratio);

// G (1 + jf/z) ... / (1 + jf/p) ... exp(-j 2 pi f delay), real poles and zeros in Hz
struct RationalFit {
    double gain = 0;
    std::vector<double> poles;
    std::vector<double> zeros;
    double delay = 0;
    double error = 0;  // rms of the complex log error: nepers and radians
};
std::complex<double> evaluate(const RationalFit& fit, double frequency);
RationalFit fit_poles(const Response& response, int poles, int zeros, double top_frequency);
// Lowest order, poles first, whose error is within tolerance up to top_frequency.
RationalFit fit_lowest_order(const Response& response, int most_poles, double top_frequency, double tolerance);

// Unity-gain cascade of real poles, with the zeros paired to the last poles, on a uniform time step.
std::vector<double> filter(const std::vector<double>& input, double step, const std::vector<double>& poles,
                           const std::vector<double>& zeros);

double table_lookup(const std::vector<double>& x, const std::vector<double>& y, double at);

// A sampler's decision against its clock crossing: offset is the data edge minus the crossing, and
// after is true when the sampler took the level that follows the edge.
struct DecisionSample {
    double offset;
    bool after;
};
struct Decision {
    double instant = 0;
    int samples = 0;
    int near = 0;       // samples within 10 ps of the instant
    int wrong = 0;      // samples on the wrong side of the instant
    double spread = 0;  // farthest of those from the instant
};
// Fails if a sample farther than tolerance from the instant took the wrong side.
Decision decision_instant(std::vector<DecisionSample> samples, double tolerance);

// Mean crossing instant in the last `settled` seconds of each window, modulo the period and against the
// reference. Window w runs from edges[w] to edges[w + 1]. creep receives the largest move from a window's
// instant to the first crossing after the window.
std::vector<double> window_instants(const std::vector<double>& crossings, const std::vector<double>& edges,
                                    double settled, double reference, double period, double* creep = nullptr);
// Instants of the 64 codes must move one way, by a small step each, and round exactly one period.
void check_code_instants(const std::vector<double>& instants, double period, const std::string& name);

struct DacFit {
    double volts_per_code = 0;
    double at_zero_code = 0;
    double worst_deviation = 0;  // from the straight line, in codes
};
// Straight line through the solved codes of a sweep, rising in code, which must cover most of the range
DacFit fit_dac(const std::vector<int>& codes, const std::vector<double>& volts, int zero_code);

struct DacSweep {
    std::vector<int> codes;
    std::vector<double> volts;
};
// Lines "fit_dac CODE VALUE PLOT", one for each of `lines` codes. A code whose plot repeats an earlier one,
// or whose value is missing, was not solved and is left out.
DacSweep read_dac_sweep(const std::string& path, std::size_t lines);

// The DAC is binary weighted, so a few codes give every code: an offset and one weight a bit.
struct DacBits {
    double offset = 0;
    std::vector<double> weights;   // bit 0 first
    double worst_residual = 0;     // of a solved code against offset and weights, in volts
    std::vector<double> transfer;  // every code from offset and weights
};
// Least squares over the solved codes; fails unless they outnumber the unknowns and fix every weight.
DacBits fit_dac_bits(const DacSweep& sweep);

struct SmallSignal {
    double centre = 0;  // input where the output crosses zero
    double slope = 0;
};
SmallSignal small_signal(const std::vector<double>& input, const std::vector<double>& output);

// Offset that LinkModel adds to the latch input, from a sweep of the latch input and a latch output
double latch_offset(const std::vector<double>& latch_input, const std::vector<double>& latch_output);

// Index of the first stage whose output swing, at the reference input either side of its centre,
// keeps less than `linear` of its small-signal value. Stage outputs are sampled against one input sweep.
int first_limiting_stage(const std::vector<double>& input, const std::vector<std::vector<double>>& outputs,
                         const std::vector<SmallSignal>& small, double reference, double linear);

// Whole fit

struct FitSetup {
    std::string corner;
    std::string root;
    std::string dir;
    std::string header;
    std::string cells;  // already without self-heating
    double vdd = 1.2;
    int parallel = 3;  // ngspice runs at once: the two clock decks and the front end in one round
    bool reuse = false;        // fit the tables that a previous run left in dir
    bool reuse_clock = false;  // run the front-end decks again but keep the clock-path table
};

// DAC code sweep of the front end, one fresh operating point a code, and its codes
extern const std::vector<int> dac_sweep_codes;
std::string dac_deck(const FitSetup& setup);

// A copy of the cells for the clock decks in which every pi_dff keeps only its output stage, its input
// driven as the inverse of d. Fails unless each definition has an output stage of four devices.
std::string registers_held(const std::string& cells, const std::string& copy);

struct FitResult {
    LinkParams params;
    std::vector<std::pair<std::string, double>> figures;
    std::vector<std::pair<std::string, double>> cpu_seconds;
};

FitResult run_fit(const FitSetup& setup);

}
