#include "loop_error.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace snelim {

std::vector<double> average_in_time(const std::vector<double>& times, const std::vector<double>& values,
                                    double half_width)
{
    if (times.size() != values.size())
        throw std::invalid_argument("times and values differ in length");
    if (!(half_width >= 0))
        throw std::invalid_argument("averaging width must not be negative");
    for (std::size_t i = 1; i < times.size(); ++i)
        if (!(times[i] >= times[i - 1]))
            throw std::invalid_argument("times must rise");

    std::vector<double> prefix(values.size() + 1, 0.0);
    for (std::size_t i = 0; i < values.size(); ++i)
        prefix[i + 1] = prefix[i] + values[i];
    std::vector<double> result(values.size());
    std::size_t low = 0, high = 0;
    for (std::size_t i = 0; i < values.size(); ++i) {
        while (times[low] < times[i] - half_width)
            ++low;
        while (high < values.size() && times[high] <= times[i] + half_width)
            ++high;
        result[i] = (prefix[high] - prefix[low]) / double(high - low);
    }
    return result;
}

double peak_excursion(const std::vector<double>& values)
{
    if (values.empty())
        throw std::invalid_argument("no values for an excursion");
    double mean = 0;
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::invalid_argument("excursion of a value that is not finite");
        mean += value / double(values.size());
    }
    double peak = 0;
    for (double value : values)
        peak = std::max(peak, std::fabs(value - mean));
    return peak;
}

LoopError loop_error(const std::vector<double>& times, const std::vector<double>& errors, double tracking_half_width,
                     double total_half_width)
{
    if (errors.empty())
        throw std::invalid_argument("no sampling errors");
    LoopError result;
    for (double error : errors) {
        if (!std::isfinite(error))
            throw std::invalid_argument("sampling error that is not finite");
        result.offset += error / double(errors.size());
    }
    for (double value : average_in_time(times, errors, tracking_half_width))
        result.tracking = std::max(result.tracking, std::fabs(value - result.offset));
    for (double value : average_in_time(times, errors, total_half_width))
        result.total = std::max(result.total, std::fabs(value - result.offset));
    return result;
}

}
