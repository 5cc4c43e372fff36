// Model bench: fit at the corner, training on the Verilated logic, eye and jitter run
#pragma once

#include "params.hpp"
#include "runs.hpp"

#include <string>

namespace snelim {

struct ModelBench {
    LinkParams params;
    Training training;
    EyeResult eye;
    double dither = 0;  // UI, peak
    JitterResult jitter;
};

// Jitter stimulus of the model bench: 200 ppm, 0.4 UIpp at 1 MHz and 0.01 UI rms, the bench's own seed 7
Stimulus jitter_stimulus(unsigned seed = 7);

// Runs the jitter run with seeds first_seed onwards and prints the loop and tracking error of each, and
// the worst loop error. Throws when a run does not reach RUN.
double loop_error_seeds(const LinkParams& params, unsigned first_seed, int count, double temperature);

// Runs training, the eye at the trained codes, the jitter run and the launch search on one parameter set
// fitted at the given temperature (C), and prints their figures. When the training does not reach RUN the
// BER estimate and the loop error are printed as 0.5 and nothing more is run. A jitter run that does not
// reach RUN throws, and so does one whose checker counts errors, once every figure is printed. With an
// out folder the training trace and the bathtub are written there.
ModelBench run_model(const LinkParams& params, const std::string& out_dir, double temperature);

// Fits the corner that signoff names in the environment (SIGNOFF_DIR, _CORNER, _HEADER, _NETLIST, _VDD)
// from the block decks, at most fit_jobs ngspice runs at once, writes link_params.txt in SIGNOFF_DIR and
// runs the model on it.
ModelBench run_model_bench(const std::string& root, int fit_jobs = 3);

}
