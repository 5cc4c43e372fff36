#pragma once

#include <string>
#include <vector>

namespace snelim {

struct EyeBit {
    double centre;  // s
    int value;
};

struct Eye {
    double height = 0;        // V, at the best phase
    double width = 0;         // UI, longest open run at the zero threshold
    double best_phase = 0;    // s, from the bit centres as given
    double centre_shift = 0;  // s, middle of the open region from the bit centres as given
    std::vector<double> phase;
    std::vector<double> ones_min;
    std::vector<double> zeros_max;
};

// Fold a differential waveform over one UI around the given bit centres. The fold is
// then moved onto the middle of the open region and repeated, so a centre estimate
// that is off by a few ps costs no width.
Eye fold_eye(const std::vector<double>& time, const std::vector<double>& values, const std::vector<EyeBit>& bits,
             double ui, double step);

struct Correlation {
    double delay = 0;  // s
    double peak = 0;
    double trough = 0;
};

// Delay of a waveform against the NRZ pattern whose bit m starts at bit_start + m ui,
// by the largest cross-correlation over [lag_min, lag_max], summed over [from, to].
Correlation correlation_delay(const std::vector<double>& time, const std::vector<double>& values,
                              const std::vector<int>& pattern, double bit_start, double ui,
                              double from, double to, double lag_min, double lag_max, double step);

// Traces two UI wide around each bit centre, in ps and mV, for gnuplot.
void write_eye_traces(const std::string& path, const std::vector<double>& time, const std::vector<double>& values,
                      const std::vector<EyeBit>& bits, double ui, double step);

}
