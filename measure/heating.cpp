#include "heating.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace snelim {

double ThermalResistance::at(double emitters) const
{
    if (!(emitters > 0))
        throw std::invalid_argument("thermal resistance: Nx must be positive");
    return scale * std::pow(4.0 / emitters, exponent);
}

ThermalResistance kit_thermal_resistance(const std::string& model_library)
{
    std::ifstream file(model_library);
    if (!file)
        throw std::runtime_error("cannot open the kit's HBT models " + model_library);

    // rth = '1*selft*3.26E+03*(4/Nx)**0.9' inside .subckt npn13G2, with selft taken as 1
    const std::regex subckt_start(R"(^\.subckt\s+npn13G2\s)", std::regex::icase);
    const std::regex rth_line(
        R"(^\+\s*rth\s*=\s*'([0-9.eE+-]+)\s*\*\s*selft\s*\*\s*([0-9.eE+-]+)\s*\*\s*\(4/Nx\)\s*\*\*\s*([0-9.eE+-]+)')",
        std::regex::icase);
    bool inside = false;
    std::string line;
    while (std::getline(file, line)) {
        if (std::regex_search(line, subckt_start))
            inside = true;
        else if (inside && line.rfind(".ends", 0) == 0)
            break;
        std::smatch match;
        if (inside && std::regex_search(line, match, rth_line)) {
            ThermalResistance thermal;
            thermal.scale = std::stod(match[1]) * std::stod(match[2]);
            thermal.exponent = std::stod(match[3]);
            return thermal;
        }
    }
    throw std::runtime_error("no rth line of the form a*selft*b*(4/Nx)**c in npn13G2 of " + model_library);
}

Heating hottest_emitter(const std::vector<Device>& devices, const std::map<std::string, double>& watts,
                        const ThermalResistance& thermal)
{
    Heating hottest;
    int counted = 0;
    for (const Device& device : devices) {
        if (device.model != "npn13g2")
            continue;
        auto found = watts.find(device.path);
        if (found == watts.end() || !std::isfinite(found->second))
            throw std::runtime_error("no dissipation for " + device.path);
        auto nx = device.parameters.find("nx");
        const std::string emitters_text = nx == device.parameters.end() ? "1" : nx->second;
        char* end = nullptr;
        const double emitters = std::strtod(emitters_text.c_str(), &end);
        if (*end != '\0' || !(emitters >= 1))
            throw std::runtime_error(device.path + ": Nx=" + emitters_text + " is not a plain emitter count");

        const double per_emitter = found->second / emitters;
        if (counted++ == 0 || per_emitter > hottest.watts_per_emitter) {
            hottest.device = device.path;
            hottest.emitters = emitters;
            hottest.watts = found->second;
            hottest.watts_per_emitter = per_emitter;
            hottest.warm_up = found->second * thermal.at(emitters);
        }
    }
    if (counted == 0)
        throw std::runtime_error("no npn13G2 in the device list");
    return hottest;
}

std::map<std::string, double> read_dissipation(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("no device dissipation in " + path);
    std::map<std::string, double> watts;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string device, value;
        if (!(fields >> device >> value))
            throw std::runtime_error("unreadable line in " + path + ": " + line);
        char* end = nullptr;
        const double power = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(power))
            throw std::runtime_error("unreadable dissipation in " + path + ": " + line);
        watts[device] = power;
    }
    if (watts.empty())
        throw std::runtime_error("no device dissipation in " + path);
    return watts;
}

}
