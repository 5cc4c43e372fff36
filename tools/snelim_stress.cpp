// Worst junction and oxide voltages of a deck's operating point
#include "stress.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

int main(int argc, char** argv)
{
    const char* folder = std::getenv("SIGNOFF_DIR");
    const bool listing = argc == 4 && std::string(argv[3]) == "--list";
    if ((argc != 3 && !listing) || folder == nullptr) {
        std::fprintf(stderr, "usage: SIGNOFF_DIR=RUN snelim_stress DECK RAW [--list] (both in RUN)\n");
        return 2;
    }
    try {
        const std::string dir = folder;
        auto devices = snelim::kit_devices(dir + "/" + argv[1]);
        auto voltages = snelim::read_operating_point(dir + "/" + argv[2]);
        snelim::Stress stress = snelim::device_stress(devices, voltages);

        // every device on its own, to find the cells behind the worst figures
        if (listing) {
            auto level = [&](const std::string& node) { return node == "0" ? 0.0 : voltages.at(node); };
            for (const snelim::Device& device : devices)
                std::printf("%s %s first-third %.4f second-first %.4f\n", device.path.c_str(), device.model.c_str(),
                            level(device.nodes[0]) - level(device.nodes[2]),
                            level(device.nodes[1]) - level(device.nodes[0]));
        }

        std::printf("worst_vds_v = %.5g\n", stress.worst_vds);
        std::printf("worst_vgd_v = %.5g\n", stress.worst_vgd);
        std::printf("worst_vce_v = %.5g\n", stress.worst_vce);
        std::printf("highest VDS in %s, VGD in %s, VCE in %s, of %d npn and %d MOS devices\n",
                    stress.vds_device.c_str(), stress.vgd_device.c_str(), stress.vce_device.c_str(),
                    stress.bipolar_count, stress.mos_count);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "snelim_stress: %s\n", error.what());
        return 1;
    }
    return 0;
}
