#include "window.hpp"

#include <cmath>
#include <cstddef>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace snelim {

NodeWindow read_node_window(const std::string& raw_path, const std::vector<std::string>& nodes)
{
    std::ifstream file(raw_path);
    if (!file)
        throw std::runtime_error("cannot open node window " + raw_path);

    // header
    std::size_t count = 0;
    long points = -1;
    std::vector<int> column_node;
    std::string line;
    bool values_follow = false;
    while (std::getline(file, line)) {
        if (line.rfind("No. Variables:", 0) == 0) {
            count = static_cast<std::size_t>(std::strtoul(line.c_str() + 14, nullptr, 10));
        } else if (line.rfind("No. Points:", 0) == 0) {
            points = std::strtol(line.c_str() + 11, nullptr, 10);
        } else if (line.rfind("Variables:", 0) == 0) {
            for (std::size_t v = 0; v < count && std::getline(file, line); ++v) {
                std::istringstream fields(line);
                std::string index, name;
                fields >> index >> name;
                if (name.rfind("v(", 0) == 0 && name.back() == ')')
                    name = name.substr(2, name.size() - 3);
                int node = -1;
                if (v > 0) {
                    char* end = nullptr;
                    long k = name.size() > 1 && name[0] == 'n' ? std::strtol(name.c_str() + 1, &end, 10) : -1;
                    if (k < 0 || *end != '\0' || k >= static_cast<long>(nodes.size()))
                        throw std::runtime_error(raw_path + ": unexpected vector " + name);
                    node = static_cast<int>(k);
                }
                column_node.push_back(node);
            }
        } else if (line.rfind("Values:", 0) == 0) {
            values_follow = true;
            break;
        }
    }
    if (!values_follow || count < 2 || column_node.size() != count)
        throw std::runtime_error("node window " + raw_path + " is not an ascii rawfile");
    if (count - 1 != nodes.size())
        throw std::runtime_error(raw_path + ": " + std::to_string(count - 1) + " nodes, expected " +
                                 std::to_string(nodes.size()));
    if (points < 2)
        throw std::runtime_error(raw_path + ": header gives " + std::to_string(points) + " points");

    // values
    NodeWindow window;
    std::string index;
    while (file >> index) {
        std::vector<double> voltages(nodes.size());
        for (std::size_t v = 0; v < count; ++v) {
            std::string field;
            if (!(file >> field))
                throw std::runtime_error("node window " + raw_path + " is truncated");
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (*end != '\0' || !std::isfinite(value))
                throw std::runtime_error("node window " + raw_path + ": bad value '" + field + "'");
            if (v == 0)
                window.time.push_back(value);
            else
                voltages[column_node[v]] = value;
        }
        window.voltage.push_back(std::move(voltages));
    }
    if (static_cast<long>(window.time.size()) != points)
        throw std::runtime_error(raw_path + ": " + std::to_string(window.time.size()) + " points read, header gives " +
                                 std::to_string(points));
    return window;
}

}
