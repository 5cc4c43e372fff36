#include "fit_parts.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>

namespace snelim {

using namespace fit_parts;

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

namespace fit_parts {

// Offset DAC, input-referred through the input stage's dc gain in the fine sweep
void fit_offset_dac(const FitSetup& setup, FitResult& result)
{
    LinkParams& p = result.params;
    auto figure = [&](const std::string& name, double value) { record(result, name, value); };
    Table fine = read_table(setup.dir + "/front_fine.dat", {"pad", "in"});
    const auto& pad = fine.column("pad");
    const auto& input = fine.column("in");

    DacSweep sweep = read_dac_sweep(setup.dir + "/front_dac.txt", dac_sweep_codes.size());
    figure("dac_codes_solved", static_cast<double>(sweep.codes.size()));
    double input_gain = (input.back() - input.front()) / (pad.back() - pad.front());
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

}

}
