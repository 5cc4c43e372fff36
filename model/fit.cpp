#include "fit_parts.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

namespace snelim {

using namespace fit_parts;

FitResult run_fit(const FitSetup& setup)
{
    FitResult result;
    LinkParams& p = result.params;
    p.corner = setup.corner;
    auto figure = [&](const std::string& name, double value) { record(result, name, value); };
    auto account = [&](const Run& run) {
        result.cpu_seconds.push_back({run.name, run.cpu});
        std::printf("cpu_%s_s = %.4g\n", run.name.c_str(), run.cpu);
        std::printf("wall_%s_s = %.4g\n", run.name.c_str(), run.wall);
        std::fflush(stdout);
    };

    // bias first: the clock decks start from it
    if (!setup.reuse) {
        std::vector<Run> runs = {deck_run("fit_bias", bias_deck(setup))};
        run_decks(setup, runs);
        account(runs[0]);
    }
    auto bias_rows = read_tagged(setup.dir + "/fit_bias.log", "fit_bias", 4);
    if (bias_rows.size() != 1 || bias_rows[0][0] <= 0 || bias_rows[0][1] <= 0 || bias_rows[0][1] > 1.5 ||
        bias_rows[0][2] <= 0 || bias_rows[0][2] > 1.5 || bias_rows[0][3] <= 0 || bias_rows[0][3] > 1.2)
        throw std::runtime_error("rx_bias operating point not printed once or out of range");

    // the clock decks first, as the longest runs
    if (!setup.reuse) {
        std::vector<Run> runs;
        if (!setup.reuse_clock) {
            registers_held(setup.cells, setup.dir + "/cells_clock.spice");
            for (int deck = 0; deck < clock_decks; ++deck) {
                std::remove((setup.dir + "/" + clock_table(deck)).c_str());
                runs.push_back(deck_run(clock_name(deck),
                                        clock_deck(setup,
                                                   {{"iref", bias_rows[0][0]}, {"bias", bias_rows[0][1]},
                                                    {"xbias.pg", bias_rows[0][2]}, {"xbias.vb", bias_rows[0][3]}},
                                                   deck)));
            }
        }
        for (std::string table : {"front_ac.dat", "front_dc.dat", "front_fine.dat", "front_dac.txt", "step.dat"})
            std::remove((setup.dir + "/" + table).c_str());
        runs.push_back(deck_run("fit_front", front_deck(setup)));
        runs.push_back(deck_run("fit_step", step_deck(setup)));
        runs.push_back(deck_run("fit_dac", dac_deck(setup), true));
        run_decks(setup, runs);
        double longest = 0;
        for (const Run& run : runs) {
            account(run);
            longest = std::max(longest, run.wall);
        }
        figure("fit_longest_run_s", longest);
    }

    fit_amplifier(setup, result);
    fit_offset_dac(setup, result);

    // self-heating is off in the fit as in the lane, so there is no thermal baseline shift
    p.baseline_shift = 0;

    fit_sampling_instants(setup, result);

    double total = 0;
    for (const auto& [name, seconds] : result.cpu_seconds)
        total += seconds;
    figure("fit_cpu_s", total);
    return result;
}

}
