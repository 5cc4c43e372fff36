// Latch-input eye of the link model, folded by the sent bit
#pragma once

#include "link.hpp"

namespace snelim {

struct LinkEye {
    double height = 0;       // V
    double width = 0;        // UI
    double latency = 0;      // s, source to latch input
    long bits = 0;
    long wrong_decisions = 0;
};

// Source to latch input, by correlation of the latch input with PRBS7 on a quiet model
double link_latency(const LinkParams& params, const Channel& channel, double launch = 40e-3);

// Eye at fixed codes, without noise or jitter, over 400 bits once settled
LinkEye link_eye(const LinkParams& params, const Channel& channel, const LinkCodes& codes);

}
