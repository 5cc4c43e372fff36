#pragma once

#include <map>
#include <string>
#include <vector>

namespace snelim {

// A kit device met while flattening the netlist, with its nodes as ngspice names them.
struct Device {
    std::string path;
    std::string model;
    std::vector<std::string> nodes;
    // instance parameters as written, names in lower case
    std::map<std::string, std::string> parameters{};
};

// Kit npn13G2 and sg13_lv devices of a deck, found by expanding its subcircuits.
// Includes are searched from the working folder first and then from the including
// file's folder, as ngspice does. .lib sections are the kit's and are not read, so an
// instance of any other unread subcircuit than a kit passive throws.
std::vector<Device> kit_devices(const std::string& deck_path);

// Node voltages from an ascii ngspice rawfile: the operating point, or the last point of a transient.
std::map<std::string, double> read_operating_point(const std::string& raw_path);

struct Stress {
    double worst_vce = 0;
    std::string vce_device;
    double worst_vds = 0;
    std::string vds_device;
    double worst_vgd = 0;
    std::string vgd_device;
    int bipolar_count = 0;
    int mos_count = 0;
};

// Largest npn collector-emitter, and sg13_lv drain-source and gate-drain voltage. Throws when a
// device node has no voltage or when either kind of device is missing.
Stress device_stress(const std::vector<Device>& devices, const std::map<std::string, double>& voltages);

}
