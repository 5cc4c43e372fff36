#include "fit_parts.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <numeric>
#include <stdexcept>

namespace snelim {

using namespace fit_parts;

namespace {

std::vector<double> nelder_mead(const std::function<double(const std::vector<double>&)>& cost,
                                std::vector<double> start, double size, int iterations)
{
    const std::size_t n = start.size();
    std::vector<std::vector<double>> simplex(n + 1, start);
    for (std::size_t i = 0; i < n; ++i)
        simplex[i + 1][i] += size;
    std::vector<double> values(n + 1);
    for (std::size_t i = 0; i <= n; ++i)
        values[i] = cost(simplex[i]);

    for (int iteration = 0; iteration < iterations; ++iteration) {
        std::vector<std::size_t> order(n + 1);
        std::iota(order.begin(), order.end(), 0);
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return values[a] < values[b]; });
        std::vector<std::vector<double>> sorted;
        std::vector<double> sorted_values;
        for (std::size_t i : order) {
            sorted.push_back(simplex[i]);
            sorted_values.push_back(values[i]);
        }
        simplex = sorted;
        values = sorted_values;
        if (values[n] - values[0] < 1e-14 * (1 + std::fabs(values[0])))
            break;

        std::vector<double> centre(n, 0.0);
        for (std::size_t i = 0; i < n; ++i)
            for (std::size_t j = 0; j < n; ++j)
                centre[j] += simplex[i][j] / n;
        auto along = [&](double t) {
            std::vector<double> point(n);
            for (std::size_t j = 0; j < n; ++j)
                point[j] = centre[j] + t * (simplex[n][j] - centre[j]);
            return point;
        };
        std::vector<double> reflected = along(-1.0);
        double reflected_value = cost(reflected);
        if (reflected_value < values[0]) {
            std::vector<double> expanded = along(-2.0);
            double expanded_value = cost(expanded);
            if (expanded_value < reflected_value) {
                simplex[n] = expanded;
                values[n] = expanded_value;
            } else {
                simplex[n] = reflected;
                values[n] = reflected_value;
            }
        } else if (reflected_value < values[n - 1]) {
            simplex[n] = reflected;
            values[n] = reflected_value;
        } else {
            std::vector<double> contracted = along(reflected_value < values[n] ? -0.5 : 0.5);
            double contracted_value = cost(contracted);
            if (contracted_value < std::min(reflected_value, values[n])) {
                simplex[n] = contracted;
                values[n] = contracted_value;
            } else {
                for (std::size_t i = 1; i <= n; ++i) {
                    for (std::size_t j = 0; j < n; ++j)
                        simplex[i][j] = simplex[0][j] + 0.5 * (simplex[i][j] - simplex[0][j]);
                    values[i] = cost(simplex[i]);
                }
            }
        }
    }
    std::size_t best = std::min_element(values.begin(), values.end()) - values.begin();
    return simplex[best];
}

}

// Frequency responses

Response response(const Table& table, const std::string& numerator, const std::string& denominator)
{
    const auto& top_re = table.column(numerator + "_re");
    const auto& top_im = table.column(numerator + "_im");
    const auto& bottom_re = table.column(denominator + "_re");
    const auto& bottom_im = table.column(denominator + "_im");
    Response result;
    result.frequency = table.columns[0];
    for (std::size_t i = 0; i < table.rows(); ++i) {
        std::complex<double> bottom(bottom_re[i], bottom_im[i]);
        if (std::abs(bottom) == 0)
            throw std::runtime_error("response " + numerator + "/" + denominator + ": zero denominator");
        result.value.push_back(std::complex<double>(top_re[i], top_im[i]) / bottom);
    }
    return result;
}

double falls_to(const Response& response, double ratio)
{
    double level = std::abs(response.value[0]) * ratio;
    for (std::size_t i = 1; i < response.value.size(); ++i)
        if (std::abs(response.value[i]) < level)
            return response.frequency[i];
    return response.frequency.back();
}

double bandwidth(const Response& response)
{
    if (response.value.size() < 2)
        throw std::runtime_error("bandwidth: response too short");
    double reference = std::abs(response.value[0]);
    double level = reference / std::sqrt(2.0);
    for (std::size_t i = 1; i < response.value.size(); ++i) {
        double a = std::abs(response.value[i - 1]), b = std::abs(response.value[i]);
        if (a >= level && b < level) {
            double fa = std::log(response.frequency[i - 1]), fb = std::log(response.frequency[i]);
            return std::exp(fa + (fb - fa) * (a - level) / (a - b));
        }
    }
    throw std::runtime_error("bandwidth: the response never falls 3 dB");
}

// Pole fits

std::complex<double> evaluate(const RationalFit& fit, double frequency)
{
    std::complex<double> value = fit.gain * std::exp(std::complex<double>(0, -2 * pi * frequency * fit.delay));
    for (double p : fit.poles)
        value /= std::complex<double>(1, frequency / p);
    for (double z : fit.zeros)
        value *= std::complex<double>(1, frequency / z);
    return value;
}

