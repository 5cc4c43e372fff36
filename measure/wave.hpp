#pragma once

#include <string>
#include <vector>

namespace snelim {

// Table from ngspice wrdata with wr_singlescale and wr_vecnames set.
class Wave {
public:
    static Wave read(const std::string& path);

    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    std::vector<double> difference(const std::string& plus, const std::string& minus) const;

    double start() const { return time_.front(); }
    double stop() const { return time_.back(); }
    double at(const std::vector<double>& values, double t) const;

private:
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;
};

// Linearly interpolated level crossings in [from, to], direction +1 rising, -1 falling.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double level, int direction, double from, double to);

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double t);

}
