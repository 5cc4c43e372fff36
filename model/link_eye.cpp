#include "link_eye.hpp"

#include "eye.hpp"
#include "prbs.hpp"

#include <cmath>
#include <stdexcept>

namespace snelim {

namespace {

// The lane correlates the same way: PRBS7 from bit 0 at time zero, lags up to 4 ns in 1 ps steps.
double trace_latency(const LinkModel& model)
{
    const std::vector<double>& time = model.latch_time;
    const double from = std::max(time.front(), 8e-9);
    Correlation delay = correlation_delay(time, model.latch_value, prbs7(prbs7_period), 0.0, link_unit_interval, from,
                                          time.back() - 4e-9, 0.0, 4e-9, 1e-12);
    if (-delay.trough > delay.peak)
        throw std::runtime_error("the model's latch input is inverted against the sent data");
    return delay.delay;
}

}

double link_latency(const LinkParams& params, const Channel& channel, double launch)
{
    Stimulus stimulus;
    stimulus.noise = false;
    stimulus.launch = launch;
    LinkModel model(params, channel, stimulus);
    model.set_codes(LinkCodes{});
    model.keep_latch(true);
    for (int k = 0; k < 14; ++k)
        model.next_word();
    return trace_latency(model);
}

LinkEye link_eye(const LinkParams& params, const Channel& channel, const LinkCodes& codes)
{
    Stimulus stimulus;
    stimulus.noise = false;
    LinkModel model(params, channel, stimulus);
    model.set_codes(codes);
    for (int k = 0; k < 16; ++k)
        model.next_word();

    // 400 bits once settled, as the transistor lane compares. The trace starts a word ahead
    // because the latch input is worked out ahead of the sampling instants.
    model.keep_latch(true);
    model.next_word();
    model.keep_samples(true);
    for (int k = 0; k < 13; ++k)
        model.next_word();

    // each sample against the bit sent one latency earlier, centred on that bit
    LinkEye result;
    result.latency = trace_latency(model);
    const std::vector<int> pattern = prbs7(prbs7_period);
    std::vector<EyeBit> bits;
    for (const DataSample& sample : model.samples) {
        if (sample.instant - link_unit_interval <= model.latch_time.front() ||
            sample.instant + link_unit_interval >= model.latch_time.back())
            continue;
        const long bit = long(std::floor((sample.instant - result.latency) / link_unit_interval));
        const int sent = pattern_bit(pattern, bit);
        bits.push_back({result.latency + (double(bit) + 0.5) * link_unit_interval, sent});
        result.wrong_decisions += sample.value != sent;
    }
    result.bits = long(bits.size());
    Eye eye = fold_eye(model.latch_time, model.latch_value, bits, link_unit_interval, 1e-12);
    result.height = eye.height;
    result.width = eye.width;
    return result;
}

}
