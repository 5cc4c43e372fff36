// Sampling-instant error of the clock recovery loop
#pragma once

#include <vector>

namespace snelim {

// Centred moving average over the values whose times lie within half_width either side
std::vector<double> average_in_time(const std::vector<double>& times, const std::vector<double>& values,
                                    double half_width);

// Largest distance of the values from their own mean
double peak_excursion(const std::vector<double>& values);

// Errors of the sampling instants against their eye centres, one per bit, in UI. The static
// part is reported apart because it belongs to the spacing between the data and edge clocks.
struct LoopError {
    double offset = 0;     // mean
    double tracking = 0;   // peak of the slow average about the mean
    double total = 0;      // peak of the fast average about the mean
};

LoopError loop_error(const std::vector<double>& times, const std::vector<double>& errors, double tracking_half_width,
                     double total_half_width);

}
