// Link model at one corner: training, latch-input eye and jitter run
#include "model_bench.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>

using namespace snelim;

namespace {

const char* usage =
    "usage: snelim_model --params FILE [--out DIR] [--seeds N]\n"
    "  Trains the logic on the link model, folds the model's latch-input eye at the trained codes and\n"
    "  estimates the BER under 200 ppm, 0.4 UIpp at 1 MHz and 0.01 UI rms random jitter.\n"
    "  With --out, the training trace and the bathtub are written there for make plots.\n"
    "  With --seeds, only the jitter run is made, with seeds 7 to 6 + N, and its loop errors printed.\n";

}

int main(int argc, char** argv)
{
    std::string params_path, out_dir;
    int seeds = 0;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--params" && i + 1 < argc)
            params_path = argv[++i];
        else if (arg == "--out" && i + 1 < argc)
            out_dir = argv[++i];
        else if (arg == "--seeds" && i + 1 < argc) {
            seeds = std::atoi(argv[++i]);
            if (seeds < 1) {
                std::cerr << usage;
                return 2;
            }
        }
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
        std::printf("parameters from %s, corner %s\n", params_path.c_str(), params.corner.c_str());
        if (seeds > 0)
            loop_error_seeds(params, 7, seeds);
        else
            run_model(params, out_dir);
        return 0;
    } catch (const std::exception& failure) {
        std::fflush(stdout);
        std::cerr << "snelim_model: " << failure.what() << '\n';
        return 1;
    }
}
