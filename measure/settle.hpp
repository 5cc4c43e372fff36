#pragma once

#include <string>
#include <vector>

namespace snelim {

struct SettleTrace {
    std::string name;
    const std::vector<double>* values;
    double tolerance;
};

struct Settling {
    double instant = 0;      // s, start of the first window from which every trace stays settled
    std::string last_moving; // trace that settled last
};

// Averages each trace over consecutive windows of the given length from the start of the
// run. A trace has settled from the first window after which every window average stays
// within its tolerance of the mean of the last five. Throws when that mean differs from the
// mean of the five windows before by more than the tolerance, or when the trace has not
// settled five windows before the end.
Settling settle_instant(const std::vector<double>& time, const std::vector<SettleTrace>& traces, double window);

}
