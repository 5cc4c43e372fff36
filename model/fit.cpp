#include "fit.hpp"

#include "deck.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>
#include <csignal>
#include <ctime>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace snelim {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double clock_period = 200e-12;

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double parse_number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || errno != 0 || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": bad number '" + field + "'");
    return value;
}

double wrap(double value, double period)
{
    return value - period * std::floor(value / period);
}

// into (-period/2, period/2]
double wrap_centred(double value, double period)
{
    return value - period * std::ceil(value / period - 0.5);
}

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

// Tables

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), lowercase(name));
    if (found == names.end())
        throw std::runtime_error("table has no column " + name);
    return columns[found - names.begin()];
}

Table read_table(const std::string& path, const std::vector<std::string>& required)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot open table " + path);
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (text.empty())
        throw std::runtime_error("empty table " + path);
    if (text.back() != '\n')
        throw std::runtime_error("table " + path + " is cut inside its last line");

    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    Table table;
    std::istringstream header(line);
    std::string name;
    while (header >> name)
        table.names.push_back(lowercase(name));
    if (table.names.size() < 2)
        throw std::runtime_error("table " + path + " has no header of at least two names");
    for (const std::string& wanted : required)
        if (std::find(table.names.begin(), table.names.end(), lowercase(wanted)) == table.names.end())
            throw std::runtime_error("table " + path + " has no column " + wanted);
    table.columns.resize(table.names.size());

    std::size_t row = 1;
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<double> values;
        std::string field;
        while (fields >> field)
            values.push_back(parse_number(field, path + " row " + std::to_string(row)));
        if (values.empty())
            continue;
        if (values.size() != table.names.size())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": " + std::to_string(values.size()) +
                                     " fields, expected " + std::to_string(table.names.size()));
        if (table.rows() > 0 && values[0] <= table.columns[0].back())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": scale does not rise");
        for (std::size_t c = 0; c < values.size(); ++c)
            table.columns[c].push_back(values[c]);
    }
    if (table.rows() < 2)
        throw std::runtime_error("table " + path + " holds fewer than two rows");
    return table;
}

std::vector<std::vector<double>> read_tagged(const std::string& path, const std::string& tag, std::size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open log " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first != tag)
            continue;
        std::vector<double> values;
        std::string word;
        while (words >> word)
            values.push_back(parse_number(word, path + ": " + tag));
        if (values.size() != fields)
            throw std::runtime_error(path + ": '" + line + "' has " + std::to_string(values.size()) +
                                     " values, expected " + std::to_string(fields));
        rows.push_back(values);
    }
    return rows;
}

// Frequency responses and pole fits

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

double table_lookup(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.size() < 2)
        throw std::invalid_argument("table_lookup: bad table");
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double t = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + t * (y[i] - y[i - 1]);
}

// Sampling instants

Decision decision_instant(std::vector<DecisionSample> samples, double tolerance)
{
    if (samples.size() < 20)
        throw std::runtime_error("decision instant: only " + std::to_string(samples.size()) + " samples");
    for (const auto& sample : samples)
        if (!std::isfinite(sample.offset))
            throw std::runtime_error("decision instant: offset not finite");
    std::sort(samples.begin(), samples.end(),
              [](const DecisionSample& a, const DecisionSample& b) { return a.offset < b.offset; });

    // A threshold after sample i: the samples up to i should have taken the level after the edge.
    const std::size_t n = samples.size();
    std::vector<int> before_up_to(n + 1, 0);
    for (std::size_t i = 0; i < n; ++i)
        before_up_to[i + 1] = before_up_to[i] + (samples[i].after ? 0 : 1);
    int after_total = static_cast<int>(n) - before_up_to[n];
    int best_errors = INT32_MAX;
    std::size_t best_first = 0, best_last = 0;
    for (std::size_t cut = 0; cut <= n; ++cut) {
        int after_up_to = static_cast<int>(cut) - before_up_to[cut];
        int errors = before_up_to[cut] + (after_total - after_up_to);
        if (errors < best_errors) {
            best_errors = errors;
            best_first = best_last = cut;
        } else if (errors == best_errors && best_last + 1 == cut) {
            best_last = cut;
        }
    }
    std::size_t cut = (best_first + best_last) / 2;
    if (cut == 0 || cut == n)
        throw std::runtime_error("decision instant: every sample took the same side of the edge");

    Decision decision;
    decision.instant = 0.5 * (samples[cut - 1].offset + samples[cut].offset);
    decision.samples = static_cast<int>(n);
    int near_after = 0, near_before = 0;
    for (const auto& sample : samples) {
        double distance = sample.offset - decision.instant;
        bool wrong = sample.after ? distance > 0 : distance < 0;
        if (wrong) {
            ++decision.wrong;
            decision.spread = std::max(decision.spread, std::fabs(distance));
        }
        if (wrong && std::fabs(distance) > tolerance)
            throw std::runtime_error("decision instant: a sample " + std::to_string(distance * 1e12) +
                                     " ps from the instant took the wrong side");
        if (std::fabs(distance) < 10e-12) {
            ++decision.near;
            (sample.after ? near_after : near_before) += 1;
        }
    }
    if (near_after < 3 || near_before < 3)
        throw std::runtime_error("decision instant: too few samples within 10 ps on each side");
    return decision;
}

std::vector<double> window_instants(const std::vector<double>& crossings, double first_window, double window,
                                    int windows, double settle, double reference, double period, double* creep)
{
    std::vector<double> instants;
    double worst = 0;
    for (int w = 0; w < windows; ++w) {
        double from = first_window + w * window + settle, to = first_window + (w + 1) * window;
        std::vector<double> found;
        double later = NAN;
        for (double t : crossings) {
            if (t >= from && t < to)
                found.push_back(wrap(t - reference, period));
            else if (t >= to && t < to + period && std::isnan(later))
                later = wrap(t - reference, period);
        }
        if (found.empty())
            throw std::runtime_error("window " + std::to_string(w) + ": no clock crossing in the settled part");
        double sum = 0;
        for (double value : found)
            sum += wrap_centred(value - found[0], period);
        double instant = wrap(found[0] + sum / found.size(), period);
        if (!std::isnan(later))
            worst = std::max(worst, std::fabs(wrap_centred(later - instant, period)));
        instants.push_back(instant);
    }
    if (creep)
        *creep = worst;
    return instants;
}

void check_code_instants(const std::vector<double>& instants, double period, const std::string& name)
{
    if (instants.size() != static_cast<std::size_t>(interpolator_codes))
        throw std::runtime_error(name + ": needs 64 instants");
    double sum = 0;
    int direction = 0;
    const double largest = 4.0 * period / interpolator_codes;
    for (int c = 0; c < interpolator_codes; ++c) {
        if (!std::isfinite(instants[c]))
            throw std::runtime_error(name + ": instant not finite");
        double step = wrap_centred(instants[(c + 1) % interpolator_codes] - instants[c], period);
        int sign = step > 0 ? 1 : -1;
        if (step == 0 || (direction != 0 && sign != direction) || std::fabs(step) > largest)
            throw std::runtime_error(name + ": code " + std::to_string(c) + " to " +
                                     std::to_string((c + 1) % interpolator_codes) + " steps " +
                                     std::to_string(step * 1e12) + " ps");
        direction = sign;
        sum += step;
    }
    if (std::fabs(std::fabs(sum) - period) > 1e-3 * period)
        throw std::runtime_error(name + ": the codes do not round one period");
}

