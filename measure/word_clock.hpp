// Register loads and logic-output timing against the word clock
#pragma once

#include <string>
#include <vector>

namespace snelim {

struct RegisterTrace {
    std::string name;
    const std::vector<double>* values;
    bool high;  // level of its trained code
};

struct RegisterLoad {
    std::vector<std::string> started_off;  // off its code when the first wclk rose
    double instant = -1;                   // s, last crossing into its code of a register that started off
    std::string last;                      // the register that loaded last
};

// Every register must stand at its code from the second rising wclk on (word_clock_rising[1]). Throws
// naming the first register and instant found off its code after that edge, or with fewer than two edges.
RegisterLoad register_load(const std::vector<double>& time, const std::vector<RegisterTrace>& registers,
                           const std::vector<double>& word_clock_rising, double vdd);

struct OutputTiming {
    double setup = 0;  // s, least time from a d or e change to the next capture
    double hold = 0;   // s, least time from a capture to the next change
    std::string setup_output;
    std::string hold_output;
    int words = 0;
};

struct NamedTrace {
    std::string name;
    const std::vector<double>* values;
};

// The logic captures d and e on the falling wclk. For each capture we look back to the falling edge
// before it and forward to the one after it (or the end of the run) for mid-rail crossings of any
// output. Throws when no output changes around any capture.
OutputTiming output_timing(const std::vector<double>& time, const std::vector<NamedTrace>& outputs,
                           const std::vector<double>& word_clock_falling, const std::vector<double>& captures,
                           double vdd);

}
