// Parts of the link fit shared by its decks and steps
#pragma once

#include "fit.hpp"

#include <string>
#include <sys/types.h>
#include <utility>
#include <vector>

namespace snelim::fit_parts {

constexpr double pi = 3.14159265358979323846;
constexpr double clock_period = 200e-12;

// Gmin and source stepping can leave the self-biased core of rx_bias on either side of its fold, so
// every operating point with it starts near the running state. The uic clock decks take it as their
// first guess too.
inline const std::string bias_nodeset =
    ".nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45\n";

std::string lowercase(std::string text);
double parse_number(const std::string& field, const std::string& where);
double wrap(double value, double period);
// into (-period/2, period/2]
double wrap_centred(double value, double period);
void write_text(const std::string& path, const std::string& text);

// Throws when a fitted figure leaves the range that the circuit can give.
void require(bool ok, const std::string& what);
// Keeps a figure with the fit's result and prints it.
void record(FitResult& result, const std::string& name, double value);

// ngspice runs

struct Run {
    std::string name;
    std::string deck;
    bool judges_own_points = false;
    pid_t pid = -1;
    double started = 0;
    double wall = 0;
    double cpu = 0;
};

Run deck_run(const std::string& name, const std::string& deck, bool judges_own_points = false);
// Runs the decks in order, at most setup.parallel at once. After the first failure no deck is started,
// the running ones are stopped, and the failure is thrown once all have ended.
void run_decks(const FitSetup& setup, std::vector<Run>& runs);
std::string preamble(const FitSetup& setup, const std::string& title, const std::string& parent,
                     const std::string& cells = "");

// decks

std::string front_circuit(const FitSetup& setup, const std::string& title, const std::string& source,
                          bool with_chain = true);
std::string front_deck(const FitSetup& setup);
std::string step_deck(const FitSetup& setup);
std::string bias_deck(const FitSetup& setup);
extern const int clock_decks;
std::string clock_name(int deck);
std::string clock_table(int deck);
std::string clock_deck(const FitSetup& setup, const std::vector<std::pair<std::string, double>>& bias, int deck);

// steps, each from the tables its decks left in setup.dir

// amplifier: small signal, input admittance, limiter, latch thresholds, output section, noise
void fit_amplifier(const FitSetup& setup, FitResult& result);
void fit_offset_dac(const FitSetup& setup, FitResult& result);
void fit_sampling_instants(const FitSetup& setup, FitResult& result);

}
