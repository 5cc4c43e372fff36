// Link model at one corner: training, latch-input eye and jitter run
#include "model_bench.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace snelim;

namespace {

const char* usage =
    "usage: snelim_model --params FILE [--temp C] [--out DIR] [--seeds N]\n"
    "  Trains the logic on the link model, folds the model's latch-input eye at the trained codes,\n"
    "  estimates the BER under 200 ppm, 0.4 UIpp at 1 MHz and 0.01 UI rms random jitter, and finds\n"
    "  the smallest launch that meets 1e-12.\n"
    "  --temp is the temperature the parameters were fitted at; by default that of the named corner.\n"
    "  With --out, the training trace and the bathtub are written there for make plots.\n"
    "  With --seeds, only the jitter run is made, with seeds 7 to 6 + N, and its loop errors printed.\n";

// temperatures of the corners in the sign-off configuration
double corner_temperature(const std::string& corner)
{
    if (corner == "typ")
        return 27;
    if (corner == "slow")
        return 100;
    if (corner == "fast")
        return 0;
    throw std::runtime_error("corner " + corner + " has no known temperature, give --temp");
}

}

int main(int argc, char** argv)
{
    std::string params_path, out_dir, temperature_text;
    int seeds = 0;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--params" && i + 1 < argc)
            params_path = argv[++i];
        else if (arg == "--temp" && i + 1 < argc)
            temperature_text = argv[++i];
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
        const double temperature =
            temperature_text.empty() ? corner_temperature(params.corner) : std::stod(temperature_text);
        std::printf("parameters from %s, corner %s, fitted at %g C\n", params_path.c_str(), params.corner.c_str(),
                    temperature);
        if (seeds > 0)
            loop_error_seeds(params, 7, seeds, temperature);
        else
            run_model(params, out_dir, temperature);
        return 0;
    } catch (const std::exception& failure) {
        std::fflush(stdout);
        std::cerr << "snelim_model: " << failure.what() << '\n';
        return 1;
    }
}