DacFit fit_dac(const std::vector<int>& codes, const std::vector<double>& volts, int zero_code)
{
    const std::size_t n = codes.size();
    if (n != volts.size())
        throw std::runtime_error("DAC sweep: codes and values differ in number");
    const int fewest = 3 * dac_codes / 4, margin = dac_codes / 8;
    if (n < static_cast<std::size_t>(fewest) || codes.front() > margin || codes.back() < dac_codes - 1 - margin)
        throw std::runtime_error("DAC sweep needs at least " + std::to_string(fewest) + " solved codes over " +
                                 std::to_string(margin) + " to " + std::to_string(dac_codes - 1 - margin) + ", has " +
                                 std::to_string(n));
    double mean_code = 0, mean_volts = 0;
    for (std::size_t i = 0; i < n; ++i) {
        if (!std::isfinite(volts[i]))
            throw std::runtime_error("DAC sweep: value not finite");
        if (i > 0 && codes[i] <= codes[i - 1])
            throw std::runtime_error("DAC sweep codes out of order");
        mean_code += double(codes[i]) / n;
        mean_volts += volts[i] / n;
    }
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxy += (codes[i] - mean_code) * (volts[i] - mean_volts);
        sxx += (codes[i] - mean_code) * (codes[i] - mean_code);
    }
    DacFit fit;
    fit.volts_per_code = sxy / sxx;
    if (fit.volts_per_code == 0)
        throw std::runtime_error("DAC sweep: no slope");
    fit.at_zero_code = mean_volts + fit.volts_per_code * (zero_code - mean_code);
    for (std::size_t i = 0; i < n; ++i) {
        double line = mean_volts + fit.volts_per_code * (codes[i] - mean_code);
        fit.worst_deviation = std::max(fit.worst_deviation, std::fabs((volts[i] - line) / fit.volts_per_code));
        if (i > 0 && (volts[i] - volts[i - 1]) * fit.volts_per_code <= 0)
            throw std::runtime_error("DAC sweep not monotonic at code " + std::to_string(codes[i]));
    }
    return fit;
}

DacSweep read_dac_sweep(const std::string& path, std::size_t expected)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open DAC sweep " + path);
    DacSweep sweep;
    std::set<std::string> plots;
    std::string line;
    int lines = 0;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string tag, code_text, value_text, plot;
        if (!(words >> tag) || tag != "fit_dac")
            throw std::runtime_error(path + ": unexpected line '" + line + "'");
        ++lines;
        // A failed operating point leaves the plot of an earlier code current, or no value at all.
        if (!(words >> code_text >> value_text >> plot) || !plots.insert(plot).second)
            continue;
        char* end = nullptr;
        double value = std::strtod(value_text.c_str(), &end);
        if (*end != '\0' || !std::isfinite(value))
            continue;
        sweep.codes.push_back(static_cast<int>(parse_number(code_text, path)));
        sweep.volts.push_back(value);
    }
    if (static_cast<std::size_t>(lines) != expected)
        throw std::runtime_error(path + ": the sweep wrote " + std::to_string(lines) + " of " +
                                 std::to_string(expected) + " codes");
    return sweep;
}

DacBits fit_dac_bits(const DacSweep& sweep)
{
    const int unknowns = dac_bits + 1;
    const std::size_t n = sweep.codes.size();
    if (n != sweep.volts.size())
        throw std::runtime_error("DAC bits: codes and values differ in number");
    if (n < static_cast<std::size_t>(unknowns + 1))
        throw std::runtime_error("DAC bits: " + std::to_string(n) + " solved codes, needs at least " +
                                 std::to_string(unknowns + 1));
    auto row = [](int code) {
        std::vector<double> r(dac_bits + 1, 1.0);
        for (int b = 0; b < dac_bits; ++b)
            r[b + 1] = (code >> b) & 1;
        return r;
    };

    // normal equations, solved with partial pivoting
    std::vector<std::vector<double>> a(unknowns, std::vector<double>(unknowns + 1, 0.0));
    for (std::size_t i = 0; i < n; ++i) {
        if (sweep.codes[i] < 0 || sweep.codes[i] >= dac_codes || !std::isfinite(sweep.volts[i]))
            throw std::runtime_error("DAC bits: bad code or value");
        std::vector<double> r = row(sweep.codes[i]);
        for (int j = 0; j < unknowns; ++j) {
            for (int k = 0; k < unknowns; ++k)
                a[j][k] += r[j] * r[k];
            a[j][unknowns] += r[j] * sweep.volts[i];
        }
    }
    for (int column = 0; column < unknowns; ++column) {
        int pivot = column;
        for (int j = column + 1; j < unknowns; ++j)
            if (std::fabs(a[j][column]) > std::fabs(a[pivot][column]))
                pivot = j;
        // The matrix holds counts of codes, so a weight that no solved code fixes leaves a pivot near zero.
        if (std::fabs(a[pivot][column]) < 1e-6)
            throw std::runtime_error("DAC bits: the solved codes do not fix the weight of bit " +
                                     std::to_string(column - 1));
        std::swap(a[pivot], a[column]);
        for (int j = 0; j < unknowns; ++j) {
            if (j == column)
                continue;
            double factor = a[j][column] / a[column][column];
            for (int k = column; k <= unknowns; ++k)
                a[j][k] -= factor * a[column][k];
        }
    }
    DacBits bits;
    bits.offset = a[0][unknowns] / a[0][0];
    for (int b = 0; b < dac_bits; ++b)
        bits.weights.push_back(a[b + 1][unknowns] / a[b + 1][b + 1]);
    auto value = [&](int code) {
        double v = bits.offset;
        for (int b = 0; b < dac_bits; ++b)
            if ((code >> b) & 1)
                v += bits.weights[b];
        return v;
    };
    for (std::size_t i = 0; i < n; ++i)
        bits.worst_residual = std::max(bits.worst_residual, std::fabs(sweep.volts[i] - value(sweep.codes[i])));
    for (int code = 0; code < (1 << dac_bits); ++code)
        bits.transfer.push_back(value(code));
    return bits;
}

SmallSignal small_signal(const std::vector<double>& input, const std::vector<double>& output)
{
    if (input.size() != output.size() || input.size() < 3)
        throw std::runtime_error("small signal: sweep has the wrong length");
    for (std::size_t i = 1; i < output.size(); ++i)
        if ((output[i - 1] <= 0 && output[i] > 0) || (output[i - 1] >= 0 && output[i] < 0)) {
            SmallSignal result;
            result.slope = (output[i] - output[i - 1]) / (input[i] - input[i - 1]);
            result.centre = input[i - 1] - output[i - 1] / result.slope;
            return result;
        }
    throw std::runtime_error("small signal: the output never crosses zero in the sweep");
}

int first_limiting_stage(const std::vector<double>& input, const std::vector<std::vector<double>>& outputs,
                         const std::vector<SmallSignal>& small, double reference, double linear)
{
    if (small.size() != outputs.size())
        throw std::invalid_argument("first_limiting_stage: one slope a stage");
    for (std::size_t k = 0; k < outputs.size(); ++k) {
        const auto& y = outputs[k];
        if (y.size() != input.size() || y.size() < 5)
            throw std::runtime_error("stage sweep has the wrong length");
        double zero = small[k].centre;
        if (zero - reference < input.front() || zero + reference > input.back())
            throw std::runtime_error("sweep does not reach the reference level either side");
        double swing = table_lookup(input, y, zero + reference) - table_lookup(input, y, zero - reference);
        if (swing / (2 * reference * small[k].slope) < linear)
            return static_cast<int>(k);
    }
    return -1;
}

// Decks and runs

