// npn13G2 dissipation an emitter unit and its warm-up
#include "check.hpp"
#include "heating.hpp"

#include <cmath>
#include <fstream>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

}

void run_checks()
{
    // rth line as the kit writes it, behind another subcircuit's own
    write_file("build/test_hbt.lib", ".subckt npn13G2l c b e bn\n+ rth = 'selft*1.63E+03*(2.5/El)**0.85*(4/Nx)**0.8'\n"
                                     ".ends\n.subckt npn13G2 c b e bn\n.param Nx=1 selft=1\n"
                                     "+ cth = '1.60E-12*(Nx*0.25)**0.95'\n+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'\n.ends\n");
    ThermalResistance thermal = kit_thermal_resistance("build/test_hbt.lib");
    check(std::fabs(thermal.scale - 3260) < 1e-9 && std::fabs(thermal.exponent - 0.9) < 1e-12, "rth of npn13G2 read");
    check(std::fabs(thermal.at(4) - 3260) < 1e-9 && std::fabs(thermal.at(1) - 3260 * std::pow(4.0, 0.9)) < 1e-6,
          "rth scales as (4/Nx)^0.9");
    write_file("build/test_hbt.lib", ".subckt npn13G2 c b e bn\n+ rth = 'selft*3.26E+03*(4/Nx)'\n.ends\n");
    check_throws([] { kit_thermal_resistance("build/test_hbt.lib"); }, "an rth of another form throws");
    check_throws([] { kit_thermal_resistance("build/no_such_hbt.lib"); }, "a missing model library throws");

    // per emitter: 1.2 mW on Nx=2 is 0.6 mW, 0.9 mW on Nx=1 is the largest
    const std::vector<Device> devices = {
        {"xrx.xa.xq1", "npn13g2", {"c", "b", "e", "0"}, {{"nx", "2"}}},
        {"xrx.xa.xq2", "npn13g2", {"c", "b", "e", "0"}, {{"nx", "1"}}},
        {"xrx.xa.xm1", "sg13_lv_nmos", {"d", "g", "s", "0"}, {{"w", "1u"}}},
    };
    Heating hottest = hottest_emitter(devices, {{"xrx.xa.xq1", 1.2e-3}, {"xrx.xa.xq2", 0.9e-3}}, thermal);
    check(hottest.device == "xrx.xa.xq2" && std::fabs(hottest.watts_per_emitter - 0.9e-3) < 1e-15,
          "largest dissipation an emitter unit found", hottest.device);
    check(std::fabs(hottest.warm_up - 0.9e-3 * 3260 * std::pow(4.0, 0.9)) < 1e-9, "warm-up from that device's rth",
          std::to_string(hottest.warm_up));
    check_throws([&] { hottest_emitter(devices, {{"xrx.xa.xq1", 1.2e-3}}, thermal); },
                 "an npn13G2 without a dissipation throws");
    std::vector<Device> parametric = devices;
    parametric[0].parameters["nx"] = "{units}";
    check_throws([&] { hottest_emitter(parametric, {{"xrx.xa.xq1", 1e-3}, {"xrx.xa.xq2", 1e-3}}, thermal); },
                 "an Nx that is not a plain count throws");
    check_throws([&] { hottest_emitter({devices[2]}, {}, thermal); }, "no npn13G2 throws");

    write_file("build/test_dissipation.txt", "xrx.xa.xq1 0.0012\nxrx.xa.xq2 9.0e-04\n");
    auto watts = read_dissipation("build/test_dissipation.txt");
    check(watts.size() == 2 && std::fabs(watts["xrx.xa.xq2"] - 9e-4) < 1e-15, "dissipation lines read");
    write_file("build/test_dissipation.txt", "xrx.xa.xq1 nan\n");
    check_throws([] { read_dissipation("build/test_dissipation.txt"); }, "a NaN dissipation throws");
    write_file("build/test_dissipation.txt", "xrx.xa.xq1\n");
    check_throws([] { read_dissipation("build/test_dissipation.txt"); }, "a line without a value throws");
    write_file("build/test_dissipation.txt", "");
    check_throws([] { read_dissipation("build/test_dissipation.txt"); }, "an empty file throws");
}

int main()
{
    return run_tests(run_checks);
}
