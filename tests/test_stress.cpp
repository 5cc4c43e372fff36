// Netlist expansion and device stress on a small hand-made deck.
#include "check.hpp"
#include "stress.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

bool near(double value, double target)
{
    return std::fabs(value - target) < 1e-9;
}

}

void run_checks()
{
    std::vector<Device> devices = kit_devices("tests/cases/stress_deck.sp");
    check(devices.size() == 4, "four kit devices found, got " + std::to_string(devices.size()));

    auto find = [&](const std::string& path) -> const Device* {
        for (const Device& device : devices)
            if (device.path == path)
                return &device;
        return nullptr;
    };
    const Device* q1 = find("xtop.xpair.xq1");
    const Device* m1 = find("xtop.xsink.xm1");
    const Device* mp = find("xtop.xmp");
    check(q1 && q1->nodes == std::vector<std::string>{"outp", "inp", "xtop.tail", "0"}, "npn nodes mapped through two levels");
    check(m1 && m1->nodes == std::vector<std::string>{"xtop.tail", "xtop.bias", "0", "0"}, "nmos nodes mapped");
    check(mp && mp->model == "sg13_lv_pmos" && mp->nodes[2] == "vdd", "continued pmos line read");

    // Q1 sees 2.35 - 0.65 = 1.70 V; the pmos sees |0.3 - 1.2| = 0.9 V, more than the nmos 0.65 V
    std::map<std::string, double> voltages = read_operating_point("tests/cases/stress_op.op.txt");
    check(near(voltages.at("xtop.tail"), 0.65) && voltages.count("i(vcc)") == 1, "operating point read");
    Stress stress = device_stress(devices, voltages);
    check(near(stress.worst_vce, 1.70) && stress.vce_device == "xtop.xpair.xq1", "worst VCE 1.70 V in Q1");
    check(near(stress.worst_vds, 0.90) && stress.vds_device == "xtop.xmp", "worst VDS 0.90 V in the pmos");
    check(stress.bipolar_count == 2 && stress.mos_count == 2, "device counts");
    // the pmos is a diode, so the nmos sink's |0.3 - 0.65| is the worst gate-drain voltage
    check(near(stress.worst_vgd, 0.35) && stress.vgd_device == "xtop.xsink.xm1", "worst VGD 0.35 V in the sink");

    std::vector<Device> reversed(devices.rbegin(), devices.rend());
    Stress backwards = device_stress(reversed, voltages);
    check(near(backwards.worst_vce, 1.70) && near(backwards.worst_vds, 0.90), "same worst in reverse order");

    // missing or garbled input
    check_throws([] { kit_devices("tests/cases/no_such_deck.sp"); }, "missing deck throws");
    check_throws([] { kit_devices("tests/cases/stress_lib_cell.sp"); }, "cell loaded through .lib throws");
    check_throws([] { kit_devices("tests/cases/stress_hv.sp"); }, "sg13_hv device throws");
    check_throws([] { read_operating_point("tests/cases/no_such_op.op.txt"); }, "missing operating point throws");
    check_throws([&] { device_stress(devices, read_operating_point("tests/cases/stress_op_missing.op.txt")); },
                 "node without a voltage throws");
    check_throws([] { read_operating_point("tests/cases/stress_op_nan.op.txt"); }, "NaN voltage throws");
    check_throws([] { read_operating_point("tests/cases/stress_op_truncated.op.txt"); }, "truncated operating point throws");
    std::vector<Device> bipolar_only;
    std::copy_if(devices.begin(), devices.end(), std::back_inserter(bipolar_only),
                 [](const Device& device) { return device.model == "npn13g2"; });
    check_throws([&] { device_stress(bipolar_only, voltages); }, "no MOS device throws");
}

int main()
{
    return run_tests(run_checks);
}