RationalFit fit_poles(const Response& response, int poles, int zeros, double top_frequency)
{
    if (poles < 1 || zeros < 0 || zeros > poles)
        throw std::invalid_argument("fit_poles: bad order");
    if (response.frequency.size() != response.value.size() || response.frequency.size() < 4)
        throw std::runtime_error("fit_poles: response too short");
    for (std::size_t i = 0; i < response.value.size(); ++i)
        if (!std::isfinite(response.value[i].real()) || !std::isfinite(response.value[i].imag()) ||
            !(response.frequency[i] > 0) || (i > 0 && response.frequency[i] <= response.frequency[i - 1]))
            throw std::runtime_error("fit_poles: response not finite or frequency not rising");

    std::complex<double> first = response.value[0];
    double gain = std::abs(first) * (first.real() < 0 ? -1 : 1);
    if (gain == 0)
        throw std::runtime_error("fit_poles: zero gain");

    // measured log response, phase unwrapped from the first point
    std::vector<double> frequency, magnitude, phase;
    double previous = 0, unwrapped = 0;
    for (std::size_t i = 0; i < response.value.size() && response.frequency[i] <= top_frequency; ++i) {
        std::complex<double> h = response.value[i] / gain;
        double angle = std::arg(h);
        unwrapped = i == 0 ? angle : unwrapped + wrap_centred(angle - previous, 2 * pi);
        previous = angle;
        frequency.push_back(response.frequency[i]);
        magnitude.push_back(std::log(std::abs(h)));
        phase.push_back(unwrapped);
    }
    if (frequency.size() < static_cast<std::size_t>(poles + zeros + 2))
        throw std::runtime_error("fit_poles: too few points below the top frequency");

    double corner = std::min(bandwidth(response), top_frequency);
    auto unpack = [&](const std::vector<double>& x) {
        RationalFit fit;
        fit.gain = gain;
        for (int i = 0; i < poles; ++i)
            fit.poles.push_back(std::exp(x[i]));
        for (int i = 0; i < zeros; ++i)
            fit.zeros.push_back(std::exp(x[poles + i]));
        fit.delay = x[poles + zeros] * 1e-12;
        return fit;
    };
    auto cost = [&](const std::vector<double>& x) {
        RationalFit fit = unpack(x);
        double sum = 0;
        for (std::size_t i = 0; i < frequency.size(); ++i) {
            double f = frequency[i];
            double model_magnitude = 0, model_phase = -2 * pi * f * fit.delay;
            for (double p : fit.poles) {
                model_magnitude -= 0.5 * std::log1p((f / p) * (f / p));
                model_phase -= std::atan(f / p);
            }
            for (double z : fit.zeros) {
                model_magnitude += 0.5 * std::log1p((f / z) * (f / z));
                model_phase += std::atan(f / z);
            }
            double dm = magnitude[i] - model_magnitude, dp = phase[i] - model_phase;
            sum += dm * dm + dp * dp;
        }
        double penalty = 0;
        for (int i = 0; i < poles + zeros; ++i)
            if (x[i] < std::log(1e8) || x[i] > std::log(2e12))
                penalty += 1e3;
        return sum / frequency.size() + penalty;
    };

    std::vector<double> best;
    double best_cost = INFINITY;
    // A low pole and zero pair (a shelf) is common in these stages, so some starts put the first
    // zero and pole well below the corner.
    for (int start_index = 0; start_index < 6; ++start_index) {
        double spread = 0.3 * (start_index % 3 - 1);
        bool shelf = start_index >= 3;
        std::vector<double> start;
        double base = corner / std::sqrt(std::pow(2.0, 1.0 / poles) - 1.0);
        for (int i = 0; i < poles; ++i)
            start.push_back(std::log(base) + spread * (i - 0.5 * (poles - 1)));
        if (shelf && zeros > 0)
            start[0] = std::log(0.1 * corner);
        for (int i = 0; i < zeros; ++i)
            start.push_back(std::log(shelf && i == 0 ? 0.15 * corner : base * (1.5 + i)));
        start.push_back(0.0);
        std::vector<double> x = start;
        for (int round = 0; round < 4; ++round)
            x = nelder_mead(cost, x, round == 0 ? 0.5 : 0.1, 4000);
        double c = cost(x);
        if (c < best_cost) {
            best_cost = c;
            best = x;
        }
    }
    RationalFit fit = unpack(best);
    std::sort(fit.poles.begin(), fit.poles.end());
    std::sort(fit.zeros.begin(), fit.zeros.end());
    fit.error = std::sqrt(best_cost);
    return fit;
}

RationalFit fit_lowest_order(const Response& response, int most_poles, double top_frequency, double tolerance)
{
    RationalFit best;
    best.error = INFINITY;
    for (int poles = 1; poles <= most_poles; ++poles)
        for (int zeros = 0; zeros <= std::min(2, poles - 1); ++zeros) {
            RationalFit fit = fit_poles(response, poles, zeros, top_frequency);
            if (fit.error <= tolerance)
                return fit;
            if (fit.error < best.error)
                best = fit;
        }
    return best;
}

std::vector<double> filter(const std::vector<double>& input, double step, const std::vector<double>& poles,
                           const std::vector<double>& zeros)
{
    if (zeros.size() > poles.size())
        throw std::invalid_argument("filter: more zeros than poles");
    std::vector<double> signal = input;
    const double k = 2.0 / step;
    for (std::size_t s = 0; s < poles.size(); ++s) {
        double a1 = 1.0 / (2 * pi * poles[s]);
        std::size_t zero_index = s + zeros.size() - poles.size();
        double b1 = s + zeros.size() >= poles.size() ? 1.0 / (2 * pi * zeros[zero_index]) : 0.0;
        double A0 = 1 + a1 * k, A1 = 1 - a1 * k, B0 = 1 + b1 * k, B1 = 1 - b1 * k;
        // start settled at the first input value
        double x_previous = signal.empty() ? 0 : signal[0], y_previous = x_previous;
        for (double& x : signal) {
            double y = (B0 * x + B1 * x_previous - A1 * y_previous) / A0;
            x_previous = x;
            y_previous = y;
            x = y;
        }
    }
    return signal;
}

}
