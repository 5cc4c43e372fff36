#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace snelim {

namespace {

using Fields = std::map<std::string, std::vector<std::string>>;

std::string join(const std::vector<double>& values)
{
    std::ostringstream text;
    text.precision(9);
    for (std::size_t i = 0; i < values.size(); ++i)
        text << (i ? " " : "") << values[i];
    return text.str();
}

template <std::size_t N>
std::vector<double> as_vector(const std::array<double, N>& values)
{
    return std::vector<double>(values.begin(), values.end());
}

double number(const std::string& key, const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error("parameter " + key + ": not a finite number: " + text);
    return value;
}

const std::vector<std::string>& field(const Fields& fields, const std::string& key)
{
    auto found = fields.find(key);
    if (found == fields.end())
        throw std::runtime_error("parameter " + key + " is missing");
    return found->second;
}

double scalar(const Fields& fields, const std::string& key)
{
    const auto& words = field(fields, key);
    if (words.size() != 1)
        throw std::runtime_error("parameter " + key + " needs exactly one value");
    return number(key, words[0]);
}

std::vector<double> list(const Fields& fields, const std::string& key, bool may_be_empty)
{
    std::vector<double> values;
    for (const auto& word : field(fields, key))
        values.push_back(number(key, word));
    if (values.empty() && !may_be_empty)
        throw std::runtime_error("parameter " + key + " has no value");
    return values;
}

template <std::size_t N>
std::array<double, N> table(const Fields& fields, const std::string& key)
{
    std::vector<double> values = list(fields, key, false);
    if (values.size() != N)
        throw std::runtime_error("parameter " + key + " needs " + std::to_string(N) + " values, has " +
                                 std::to_string(values.size()));
    std::array<double, N> result{};
    std::copy(values.begin(), values.end(), result.begin());
    return result;
}

}

void write_params(const LinkParams& p, const std::string& path, const std::string& written_by)
{
    std::ofstream out(path);
    out.precision(9);
    out << "# Link model parameters, corner " << p.corner << "\n# written by " << written_by << "\n";
    out << "corner = " << p.corner << '\n';
    out << "input_resistance = " << p.input_resistance << '\n';
    out << "input_capacitance = " << p.input_capacitance << '\n';
    out << "front_gain = " << p.front_gain << '\n';
    out << "front_poles = " << join(p.front_poles) << '\n';
    out << "front_zeros = " << join(p.front_zeros) << '\n';
    out << "limiter_in = " << join(p.limiter_in) << '\n';
    out << "limiter_out = " << join(p.limiter_out) << '\n';
    out << "output_poles = " << join(p.output_poles) << '\n';
    out << "output_zeros = " << join(p.output_zeros) << '\n';
    out << "output_delay = " << p.output_delay << '\n';
    out << "data_latch_offset = " << p.data_latch_offset << '\n';
    out << "edge_latch_offset = " << p.edge_latch_offset << '\n';
    out << "data_instant = " << join(as_vector(p.data_instant)) << '\n';
    out << "edge_instant = " << join(as_vector(p.edge_instant)) << '\n';
    out << "data_falling_instant = " << join(as_vector(p.data_falling_instant)) << '\n';
    out << "edge_falling_instant = " << join(as_vector(p.edge_falling_instant)) << '\n';
    out << "dac_volts_per_code = " << p.dac_volts_per_code << '\n';
    out << "dac_zero_code = " << p.dac_zero_code << '\n';
    out << "input_offset = " << p.input_offset << '\n';
    out << "input_noise_rms = " << p.input_noise_rms << '\n';
    out << "baseline_shift = " << p.baseline_shift << '\n';
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

LinkParams read_params(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open parameter file " + path);
    Fields fields;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        line = line.substr(0, line.find('#'));
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": no '=' in '" + line + "'");
        std::istringstream key_text(line.substr(0, equals)), value_text(line.substr(equals + 1));
        std::string key, word;
        key_text >> key;
        std::vector<std::string> words;
        while (value_text >> word)
            words.push_back(word);
        if (key.empty() || !fields.emplace(key, words).second)
            throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": empty or repeated key");
    }

    LinkParams p;
    const auto& corner = field(fields, "corner");
    if (corner.size() != 1)
        throw std::runtime_error("parameter corner needs exactly one value");
    p.corner = corner[0];
    p.input_resistance = scalar(fields, "input_resistance");
    p.input_capacitance = scalar(fields, "input_capacitance");
    p.front_gain = scalar(fields, "front_gain");
    p.front_poles = list(fields, "front_poles", false);
    p.front_zeros = list(fields, "front_zeros", true);
    p.limiter_in = list(fields, "limiter_in", false);
    p.limiter_out = list(fields, "limiter_out", false);
    p.output_poles = list(fields, "output_poles", true);
    p.output_zeros = list(fields, "output_zeros", true);
    p.output_delay = scalar(fields, "output_delay");
    p.data_latch_offset = scalar(fields, "data_latch_offset");
    p.edge_latch_offset = scalar(fields, "edge_latch_offset");
    p.data_instant = table<interpolator_codes>(fields, "data_instant");
    p.edge_instant = table<interpolator_codes>(fields, "edge_instant");
    p.data_falling_instant = table<interpolator_codes>(fields, "data_falling_instant");
    p.edge_falling_instant = table<interpolator_codes>(fields, "edge_falling_instant");
    p.dac_volts_per_code = scalar(fields, "dac_volts_per_code");
    p.dac_zero_code = static_cast<int>(scalar(fields, "dac_zero_code"));
    p.input_offset = scalar(fields, "input_offset");
    p.input_noise_rms = scalar(fields, "input_noise_rms");
    p.baseline_shift = scalar(fields, "baseline_shift");

    if (p.limiter_in.size() != p.limiter_out.size() || p.limiter_in.size() < 3)
        throw std::runtime_error("limiter table needs at least three matching points");
    for (std::size_t i = 1; i < p.limiter_in.size(); ++i)
        if (p.limiter_in[i] <= p.limiter_in[i - 1])
            throw std::runtime_error("limiter input points must rise");
    if (fields.size() != 22)
        throw std::runtime_error(path + ": unknown key among " + std::to_string(fields.size()) + " keys");
    return p;
}

}
