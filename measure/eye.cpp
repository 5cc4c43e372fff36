#include "eye.hpp"

#include "prbs.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace snelim {

namespace {

struct Level {
    double ones_min = std::numeric_limits<double>::infinity();
    double zeros_max = -std::numeric_limits<double>::infinity();

    bool open() const { return ones_min > 0 && zeros_max < 0; }
};

Level level_at(const std::vector<double>& time, const std::vector<double>& values, const std::vector<EyeBit>& bits,
               double phase)
{
    Level level;
    for (const EyeBit& bit : bits) {
        double v = interpolate(time, values, bit.centre + phase);
        if (bit.value)
            level.ones_min = std::min(level.ones_min, v);
        else
            level.zeros_max = std::max(level.zeros_max, v);
    }
    return level;
}

Eye fold_once(const std::vector<double>& time, const std::vector<double>& values, const std::vector<EyeBit>& bits,
              double ui, double step, double shift)
{
    const int points = static_cast<int>(std::lround(ui / step));
    if (points < 4)
        throw std::invalid_argument("eye: step too coarse for the UI");

    Eye eye;
    eye.height = -std::numeric_limits<double>::infinity();
    std::vector<bool> open;
    for (int i = 0; i < points; ++i) {
        double phase = shift - 0.5 * ui + (i + 0.5) * step;
        Level level = level_at(time, values, bits, phase);
        eye.phase.push_back(phase);
        eye.ones_min.push_back(level.ones_min);
        eye.zeros_max.push_back(level.zeros_max);
        open.push_back(level.open());
        if (level.ones_min - level.zeros_max > eye.height) {
            eye.height = level.ones_min - level.zeros_max;
            eye.best_phase = phase;
        }
    }

    // Longest open run. A run that reaches an end of the window is followed past it,
    // because the window need not sit on the eye yet and would otherwise cut it short.
    eye.centre_shift = eye.best_phase;
    int longest = 0;
    for (int i = 0; i < points;) {
        if (!open[static_cast<std::size_t>(i)]) {
            ++i;
            continue;
        }
        int end = i;
        while (end < points && open[static_cast<std::size_t>(end)])
            ++end;
        auto open_at = [&](double phase) { return level_at(time, values, bits, phase).open(); };
        int before = 0, after = 0;
        while (i == 0 && end + before < points && open_at(eye.phase.front() - (before + 1) * step))
            ++before;
        while (end == points && end - i + before + after < points && open_at(eye.phase.back() + (after + 1) * step))
            ++after;
        int run = end - i + before + after;
        if (run > longest) {
            longest = run;
            eye.centre_shift = 0.5 * (eye.phase[static_cast<std::size_t>(i)] - before * step +
                                      eye.phase[static_cast<std::size_t>(end - 1)] + after * step);
        }
        i = end;
    }
    eye.width = static_cast<double>(longest) / points;
    return eye;
}

}

Eye fold_eye(const std::vector<double>& time, const std::vector<double>& values, const std::vector<EyeBit>& bits,
             double ui, double step)
{
    bool ones = false, zeros = false;
    for (const EyeBit& bit : bits) {
        ones = ones || bit.value;
        zeros = zeros || !bit.value;
    }
    if (!ones || !zeros)
        throw std::invalid_argument("eye: needs both ones and zeros");

    Eye eye = fold_once(time, values, bits, ui, step, 0.0);
    for (int pass = 0; pass < 3; ++pass) {
        Eye moved = fold_once(time, values, bits, ui, step, eye.centre_shift);
        bool settled = std::fabs(moved.centre_shift - eye.centre_shift) < step;
        eye = moved;
        if (settled)
            break;
    }
    return eye;
}

Correlation correlation_delay(const std::vector<double>& time, const std::vector<double>& values,
                              const std::vector<int>& pattern, double bit_start, double ui,
                              double from, double to, double lag_min, double lag_max, double step)
{
    if (to <= from || lag_max <= lag_min)
        throw std::invalid_argument("correlation: empty window");

    std::vector<double> samples;
    for (double t = from; t <= to; t += step)
        samples.push_back(interpolate(time, values, t));

    // sent level on the same grid, reaching back by the longest lag
    const long first_lag = std::lround(lag_min / step);
    const long lags = std::lround((lag_max - lag_min) / step) + 1;
    const long back = first_lag + lags;
    std::vector<double> sent(samples.size() + static_cast<std::size_t>(back));
    for (std::size_t i = 0; i < sent.size(); ++i) {
        double t = from + (static_cast<double>(i) - back) * step;
        sent[i] = pattern_bit(pattern, static_cast<long>(std::floor((t - bit_start) / ui))) ? 1.0 : -1.0;
    }

    Correlation result;
    result.peak = -std::numeric_limits<double>::infinity();
    result.trough = std::numeric_limits<double>::infinity();
    for (long j = 0; j < lags; ++j) {
        long lag = first_lag + j;
        double sum = 0;
        for (std::size_t i = 0; i < samples.size(); ++i)
            sum += samples[i] * sent[i + static_cast<std::size_t>(back - lag)];
        if (sum > result.peak) {
            result.peak = sum;
            result.delay = lag * step;
        }
        result.trough = std::min(result.trough, sum);
    }
    return result;
}

void write_eye_traces(const std::string& path, const std::vector<double>& time, const std::vector<double>& values,
                      const std::vector<EyeBit>& bits, double ui, double step)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "# phase_ps differential_mv\n";
    const int points = static_cast<int>(std::lround(2 * ui / step));
    for (const EyeBit& bit : bits) {
        for (int i = 0; i <= points; ++i) {
            double phase = -ui + i * step;
            file << phase * 1e12 << ' ' << interpolate(time, values, bit.centre + phase) * 1e3 << '\n';
        }
        file << '\n';
    }
}

}
