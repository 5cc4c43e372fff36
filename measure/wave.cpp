#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace snelim {

namespace {

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}

Wave Wave::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open waveform table " + path);

    Wave wave;
    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error("empty waveform table " + path);
    std::istringstream header(line);
    std::string name;
    while (header >> name)
        wave.names_.push_back(lowercase(name));
    if (wave.names_.size() < 2 || wave.names_.front() != "time")
        throw std::runtime_error("waveform table " + path + " has no 'time' header");
    wave.columns_.resize(wave.names_.size() - 1);

    std::size_t row = 1;
    while (std::getline(file, line)) {
        ++row;

        // A table still being written, or cut, ends inside a field that reads as a number.
        if (file.eof() && !line.empty())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": last line has no newline");

        std::istringstream fields(line);
        std::vector<double> values;
        std::string field;
        while (fields >> field) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (errno != 0 || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + " row " + std::to_string(row) + ": bad number '" + field + "'");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != wave.names_.size())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": " + std::to_string(values.size()) +
                                     " fields, expected " + std::to_string(wave.names_.size()));
        if (!wave.time_.empty() && values[0] < wave.time_.back())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": time runs backwards");
        wave.time_.push_back(values[0]);
        for (std::size_t c = 1; c < values.size(); ++c)
            wave.columns_[c - 1].push_back(values[c]);
    }
    if (wave.time_.size() < 2)
        throw std::runtime_error("waveform table " + path + " holds fewer than two rows");
    return wave;
}

bool Wave::has(const std::string& name) const
{
    std::string key = lowercase(name);
    return std::find(names_.begin() + 1, names_.end(), key) != names_.end();
}

const std::vector<double>& Wave::column(const std::string& name) const
{
    std::string key = lowercase(name);
    auto found = std::find(names_.begin() + 1, names_.end(), key);
    if (found == names_.end())
        throw std::runtime_error("waveform table has no column " + name);
    return columns_[static_cast<std::size_t>(found - names_.begin() - 1)];
}

std::vector<double> Wave::difference(const std::string& plus, const std::string& minus) const
{
    const std::vector<double>& a = column(plus);
    const std::vector<double>& b = column(minus);
    std::vector<double> result(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        result[i] = a[i] - b[i];
    return result;
}

double Wave::at(const std::vector<double>& values, double t) const
{
    return interpolate(time_, values, t);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t)
{
    if (time.empty() || values.size() != time.size())
        throw std::invalid_argument("interpolate: mismatched waveform");
    if (t <= time.front())
        return values.front();
    if (t >= time.back())
        return values.back();
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double span = time[i] - time[i - 1];
    if (span <= 0)
        return values[i];
    double fraction = (t - time[i - 1]) / span;
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double level, int direction, double from, double to)
{
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from || time[i - 1] > to)
            continue;
        double a = values[i - 1] - level;
        double b = values[i] - level;
        bool rising = a < 0 && b >= 0;
        bool falling = a > 0 && b <= 0;
        if ((direction > 0 && !rising) || (direction < 0 && !falling))
            continue;
        double t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
        if (t >= from && t <= to)
            result.push_back(t);
    }
    return result;
}

}
