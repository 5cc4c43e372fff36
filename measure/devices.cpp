#include "devices.hpp"

#include <cctype>
#include <fstream>
#include <stdexcept>

namespace snelim {

// The kit's own instance switch turns self-heating off. With it on, whole-lane and fit runs stop with
// a NaN in a Newton iteration, which ngspice first catches at a VBIC thermal node although no device
// has warmed by more than 4 K. The fit must see the same devices as the lane, so both take this copy.
std::string without_self_heating(const std::string& cells, const std::string& copy)
{
    std::ifstream in(cells);
    if (!in)
        throw std::runtime_error("cannot read the cell netlist " + cells);
    std::ofstream out(copy);
    std::string line;
    int changed = 0;
    while (std::getline(in, line)) {
        std::string lower = line;
        for (char& c : lower)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (!lower.empty() && lower[0] == 'x' && lower.find("npn13g2") != std::string::npos &&
            lower.find("selft") == std::string::npos) {
            std::size_t comment = line.find_first_of(";$");
            std::string device = comment == std::string::npos ? line : line.substr(0, comment);
            std::string rest = comment == std::string::npos ? "" : " " + line.substr(comment);
            line = device + " selft=0" + rest;
            ++changed;
        }
        out << line << '\n';
    }
    if (!out)
        throw std::runtime_error("cannot write " + copy);
    if (changed == 0)
        throw std::runtime_error("no npn13G2 instance found in " + cells);
    return copy;
}

}
