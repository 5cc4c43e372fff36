#include "stress.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>

namespace snelim {

namespace {

struct Instance {
    std::string name;
    std::vector<std::string> nodes;
    std::string subckt;
    std::map<std::string, std::string> parameters;
};

struct Subckt {
    std::vector<std::string> ports;
    std::vector<Instance> instances;
};

struct Parsed {
    std::map<std::string, Subckt> subckts;
    std::vector<Instance> top;
    std::set<std::string> globals{"0"};
};

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool file_exists(const std::string& path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

std::string folder_of(const std::string& path)
{
    std::size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

std::string strip_comment(const std::string& line)
{
    std::size_t cut = line.size();
    for (const char* marker : {";", " $", "\t$", "//"})
        cut = std::min(cut, line.find(marker));
    return line.substr(0, cut);
}

std::vector<std::string> tokens_of(std::string line)
{
    // join "a = b" into "a=b" so that parameters stay one token
    std::string joined;
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '=') {
            while (!joined.empty() && std::isspace(static_cast<unsigned char>(joined.back())))
                joined.pop_back();
            joined += '=';
            while (i + 1 < line.size() && std::isspace(static_cast<unsigned char>(line[i + 1])))
                ++i;
        } else {
            joined += line[i];
        }
    }
    std::istringstream stream(joined);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::vector<std::string> logical_lines(const std::string& path, bool is_deck)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open netlist " + path);
    std::vector<std::string> lines;
    std::string line;
    // a deck's first line is its title even when it starts with '*'
    if (is_deck)
        std::getline(file, line);
    while (std::getline(file, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = strip_comment(line.substr(first));
        if (line.empty())
            continue;
        if (line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

std::string unquote(std::string text)
{
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\''))
        text = text.substr(1, text.size() - 2);
    return text;
}

std::string resolve_include(const std::string& name, const std::string& including)
{
    if (!name.empty() && name[0] == '/')
        return name;
    if (file_exists(name))
        return name;
    return folder_of(including) + "/" + name;
}

void parse_file(const std::string& path, Parsed& parsed, bool is_deck)
{
    std::vector<std::string> lines = logical_lines(path, is_deck);
    Subckt* current = nullptr;
    std::string current_name;
    bool in_control = false;

    for (std::size_t i = 0; i < lines.size(); ++i) {
        // file names keep their case, everything else is case-blind
        std::vector<std::string> tokens = tokens_of(lowercase(lines[i]));
        const std::string& head = tokens[0];

        if (in_control) {
            in_control = head != ".endc";
            continue;
        }
        if (head == ".control") {
            in_control = true;
        } else if (head == ".end") {
            break;
        } else if ((head == ".include" || head == ".inc") && tokens.size() > 1) {
            std::vector<std::string> raw = tokens_of(lines[i]);
            parse_file(resolve_include(unquote(raw[1]), path), parsed, false);
        } else if (head == ".global") {
            parsed.globals.insert(tokens.begin() + 1, tokens.end());
        } else if (head == ".subckt" && tokens.size() > 1) {
            current_name = tokens[1];
            current = &parsed.subckts[current_name];
            *current = Subckt();
            for (std::size_t t = 2; t < tokens.size(); ++t) {
                if (tokens[t].find('=') != std::string::npos || tokens[t] == "params:")
                    break;
                current->ports.push_back(tokens[t]);
            }
        } else if (head == ".ends") {
            current = nullptr;
        } else if (head[0] == 'x') {
            Instance instance;
            instance.name = head;
            std::size_t end = 1;
            while (end < tokens.size() && tokens[end].find('=') == std::string::npos && tokens[end] != "params:")
                ++end;
            if (end < 3)
                throw std::runtime_error(path + ": instance " + head + " has no subcircuit");
            instance.subckt = tokens[end - 1];
            instance.nodes.assign(tokens.begin() + 1, tokens.begin() + static_cast<long>(end) - 1);
            for (std::size_t t = end; t < tokens.size(); ++t) {
                std::size_t equals = tokens[t].find('=');
                if (equals != std::string::npos)
                    instance.parameters[tokens[t].substr(0, equals)] = tokens[t].substr(equals + 1);
            }
            (current ? current->instances : parsed.top).push_back(instance);
        }
    }
}

bool is_bipolar(const std::string& model)
{
    return model.rfind("npn13g2", 0) == 0;
}

bool is_low_voltage_mos(const std::string& model)
{
    return model == "sg13_lv_nmos" || model == "sg13_lv_pmos";
}

// Kit resistors, capacitors and ESD diodes come from its .lib sections and have no
// VCE or VDS figure, so they are the only subcircuits that may stay unread.
bool is_kit_passive(const std::string& model)
{
    static const std::set<std::string> passives = {
        "rppd", "rsil", "rhigh", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic",
        "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv",
    };
    return passives.count(model) > 0;
}

void expand(const Parsed& parsed, const Instance& instance, const std::string& prefix,
            const std::vector<std::string>& actual, std::vector<Device>& devices, int depth)
{
    if (depth > 64)
        throw std::runtime_error("netlist: subcircuits nest too deep at " + prefix + instance.name);
    std::string path = prefix + instance.name;

    if (is_bipolar(instance.subckt) || is_low_voltage_mos(instance.subckt)) {
        devices.push_back({path, instance.subckt, actual, instance.parameters});
        return;
    }
    auto found = parsed.subckts.find(instance.subckt);
    if (found == parsed.subckts.end()) {
        if (is_kit_passive(instance.subckt))
            return;
        throw std::runtime_error("netlist: " + path + " uses subcircuit " + instance.subckt +
                                 ", which is neither read nor a kit passive");
    }
    const Subckt& definition = found->second;
    if (definition.ports.size() != actual.size())
        throw std::runtime_error("netlist: " + path + " connects " + std::to_string(actual.size()) + " nodes to " +
                                 instance.subckt + " with " + std::to_string(definition.ports.size()) + " ports");

    std::map<std::string, std::string> port_map;
    for (std::size_t p = 0; p < actual.size(); ++p)
        port_map[definition.ports[p]] = actual[p];

    for (const Instance& inner : definition.instances) {
        std::vector<std::string> nodes;
        for (const std::string& node : inner.nodes) {
            auto port = port_map.find(node);
            if (port != port_map.end())
                nodes.push_back(port->second);
            else if (parsed.globals.count(node))
                nodes.push_back(node);
            else
                nodes.push_back(path + "." + node);
        }
        expand(parsed, inner, path + ".", nodes, devices, depth + 1);
    }
}

}

std::vector<Device> kit_devices(const std::string& deck_path)
{
    Parsed parsed;
    parse_file(deck_path, parsed, true);
    std::vector<Device> devices;
    for (const Instance& instance : parsed.top)
        expand(parsed, instance, "", instance.nodes, devices, 0);
    return devices;
}

std::map<std::string, double> read_operating_point(const std::string& raw_path)
{
    std::ifstream file(raw_path);
    if (!file)
        throw std::runtime_error("cannot open operating point " + raw_path);

    std::vector<std::string> names;
    std::size_t count = 0;
    std::string line;
    bool values_follow = false;
    while (std::getline(file, line)) {
        if (line.rfind("No. Variables:", 0) == 0) {
            count = static_cast<std::size_t>(std::strtoul(line.c_str() + 14, nullptr, 10));
        } else if (line.rfind("Variables:", 0) == 0) {
            for (std::size_t v = 0; v < count && std::getline(file, line); ++v) {
                std::istringstream fields(line);
                std::string index, name;
                fields >> index >> name;
                names.push_back(lowercase(name));
            }
        } else if (line.rfind("Values:", 0) == 0) {
            values_follow = true;
            break;
        }
    }
    if (!values_follow || count == 0 || names.size() != count)
        throw std::runtime_error("operating point " + raw_path + " is not an ascii rawfile");

    // A transient raw file holds several points; the last one is the settled state.
    std::map<std::string, double> voltages;
    std::string index;
    int points = 0;
    while (file >> index) {
        for (std::size_t v = 0; v < count; ++v) {
            std::string field;
            if (!(file >> field))
                throw std::runtime_error("operating point " + raw_path + " is truncated");
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (*end != '\0' || !std::isfinite(value))
                throw std::runtime_error("operating point " + raw_path + ": bad value '" + field + "'");
            std::string name = names[v];
            if (name.rfind("v(", 0) == 0 && name.back() == ')')
                name = name.substr(2, name.size() - 3);
            voltages[name] = value;
        }
        ++points;
    }
    if (points == 0)
        throw std::runtime_error("operating point " + raw_path + " holds no values");
    return voltages;
}

Stress device_stress(const std::vector<Device>& devices, const std::map<std::string, double>& voltages)
{
    auto voltage = [&](const std::string& node, const Device& device) {
        if (node == "0")
            return 0.0;
        auto found = voltages.find(node);
        if (found == voltages.end())
            throw std::runtime_error("no operating point for node " + node + " of " + device.path);
        return found->second;
    };

    Stress stress;
    stress.worst_vce = -std::numeric_limits<double>::infinity();
    stress.worst_vds = -std::numeric_limits<double>::infinity();
    stress.worst_vgd = -std::numeric_limits<double>::infinity();
    for (const Device& device : devices) {
        if (device.nodes.size() < 4)
            throw std::runtime_error("device " + device.path + " has fewer than four nodes");
        double first = voltage(device.nodes[0], device);
        double third = voltage(device.nodes[2], device);
        if (is_bipolar(device.model)) {
            ++stress.bipolar_count;
            if (first - third > stress.worst_vce) {
                stress.worst_vce = first - third;
                stress.vce_device = device.path;
            }
        } else if (is_low_voltage_mos(device.model)) {
            ++stress.mos_count;
            if (std::fabs(first - third) > stress.worst_vds) {
                stress.worst_vds = std::fabs(first - third);
                stress.vds_device = device.path;
            }
            double gate = voltage(device.nodes[1], device);
            if (std::fabs(gate - first) > stress.worst_vgd) {
                stress.worst_vgd = std::fabs(gate - first);
                stress.vgd_device = device.path;
            }
        }
    }
    if (stress.bipolar_count == 0 || stress.mos_count == 0)
        throw std::runtime_error("stress: the netlist holds no npn13G2 or no sg13_lv device");
    return stress;
}

}