namespace {

struct Run {
    std::string name;
    std::string deck;
    bool judges_own_points = false;
    pid_t pid = -1;
    double started = 0;
    double wall = 0;
    double cpu = 0;
};

Run deck_run(const std::string& name, const std::string& deck, bool judges_own_points = false)
{
    Run run;
    run.name = name;
    run.deck = deck;
    run.judges_own_points = judges_own_points;
    return run;
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

double now()
{
    struct timespec clock {};
    clock_gettime(CLOCK_MONOTONIC, &clock);
    return clock.tv_sec + 1e-9 * clock.tv_nsec;
}

void start_ngspice(const FitSetup& setup, Run& run)
{
    const std::string deck_path = setup.dir + "/" + run.name + ".sp";
    const std::string log_path = setup.dir + "/" + run.name + ".log";
    write_text(deck_path, run.deck);
    run.started = now();
    run.pid = fork();
    if (run.pid < 0)
        throw std::runtime_error("cannot start ngspice for " + run.name);
    if (run.pid == 0) {
        int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || chdir(setup.dir.c_str()) != 0)
            _exit(127);
        dup2(log, 1);
        dup2(log, 2);
        execlp("ngspice", "ngspice", "-b", deck_path.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
}

// A run whose deck marks every point it solved (the DAC sweep) may carry ngspice's errors for the points
// it could not solve; every other run must be clean.
std::string judge(const Run& run, const FitSetup& setup, int status)
{
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        return "ngspice failed on " + run.name + ", see " + setup.dir + "/" + run.name + ".log";
    if (run.judges_own_points)
        return "";
    std::ifstream log(setup.dir + "/" + run.name + ".log");
    if (!log)
        return "no log of " + run.name;
    std::string line;
    while (std::getline(log, line)) {
        std::string lower = lowercase(line);
        if ((lower.find("error") != std::string::npos && lower.find("error(s)") == std::string::npos) ||
            lower.find("timestep too small") != std::string::npos || lower.find("aborted") != std::string::npos)
            return run.name + ": ngspice reported '" + line + "'";
    }
    return "";
}

// Runs the decks in order, at most `parallel` at once. After the first failure no deck is started,
// the running ones are stopped, and the failure is thrown once all have ended.
void run_decks(const FitSetup& setup, std::vector<Run>& runs)
{
    std::map<pid_t, Run*> running;
    std::string failure;
    std::size_t next = 0;
    while (true) {
        while (failure.empty() && next < runs.size() && static_cast<int>(running.size()) < std::max(1, setup.parallel)) {
            start_ngspice(setup, runs[next]);
            running[runs[next].pid] = &runs[next];
            ++next;
        }
        if (running.empty())
            break;
        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0) {
            if (errno == EINTR)
                continue;
            throw std::runtime_error("lost the ngspice runs of the fit");
        }
        auto found = running.find(pid);
        if (found == running.end())
            continue;
        Run& run = *found->second;
        running.erase(found);
        run.wall = now() - run.started;
        run.cpu = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
        std::string problem = judge(run, setup, status);
        if (!problem.empty() && failure.empty()) {
            failure = problem;
            for (const auto& [other, _] : running)
                kill(other, SIGTERM);
        }
    }
    if (!failure.empty())
        throw std::runtime_error(failure);
}

std::string preamble(const FitSetup& setup, const std::string& title, const std::string& parent)
{
    std::ostringstream out;
    out << "* " << title << "\n.include " << setup.header << "\n.include " << setup.cells << "\n";
    if (!parent.empty())
        out << ".include " << setup.root << "/netlist/" << parent << "\n";
    out << '\n';
    return out.str();
}

const std::vector<std::string> stage_nodes = {"in", "s1", "s2", "s3", "s4", "la"};

// Gmin and source stepping can leave the self-biased core of rx_bias on either side of its fold, so
// every operating point with it starts near the running state. The uic clock decks take it as their
// first guess too.
const std::string bias_nodeset =
    ".nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45\n";

// Pad, termination, input stage, DAC, chain and the four samplers in track, as the chain bench
// loads them. `source` drives node dd with the open-circuit differential voltage.
std::string front_circuit(const FitSetup& setup, const std::string& title, const std::string& source,
                          bool with_chain = true)
{
    std::ostringstream out;
    out << preamble(setup, title, "la_chain.spice");
    out << "* supplies and bias\nVcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\n"
           "xbias iref bias vcc vdd 0 rx_bias\n" << bias_nodeset << '\n';
    out << "* differential source, 50 ohm a side, common mode vcc - 20 mV\n"
           "* The source resistors are noiseless so that .noise sees the receiver alone.\n"
        << source << "Vcm cm 0 {vcc-0.02}\nEsp srcp cm dd 0 0.5\nEsn srcn cm dd 0 -0.5\n"
        << "Rsp srcp rxp 50 noisy=0\nRsn srcn rxn 50 noisy=0\n\n";
    out << "* front end, DAC at code 64\n"
           "xpadp rxp padp vcc 0 rx_esd_pad\nxpadn rxn padn vcc 0 rx_esd_pad\nxterm padp padn vcc 0 rx_term\n"
           "xinput padp padn inp inn idacp idacn vcc vdd 0 bias rx_input\n"
           "xdac";
    for (int b = 0; b < dac_bits; ++b)
        out << " c" << b;
    out << " vdd idacp idacn vdd 0 bias offset_dac\n";
    out << "* DAC lines from one code source, taken by the register with wclk held high\n";
    out << ".param dac_code=64\nVcode code 0 {dac_code}\n";
    // The register nodes get node sets at the code's levels, without which a fresh operating
    // point can end in NaN.
    for (int b = 0; b < dac_bits; ++b) {
        const std::string bit = "(floor(dac_code / " + std::to_string(1 << b) + ") - 2 * floor(dac_code / " +
                                std::to_string(2 << b) + "))";
        const std::string high = "{vdd * " + bit + "}", low = "{vdd * (1 - " + bit + ")}";
        const std::string flop = "xdac.xr" + std::to_string(b) + ".";
        out << ".nodeset v(" << flop << "x) = " << low << " v(" << flop << "y) = " << high << " v(" << flop
            << "z) = " << low << " v(xdac.c" << b << ") = " << high << " v(xdac.c" << b << "b) = " << low << '\n';
    }
    for (int b = 0; b < dac_bits; ++b)
        out << "Bc" << b << " c" << b << " 0 V = {vdd} * (floor((v(code) + 0.5) / " << (1 << b)
            << ") - 2 * floor((v(code) + 0.5) / " << (2 << b) << "))\n";
    // Gmin stepping wipes a static latch, and with wclk high the master holds whatever it had, so each
    // master node is also held at its line through 1 kohm. At the solution the holders carry no current.
    for (int b = 0; b < dac_bits; ++b)
        out << "Rhold" << b << " xdac.xr" << b << ".y c" << b << " 1k noisy=0\n";
    out << "xwire_inp inp 0 cparasitic c=8f\nxwire_inn inn 0 cparasitic c=8f\n"
           "xwire_dacp idacp 0 cparasitic c=10f\nxwire_dacn idacn 0 cparasitic c=10f\n\n";
    if (!with_chain) {
        out << "* first gain cell as the load\nxload inp inn l1p l1n vcc 0 bias ch_cell\n\n";
        return out.str();
    }
    out << "* gain chain\nxchain inp inn lap lan vcc 0 bias la_chain\n"
           "xwire_lap lap 0 cparasitic c=15f\nxwire_lan lan 0 cparasitic c=15f\n\n";
    out << "* samplers held in track\nVckp ckp 0 {vcc-0.85}\nVckn ckn 0 {vcc-1.15}\n";
    for (int k = 1; k <= 4; ++k)
        out << "xs" << k << " lap lan ckp ckn q" << k << "p q" << k << "n vcc 0 bias cml_latch units=10\n";
    out << '\n';
    return out.str();
}

std::string stage_vectors()
{
    return "let pad = v(padp) - v(padn)\nlet in = v(inp) - v(inn)\n"
           "let s1 = v(xchain.s1p) - v(xchain.s1n)\nlet s2 = v(xchain.s2p) - v(xchain.s2n)\n"
           "let s3 = v(xchain.s3p) - v(xchain.s3n)\nlet s4 = v(xchain.s4p) - v(xchain.s4n)\n"
           "let la = v(lap) - v(lan)\n";
}

std::string front_deck(const FitSetup& setup)
{
    std::ostringstream out;
    out << front_circuit(setup, "link fit: front end and chain, small signal, dc and DAC",
                         "Vd dd 0 dc 0 ac 1\n");
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "op\n";

    out << "\n* small signal\nac dec 40 10e6 100e9\n" << stage_vectors();
    out << "let src = (v(srcp) - v(rxp)) / 50\nlet rx = v(rxp) - v(rxn)\n";
    std::string columns;
    for (std::string node : {"pad", "in", "s1", "s2", "s3", "s4", "la", "src", "rx"}) {
        out << "let " << node << "_re = real(" << node << ")\nlet " << node << "_im = imag(" << node << ")\n";
        columns += " " + node + "_re " + node + "_im";
    }
    out << "wrdata " << setup.dir << "/front_ac.dat" << columns << '\n';

    out << "\n* noise at the latch input, sources noiseless\n";
    out << "noise v(lap,lan) vd dec 20 10e6 100e9\n";
    out << "echo \"fit_noise $&onoise_total\"\n";

    const std::string dc_columns = " pad in s1 s2 s3 s4 la q1 q3";
    out << "\n* static transfer, wide and near zero\n";
    out << "dc vd -0.2 0.2 0.004\n" << stage_vectors()
        << "let q1 = v(q1p) - v(q1n)\nlet q3 = v(q3p) - v(q3n)\n";
    out << "wrdata " << setup.dir << "/front_dc.dat" << dc_columns << '\n';
    out << "dc vd -0.002 0.002 2e-5\n" << stage_vectors()
        << "let q1 = v(q1p) - v(q1n)\nlet q3 = v(q3p) - v(q3n)\n";
    out << "wrdata " << setup.dir << "/front_fine.dat" << dc_columns << '\n';

    out << "quit\n.endc\n.end\n";
    return out.str();
}

}

// Each bit alone, all bits, both sides of the top bit's carry and the two alternating codes, which leaves
// four codes over the eight unknowns as a check on the sum of the bits
const std::vector<int> dac_sweep_codes = {0, 1, 2, 4, 8, 16, 32, 42, 63, 64, 85, 127};

// The saturated chain and latches slow every dc point down several times, so the code sweep runs
// on the front end with the first gain cell alone as its load. The DAC's register holds its state
// on dynamic nodes that a dc sweep cannot move, so every code is a fresh operating point, in which
// leakage with wclk held high brings each line to its input.
std::string dac_deck(const FitSetup& setup)
{
    std::ostringstream out;
    out << front_circuit(setup, "link fit: DAC code sweep of the front end", "Vd dd 0 dc 0\n", false);
    // The values go to a file of their own, because ngspice's notes can land inside an echoed line of the log.
    // Each line carries the name of the plot it was read from, so a code whose operating point failed (and
    // left the previous plot current) can be told apart.
    out << ".control\nset num_threads=1\n";
    // The code is a shell variable of the loop and not a vector, so that a failed point, whose plot holds
    // no vectors, cannot end the sweep.
    out << "foreach code";
    for (int code : dac_sweep_codes)
        out << ' ' << code;
    out << "\n  alterparam dac_code = $code\n  reset\n  op\n"
           "  let in = v(inp) - v(inn)\n  echo \"fit_dac $code $&in $curplot\" >> " << setup.dir << "/front_dac.txt\n"
           "end\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

namespace {

constexpr double step_level = 0.04;   // open circuit, so 20 mV at the pad, as the lane's launch
constexpr double step_rise = 200e-12;
constexpr double step_fall = 1200e-12;
constexpr double step_stop = 2200e-12;

std::string step_deck(const FitSetup& setup)
{
    std::ostringstream out;
    std::ostringstream source;
    source << "Vd dd 0 PWL(0 " << -step_level << " 181.25p " << -step_level << " 218.75p " << step_level
           << " 1181.25p " << step_level << " 1218.75p " << -step_level << ")\n";
    out << front_circuit(setup, "link fit: large-signal step through the chain", source.str());
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "tran 0.5p 2200p 0 1p\n" << stage_vectors();
    out << "wrdata " << setup.dir << "/step.dat pad in s1 s2 s3 s4 la\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

std::string bias_deck(const FitSetup& setup)
{
    return preamble(setup, "link fit: rx_bias operating point", "") +
           "Vcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\nxbias iref bias vcc vdd 0 rx_bias\n" + bias_nodeset +
           ".control\nset num_threads=1\nop\nlet iref_v = v(iref)\nlet bias_v = v(bias)\nlet mirror_v = v(xbias.pg)\n"
           "let base_v = v(xbias.vb)\necho \"fit_bias $&iref_v $&bias_v $&mirror_v $&base_v\"\nquit\n.endc\n.end\n";
}

// Clock path: both interpolators step one code a window, the edge code 16 ahead of the data code.
// The 64 codes are split over four decks that run side by side, each with its own start. Deck k steps
// the data code from 16k to 16k + 16, so its last code is the first code of the next deck (code 64 is 0).
constexpr int clock_decks = 4;
constexpr int codes_per_deck = interpolator_codes / clock_decks;
constexpr int windows = codes_per_deck + 1;
// The static register flip-flops of pi take up to 0.55 ns from wclk to line at slow, so a code settles later
// than with the dynamic ones, and a 1 ns window left 0.84 ps of creep and a 1.04 ps seam at typical.
constexpr double code_window = 1.2e-9;
// Each deck starts from zero under uic, and its clock phase creeps while the bias net of rx_bias comes
// back up from the drop at the start. With the reference current pulled to its operating point over the
// first nanosecond (see clock_deck), a first window at 4 ns read up to 0.47 ps off the same code at the end
// of the deck before at typical, but 1.32 ps at slow, where the net settles more slowly (0.67 ps at 6 ns).
// The first window opens at 6 ns.
constexpr double first_window = 6e-9;
// A new code reaches the sampler clocks 0.4 to 0.9 ns after its word clock edge (typical to slow), so
// each code's crossing is taken in the last 200 ps of its window. The first crossing of the next window
// still carries the same code, and its move is reported as the code's creep.
constexpr double window_settle = code_window - 0.2e-9;
// Decision samples need only a clean clock edge, away from the kick of the register edge.
constexpr double decision_settle = 0.15e-9;
// The sampler's decision moves with the bias net more than the clock crossing does (samples up to 3.6 ps
// on the wrong side in the first window at typical), so decision samples start two windows later.
constexpr double decision_start = first_window + 2 * code_window;
constexpr double sample_delay = 150e-12;
// The latch-input data is a square wave 1.5 ps a cycle slower than the clocks, so its edges slide
// past every sampler's decision instant over the four decks.
constexpr double data_period = 201.5e-12;

int data_code(int deck, int w)
{
    return (deck * codes_per_deck + w) % interpolator_codes;
}

std::string line_source(const std::string& name, const std::string& node, const std::vector<bool>& levels,
                        double vdd)
{
    std::ostringstream out;
    out << name << ' ' << node << " 0 PWL(0 " << (levels[0] ? vdd : 0.0);
    int corners = 0;
    for (int w = 1; w < windows; ++w) {
        if (levels[w] == levels[w - 1])
            continue;
        double change = first_window + w * code_window - 0.5 * code_window;
        out << ' ' << change * 1e9 << "n " << (levels[w - 1] ? vdd : 0.0) << ' ' << (change + 20e-12) * 1e9 << "n "
            << (levels[w] ? vdd : 0.0);
        if (++corners % 4 == 0)
            out << "\n+";
    }
    out << ")\n";
    return out.str();
}

std::string interpolator_lines(const std::string& prefix, int deck, int offset, double vdd, std::string& ports)
{
    std::ostringstream out;
    std::vector<std::vector<bool>> levels(18, std::vector<bool>(windows));
    for (int w = 0; w < windows; ++w) {
        PiLines lines = pi_lines((data_code(deck, w) + offset) % interpolator_codes);
        levels[0][w] = lines.sign0;
        levels[1][w] = lines.sign1;
        for (int j = 0; j < 16; ++j)
            levels[2 + j][w] = lines.unit[j];
    }
    ports.clear();
    for (int i = 0; i < 18; ++i) {
        std::string node = prefix + (i < 2 ? "_sign" + std::to_string(i) : "_unit" + std::to_string(i - 2));
        out << line_source("V" + node, node, levels[i], vdd);
        ports += " " + node;
    }
    return out.str();
}

const double clock_stop = first_window + windows * code_window;
constexpr double clock_step = 5e-12;

std::string clock_name(int deck)
{
    return "fit_clock" + std::to_string(deck + 1);
}

std::string clock_table(int deck)
{
    return "clock" + std::to_string(deck + 1) + ".dat";
}

std::string clock_deck(const FitSetup& setup, const std::vector<std::pair<std::string, double>>& bias, int deck)
{
    double reference_level = 0;
    for (const auto& [net, value] : bias)
        if (net == "iref")
            reference_level = value;
    if (!(reference_level > 0))
        throw std::runtime_error("clock deck: no operating point of the reference node");
    std::ostringstream out;
    out << preamble(setup, "link fit: clock path into the sampler bank, codes " + std::to_string(data_code(deck, 0)) +
                               " to " + std::to_string(deck * codes_per_deck + codes_per_deck),
                    "sampler_bank.spice");
    // Over the first nanosecond the reference source also pulls its node toward the operating point, and
    // after that it is a plain 100 uA. Without the pull the bias net comes up about 2 ns later.
    out << "* supplies and bias\nVcc vcc_rail 0 PWL(0 0 200p {vcc})\nVdd vdd_rail 0 PWL(0 0 200p {vdd})\n"
        << "Biref vdd_rail iref I = 100u + 5m * (" << reference_level << " - v(iref)) * max(0, 1 - time / 1n)\n"
        << "xbias iref bias vcc_rail vdd_rail 0 rx_bias\n" << bias_nodeset << '\n';
    out << "* quadrature clocks, Q lags I by 50 ps\n";
    out << clock_source("Vclkip", "clkip", 0, false) << clock_source("Vclkin", "clkin", 0, true);
    out << clock_source("Vclkqp", "clkqp", 50e-12, false) << clock_source("Vclkqn", "clkqn", 50e-12, true);
    out << "\n* clock receivers\n"
           "xclki clkip clkin ckip ckin vcc_rail 0 bias clk_rx\nxclkq clkqp clkqn ckqp ckqn vcc_rail 0 bias clk_rx\n";
    for (std::string node : {"ckip", "ckin", "ckqp", "ckqn"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=20f\n";

    out << "\n* word clock, rising at the start of every window\nVwclk wclk 0 PULSE(0 {vdd} "
        << (std::fmod(first_window, code_window) + code_window - 25e-12) * 1e9 << "n 50p 50p "
        << (0.5 * code_window - 50e-12) * 1e9 << "n " << code_window * 1e9 << "n)\n";
    out << "\n* interpolator lines, one code a window, changed mid-window\n";
    std::string data_ports, edge_ports;
    out << interpolator_lines("pid", deck, 0, setup.vdd, data_ports);
    out << interpolator_lines("pie", deck, 16, setup.vdd, edge_ports);

    out << "\n* interpolators and clock buffers\n";
    out << "xpid ckip ckin ckqp ckqn" << data_ports << "\n+ wclk pdp pdn vcc_rail vdd_rail 0 bias pi\n";
    out << "xpie ckip ckin ckqp ckqn" << edge_ports << "\n+ wclk pep pen vcc_rail vdd_rail 0 bias pi\n";
    out << "xbufd pdp pdn ckdp ckdn vcc_rail 0 bias clk_buf\nxbufe pep pen ckep cken vcc_rail 0 bias clk_buf\n";
    for (std::string node : {"pdp", "pdn", "pep", "pen"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=8f\n";
    for (std::string node : {"ckdp", "ckdn", "ckep", "cken"})
        out << "xwire_" << node << ' ' << node << " 0 cparasitic c=30f\n";

    // The data runs as if all decks were one run with its windows from 8 ns on, so that a deck's first window
    // and the same code at the end of the deck before see the data at the same phase, because the sampler
    // bank couples the data back into its clocks.
    const double data_advance = (deck * codes_per_deck) * code_window + 8e-9 - first_window;
    const double data_crossing = 40e-12 - std::fmod(data_advance, data_period);
    out << "\n* latch-input data, CML level, edges sliding past the clocks\n";
    out << square_source("Vlap", "lap", "vcc_rail", -0.15, 0.15, data_period, data_crossing, false);
    out << square_source("Vlan", "lan", "vcc_rail", -0.15, 0.15, data_period, data_crossing, true);

    out << "\n* sampler bank and first divider as the data clock load\n"
           "xsamp lap lan ckdp ckdn ckep cken d0p d0n d180p d180n e90p e90n e270p e270n vcc_rail 0 bias sampler_bank\n"
           "xdiv2a ckdn ckdp c2p c2n vcc_rail 0 bias cml_div2\n"
           "xwire_c2p c2p 0 cparasitic c=25f\nxwire_c2n c2n 0 cparasitic c=25f\n";
    for (std::string node : {"d0", "d180", "e90", "e270"})
        out << "xload_" << node << "p " << node << "p 0 cparasitic c=20f\nxload_" << node << "n " << node
            << "n 0 cparasitic c=20f\n";

    out << "\n* bias net starts settled\n";
    for (const auto& [net, value] : bias)
        out << ".ic v(" << net << ")=" << value << '\n';

    // same solver, method, step limit and node shunt as the lane
    out << "\n.options method=gear klu rshunt=1e12\n";
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "save v(ckdp) v(ckdn) v(ckep) v(cken) v(lap) v(lan) v(d0p) v(d0n) v(xsamp.d180sp) v(xsamp.d180sn)"
           " v(xsamp.e90sp) v(xsamp.e90sn) v(xsamp.e270sp) v(xsamp.e270sn)\n";
    out << "tran 1p " << clock_stop * 1e9 << "n 0 " << clock_step * 1e12 << "p uic\n";
    out << "let ckd = v(ckdp) - v(ckdn)\nlet cke = v(ckep) - v(cken)\nlet lat = v(lap) - v(lan)\n"
           "let d0 = v(d0p) - v(d0n)\nlet d180 = v(xsamp.d180sp) - v(xsamp.d180sn)\n"
           "let e90 = v(xsamp.e90sp) - v(xsamp.e90sn)\nlet e270 = v(xsamp.e270sp) - v(xsamp.e270sn)\n";
    out << "wrdata " << setup.dir << "/" << clock_table(deck) << " ckd cke lat d0 d180 e90 e270\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

// Fit steps

struct Sweep {
    std::vector<double> pad;
    std::vector<std::vector<double>> stages;  // in, s1 .. s4, la
};

Sweep sweep(const Table& table)
{
    Sweep result;
    result.pad = table.column("pad");
    for (const auto& node : stage_nodes)
        result.stages.push_back(table.column(node));
    for (std::size_t i = 1; i < result.pad.size(); ++i)
        if (result.pad[i] <= result.pad[i - 1])
            throw std::runtime_error("dc sweep: pad voltage does not rise with the source");
    return result;
}

struct EdgeTiming {
    double rise = 0;     // 20 to 80 %
    double middle = 0;   // 50 % crossing
};

EdgeTiming edge_timing(const std::vector<double>& time, const std::vector<double>& v, double from, double to,
                       int direction)
{
    double start = interpolate(time, v, from), end = interpolate(time, v, to);
    if ((end - start) * direction <= 0)
        throw std::runtime_error("step: the latch input does not move the right way");
    auto at = [&](double fraction) {
        double target = start + fraction * (end - start);
        std::vector<double> found = crossings(time, v, target, direction, from, to);
        if (found.empty())
            throw std::runtime_error("step: no crossing of the latch input");
        return found.front();
    };
    EdgeTiming timing;
    timing.rise = at(0.8) - at(0.2);
    timing.middle = at(0.5);
    return timing;
}

void require(bool ok, const std::string& what)
{
    if (!ok)
        throw std::runtime_error("fit outside its sanity bounds: " + what);
}

}

FitResult run_fit(const FitSetup& setup)
{
    FitResult result;
    LinkParams& p = result.params;
    p.corner = setup.corner;
    auto figure = [&](const std::string& name, double value) {
        result.figures.push_back({name, value});
        std::printf("%s = %.6g\n", name.c_str(), value);
        std::fflush(stdout);
    };

    // bias first: the clock decks start from it
    auto account = [&](const Run& run) {
        result.cpu_seconds.push_back({run.name, run.cpu});
        std::printf("cpu_%s_s = %.4g\n", run.name.c_str(), run.cpu);
        std::printf("wall_%s_s = %.4g\n", run.name.c_str(), run.wall);
        std::fflush(stdout);
    };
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
        if (!setup.reuse_clock)
            for (int deck = 0; deck < clock_decks; ++deck) {
                std::remove((setup.dir + "/" + clock_table(deck)).c_str());
                runs.push_back(deck_run(clock_name(deck),
                                        clock_deck(setup,
                                                   {{"iref", bias_rows[0][0]}, {"bias", bias_rows[0][1]},
                                                    {"xbias.pg", bias_rows[0][2]}, {"xbias.vb", bias_rows[0][3]}},
                                                   deck)));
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

    // small signal
    Table ac = read_table(setup.dir + "/front_ac.dat", {});
    Sweep wide = sweep(read_table(setup.dir + "/front_dc.dat", {}));
    Table fine_table = read_table(setup.dir + "/front_fine.dat", {"q1", "q3"});
    Sweep fine = sweep(fine_table);

    // The first stage that compresses by more than 10 % at the lane's 20 mV pad level limits.
    std::vector<SmallSignal> small;
    for (const auto& stage : fine.stages)
        small.push_back(small_signal(fine.pad, stage));
    int limiting = first_limiting_stage(wide.pad, wide.stages, small, 0.02, 0.9);
    require(limiting >= 1, "no stage after the input stage limits at 20 mV (stage " + std::to_string(limiting) + ")");
    const std::string split = limiting == 0 ? "pad" : stage_nodes[limiting - 1];
    figure("limiting_stage", limiting);

    // front section
    Response all = response(ac, "la", "pad");
    Response front = response(ac, split, "pad");
    Response output = response(ac, "la", split);
    auto from_100mhz = [](const Response& r) {
        Response trimmed;
        for (std::size_t i = 0; i < r.frequency.size(); ++i)
            if (r.frequency[i] >= 99e6) {
                trimmed.frequency.push_back(r.frequency[i]);
                trimmed.value.push_back(r.value[i]);
            }
        return trimmed;
    };
    all = from_100mhz(all);
    front = from_100mhz(front);
    output = from_100mhz(output);
    double chain_bandwidth = bandwidth(all);
    figure("chain_bandwidth_ghz", chain_bandwidth / 1e9);
    figure("chain_gain_db", 20 * std::log10(std::abs(all.value[0])));

    // fitted down to 10 dB below the low-frequency gain
    RationalFit front_fit = fit_lowest_order(front, 5, std::min(falls_to(front, 0.316), 60e9), 0.03);
    RationalFit output_fit = fit_lowest_order(output, 6, std::min(falls_to(output, 0.316), 60e9), 0.03);
    p.front_gain = front_fit.gain;
    p.front_poles = front_fit.poles;
    p.front_zeros = front_fit.zeros;
    figure("front_gain", p.front_gain);
    figure("front_fit_error", front_fit.error);
    figure("output_fit_error", output_fit.error);
    figure("front_poles", front_fit.poles.size());
    figure("output_poles", output_fit.poles.size());
    require(p.front_gain > 2 && p.front_gain < 1000, "front gain " + std::to_string(p.front_gain));
    require(front_fit.error < 0.1 && output_fit.error < 0.1, "pole fit error above 0.1");
    for (double f : front_fit.poles)
        require(f > 2e9 && f < 500e9, "front pole at " + std::to_string(f / 1e9) + " GHz");
    // The VT/R chain droops gently from about 0.5 GHz at slow (0.1 dB at 1 GHz, 0.6 dB at 3 GHz), which the
    // output fit meets with a pole near 1.4 GHz and a zero beside it, so output poles may lie down to 1 GHz.
    for (double f : output_fit.poles)
        require(f > 1e9 && f < 500e9, "output pole at " + std::to_string(f / 1e9) + " GHz");
    require(output_fit.zeros.size() < output_fit.poles.size(), "output section with as many zeros as poles");
    for (double f : front_fit.zeros)
        require(f > 0.2e9 && f < 500e9, "front zero at " + std::to_string(f / 1e9) + " GHz");
    for (double f : output_fit.zeros)
        require(f > 0.2e9 && f < 500e9, "output zero at " + std::to_string(f / 1e9) + " GHz");

    // differential input admittance at the bond pads, from the source current
    {
        Response admittance = response(ac, "src", "rx");
        std::size_t low = 0, at_5ghz = 0;
        for (std::size_t i = 0; i < admittance.frequency.size(); ++i) {
            if (std::fabs(std::log(admittance.frequency[i] / 100e6)) <
                std::fabs(std::log(admittance.frequency[low] / 100e6)))
                low = i;
            if (std::fabs(std::log(admittance.frequency[i] / 5e9)) <
                std::fabs(std::log(admittance.frequency[at_5ghz] / 5e9)))
                at_5ghz = i;
        }
        p.input_resistance = 1.0 / admittance.value[low].real();
        p.input_capacitance = admittance.value[at_5ghz].imag() / (2 * pi * admittance.frequency[at_5ghz]);
        require(p.input_resistance > 70 && p.input_resistance < 130, "input resistance");
        require(p.input_capacitance > 10e-15 && p.input_capacitance < 500e-15, "input capacitance");
        figure("input_resistance_ohm", p.input_resistance);
        figure("input_capacitance_ff", p.input_capacitance * 1e15);
    }

    // static limiter from the split node to the latch input, wide sweep with the fine one inside
    {
        const auto& split_wide = limiting == 0 ? wide.pad : wide.stages[limiting - 1];
        const auto& split_fine = limiting == 0 ? fine.pad : fine.stages[limiting - 1];
        // Far out the split node folds back as its own stage saturates, so the wide sweep is used only
        // as far as the split node keeps rising either side of the middle.
        std::vector<std::pair<double, double>> points;
        std::size_t middle = split_wide.size() / 2, first = middle, last = middle;
        while (first > 0 && split_wide[first - 1] < split_wide[first])
            --first;
        while (last + 1 < split_wide.size() && split_wide[last + 1] > split_wide[last])
            ++last;
        for (std::size_t i = first; i <= last; ++i)
            if (split_wide[i] < split_fine.front() || split_wide[i] > split_fine.back())
                points.push_back({split_wide[i], wide.stages.back()[i]});
        for (std::size_t i = 0; i < split_fine.size(); i += 5)
            points.push_back({split_fine[i], fine.stages.back()[i]});
        std::sort(points.begin(), points.end());
        for (const auto& [in, out] : points) {
            if (!p.limiter_in.empty() && in <= p.limiter_in.back() + 1e-9)
                continue;
            p.limiter_in.push_back(in);
            p.limiter_out.push_back(out);
        }
        double swing = 0.5 * (p.limiter_out.back() - p.limiter_out.front());
        // The output eases back a few mV under heavy overdrive, which the table keeps.
        for (std::size_t i = 1; i < p.limiter_out.size(); ++i)
            require(p.limiter_out[i] >= p.limiter_out[i - 1] - 0.03 * swing, "limiter falls as its input rises");
        figure("limiter_swing_mv", swing * 1e3);
        require(swing > 0.1 && swing < 1.0, "limiter swing " + std::to_string(swing));
        double small_signal = (fine.stages.back()[fine.pad.size() / 2 + 1] - fine.stages.back()[fine.pad.size() / 2 - 1]) /
                              (split_fine[fine.pad.size() / 2 + 1] - split_fine[fine.pad.size() / 2 - 1]);
        figure("limiter_gain", small_signal);

        // dc gain to the split node agrees with the small-signal fit
        double dc_gain = (split_fine.back() - split_fine.front()) / (fine.pad.back() - fine.pad.front());
        require(std::fabs(dc_gain / p.front_gain - 1) < 0.1,
                "dc gain " + std::to_string(dc_gain) + " against " + std::to_string(p.front_gain) + " at 100 MHz");
    }

    // latch offsets: the latch input where each tracking latch's output crosses zero
    {
        const auto& la = fine.stages.back();
        p.data_latch_offset = small_signal(la, fine_table.column("q1")).centre;
        p.edge_latch_offset = small_signal(la, fine_table.column("q3")).centre;
        figure("data_latch_offset_mv", p.data_latch_offset * 1e3);
        figure("edge_latch_offset_mv", p.edge_latch_offset * 1e3);
        require(std::fabs(p.data_latch_offset) < 0.02 && std::fabs(p.edge_latch_offset) < 0.02, "latch offset");
    }

    // output section and delay from the large-signal step
    {
        Table step = read_table(setup.dir + "/step.dat", {"pad", "la"});
        const auto& time = step.columns[0];
        require(time.back() > step_stop * 0.999, "step transient ended early");
        const double dt = 0.1e-12;
        std::vector<double> grid_time, pad_wave;
        for (double t = 0; t <= step_stop; t += dt) {
            grid_time.push_back(t);
            pad_wave.push_back(interpolate(time, step.column("pad"), t));
        }
        std::vector<double> front_wave = filter(pad_wave, dt, p.front_poles, p.front_zeros);
        for (double& v : front_wave)
            v = table_lookup(p.limiter_in, p.limiter_out, v * p.front_gain);

        const auto& measured = step.column("la");
        EdgeTiming rise = edge_timing(time, measured, step_rise - 50e-12, step_fall - 50e-12, +1);
        EdgeTiming fall = edge_timing(time, measured, step_fall - 50e-12, step_stop, -1);
        auto model_edges = [&](double scale, EdgeTiming& model_rise, EdgeTiming& model_fall) {
            std::vector<double> poles = output_fit.poles, zeros = output_fit.zeros;
            for (double& f : poles)
                f *= scale;
            for (double& f : zeros)
                f *= scale;
            std::vector<double> wave = filter(front_wave, dt, poles, zeros);
            model_rise = edge_timing(grid_time, wave, step_rise - 50e-12, step_fall - 50e-12, +1);
            model_fall = edge_timing(grid_time, wave, step_fall - 50e-12, step_stop, -1);
        };
        // scale the output poles until the modelled edge is as fast as the measured one
        double target = 0.5 * (rise.rise + fall.rise);
        double low = 0.2, high = 5.0;
        EdgeTiming model_rise, model_fall;
        model_edges(high, model_rise, model_fall);
        require(0.5 * (model_rise.rise + model_fall.rise) < target, "measured latch-input edge faster than any fit");
        model_edges(low, model_rise, model_fall);
        require(0.5 * (model_rise.rise + model_fall.rise) > target, "measured latch-input edge slower than any fit");
        for (int i = 0; i < 40; ++i) {
            double middle = std::sqrt(low * high);
            model_edges(middle, model_rise, model_fall);
            (0.5 * (model_rise.rise + model_fall.rise) > target ? low : high) = middle;
        }
        double scale = std::sqrt(low * high);
        model_edges(scale, model_rise, model_fall);
        p.output_poles = output_fit.poles;
        p.output_zeros = output_fit.zeros;
        for (double& f : p.output_poles)
            f *= scale;
        for (double& f : p.output_zeros)
            f *= scale;
        p.output_delay = 0.5 * ((rise.middle - model_rise.middle) + (fall.middle - model_fall.middle));
        {
            std::vector<double> poles = p.output_poles, zeros = p.output_zeros;
            std::vector<double> wave = filter(front_wave, dt, poles, zeros);
            double sum = 0;
            int count = 0;
            for (double t = step_rise - 100e-12; t < step_stop - p.output_delay; t += 1e-12, ++count) {
                double difference = interpolate(grid_time, wave, t) - interpolate(time, measured, t + p.output_delay);
                sum += difference * difference;
            }
            double error = std::sqrt(sum / count);
            figure("step_model_error_mv", error * 1e3);
            require(error < 0.1 * (p.limiter_out.back() - p.limiter_out.front()), "modelled step off by " +
                                                                                   std::to_string(error * 1e3) + " mV rms");
        }
        figure("output_pole_scale", scale);
        figure("latch_edge_ps", target * 1e12);
        figure("output_delay_ps", p.output_delay * 1e12);
        double pad_rise = step_rise, pad_fall = step_fall;
        figure("pad_to_latch_ps", 0.5 * (rise.middle - pad_rise + fall.middle - pad_fall) * 1e12);
        require(p.output_delay >= 0 && p.output_delay < 300e-12, "output delay");
        require(std::fabs(rise.middle - fall.middle + 1000e-12) < 10e-12, "rising and falling delays differ");
    }

    // noise
    {
        auto rows = read_tagged(setup.dir + "/fit_front.log", "fit_noise", 1);
        require(rows.size() == 1, "noise total printed " + std::to_string(rows.size()) + " times");
        p.input_noise_rms = rows[0][0] / std::abs(all.value[0]);
        figure("input_noise_uv", p.input_noise_rms * 1e6);
        require(p.input_noise_rms > 10e-6 && p.input_noise_rms < 2e-3, "input noise");
    }

    // offset DAC, input-referred through the input stage's dc gain in the fine sweep
    {
        DacSweep sweep = read_dac_sweep(setup.dir + "/front_dac.txt", dac_sweep_codes.size());
        figure("dac_codes_solved", static_cast<double>(sweep.codes.size()));
        double input_gain = (fine.stages[0].back() - fine.stages[0].front()) / (fine.pad.back() - fine.pad.front());
        for (double& v : sweep.volts)
            v /= input_gain;
        DacBits bits = fit_dac_bits(sweep);
        std::vector<int> codes(bits.transfer.size());
        std::iota(codes.begin(), codes.end(), 0);
        DacFit dac = fit_dac(codes, bits.transfer, p.dac_zero_code);
        figure("dac_bit_residual_codes", bits.worst_residual / std::fabs(dac.volts_per_code));
        require(bits.worst_residual < 0.25 * std::fabs(dac.volts_per_code), "DAC codes are not the sum of their bits");
        p.dac_volts_per_code = dac.volts_per_code;
        p.input_offset = dac.at_zero_code;
        figure("dac_mv_per_code", dac.volts_per_code * 1e3);
        figure("dac_worst_deviation_codes", dac.worst_deviation);
        figure("input_offset_mv", p.input_offset * 1e3);
        require(std::fabs(dac.volts_per_code) > 0.25e-3 && std::fabs(dac.volts_per_code) < 1.0e-3, "DAC step size");
        require(dac.worst_deviation < 1.0, "DAC more than a code off its line");
    }

    // self-heating is off in the fit as in the lane, so there is no thermal baseline shift
    p.baseline_shift = 0;

    // sampling instants
    {
        struct Sampler {
            std::string clock;
            int edge;
            std::string output;
            double decision = 0;
            std::vector<std::vector<double>> crossings;  // one list a deck
        };
        std::vector<Sampler> samplers = {
            {"ckd", +1, "d0", 0, {}}, {"ckd", -1, "d180", 0, {}}, {"cke", +1, "e90", 0, {}}, {"cke", -1, "e270", 0, {}}};
        std::vector<std::vector<DecisionSample>> samples(samplers.size());

        for (int deck = 0; deck < clock_decks; ++deck) {
            Table clock = read_table(setup.dir + "/" + clock_table(deck), {"ckd", "cke", "lat", "d0", "d180", "e90", "e270"});
            const auto& time = clock.columns[0];
            require(time.back() > clock_stop * 0.999, clock_table(deck) + ": transient ended early");
            const auto& lat = clock.column("lat");
            std::vector<std::pair<double, int>> data_edges;
            for (double t : crossings(time, lat, 0, +1, first_window, clock_stop))
                data_edges.push_back({t, +1});
            for (double t : crossings(time, lat, 0, -1, first_window, clock_stop))
                data_edges.push_back({t, -1});
            std::sort(data_edges.begin(), data_edges.end());

            for (std::size_t k = 0; k < samplers.size(); ++k) {
                Sampler& sampler = samplers[k];
                sampler.crossings.push_back(
                    crossings(time, clock.column(sampler.clock), 0, sampler.edge, first_window, clock_stop));
                const auto& output = clock.column(sampler.output);
                for (double t : sampler.crossings.back()) {
                    double in_window = std::fmod(t - first_window, code_window);
                    if (t < decision_start || in_window < decision_settle || t + sample_delay > clock_stop)
                        continue;
                    auto next = std::lower_bound(data_edges.begin(), data_edges.end(), std::make_pair(t, 0));
                    const std::pair<double, int>* nearest = nullptr;
                    if (next != data_edges.end())
                        nearest = &*next;
                    if (next != data_edges.begin() && (!nearest || t - (next - 1)->first < nearest->first - t))
                        nearest = &*(next - 1);
                    if (!nearest || std::fabs(nearest->first - t) > 45e-12)
                        continue;
                    double taken = interpolate(time, output, t + sample_delay);
                    samples[k].push_back({nearest->first - t, (taken > 0) == (nearest->second > 0)});
                }
            }
        }
        for (std::size_t k = 0; k < samplers.size(); ++k) {
            Decision decision = decision_instant(samples[k], 3e-12);
            samplers[k].decision = decision.instant;
            figure(samplers[k].output + "_decision_ps", decision.instant * 1e12);
            figure(samplers[k].output + "_decision_spread_ps", decision.spread * 1e12);
            require(std::fabs(decision.instant) < 40e-12, samplers[k].output + " decision instant");
        }

        // Each code is taken from the deck that steps to it, so every window is a whole window after its
        // deck's start. A deck's first window repeats the last code of the deck before and must agree with it.
        std::vector<std::vector<double>> tables;
        for (const Sampler& sampler : samplers) {
            double creep = 0, seam = 0;
            std::vector<std::vector<double>> instants;
            // Instants stay on the sources' own time axis, as the model's data does. Taken from the clock's
            // first crossing instead, they put every sampling instant 18.75 ps early in the model.
            for (int deck = 0; deck < clock_decks; ++deck) {
                double deck_creep = 0;
                instants.push_back(window_instants(sampler.crossings[deck], first_window, code_window, windows,
                                                   window_settle, 0.0, clock_period, &deck_creep));
                creep = std::max(creep, deck_creep);
            }
            for (int deck = 0; deck < clock_decks; ++deck) {
                double apart = wrap_centred(instants[deck][0] - instants[(deck + clock_decks - 1) % clock_decks][windows - 1],
                                            clock_period);
                if (std::fabs(apart) > std::fabs(seam))
                    seam = apart;
            }
            figure(sampler.output + "_code_creep_ps", creep * 1e12);
            require(creep < 2e-12, sampler.output + ": a code still moves its clock by 2 ps at the end of its window");
            figure(sampler.output + "_deck_seam_ps", seam * 1e12);
            require(std::fabs(seam) < 1e-12, sampler.output + ": a deck's first code moved against the deck before");
            std::vector<double> by_code(interpolator_codes);
            int offset = sampler.clock == "cke" ? 16 : 0;
            for (int deck = 0; deck < clock_decks; ++deck)
                for (int w = 1; w < windows; ++w)
                    by_code[(data_code(deck, w) + offset) % interpolator_codes] =
                        wrap(instants[deck][w] + sampler.decision, clock_period);
            check_code_instants(by_code, clock_period, sampler.output + " instants");
            tables.push_back(by_code);
        }
        std::copy(tables[0].begin(), tables[0].end(), p.data_instant.begin());
        std::copy(tables[1].begin(), tables[1].end(), p.data_falling_instant.begin());
        std::copy(tables[2].begin(), tables[2].end(), p.edge_instant.begin());
        std::copy(tables[3].begin(), tables[3].end(), p.edge_falling_instant.begin());

        double spacing = 0, half_period = 0;
        for (int c = 0; c < interpolator_codes; ++c) {
            double apart = wrap(p.edge_instant[(c + 16) % interpolator_codes] - p.data_instant[c], clock_period);
            spacing = std::max(spacing, std::fabs(std::min(apart, clock_period - apart) - 50e-12));
            double half = wrap(p.data_falling_instant[c] - p.data_instant[c], clock_period);
            half_period = std::max(half_period, std::fabs(half - 100e-12));
        }
        figure("data_code0_instant_ps", p.data_instant[0] * 1e12);
        figure("edge_code16_instant_ps", p.edge_instant[16] * 1e12);
        figure("spacing_ui", spacing / unit_interval);
        figure("data_duty_error_ps", half_period * 1e12);
    }

    double total = 0;
    for (const auto& [name, seconds] : result.cpu_seconds)
        total += seconds;
    figure("fit_cpu_s", total);
    return result;
}

}
