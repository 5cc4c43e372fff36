#include "check.hpp"
#include "channel.hpp"
#include "fft.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

using namespace snelim;
using namespace snelim::testing;

namespace {

std::string show(double x)
{
    std::ostringstream text;
    text << x;
    return text.str();
}

Network network(const Channel& channel, Ends ends)
{
    return [channel, ends](double f) { return channel_abcd(channel, f, ends); };
}

Network single(const Line& line, double f_ref)
{
    return [line, f_ref](double f) { return line_abcd(line, f, f_ref); };
}

// Guards on the fitted channel, from figures that do not come from the model.
// 30 mm at eps_eff 3.7 and 3 mm at 3.2 fly in 210.4 ps.
std::vector<std::string> guard_failures(const Channel& channel)
{
    std::vector<std::string> failures;
    const double z = channel.z_port;

    const double loss = -db(s21(channel_abcd(channel, 5e9, Ends::bare), z));
    if (std::abs(loss - 4.0) > 0.05)
        failures.push_back("loss at 5 GHz " + show(loss) + " dB");

    const double delay = group_delay(network(channel, Ends::bare), z, 5e9);
    if (std::abs(delay - 210.4e-12) > 10e-12)
        failures.push_back("delay at 5 GHz " + show(delay * 1e12) + " ps");

    double previous = 1.0;
    for (double f = 10e6; f <= 20e9 + 1.0; f += 10e6) {
        const double magnitude = std::abs(s21(channel_abcd(channel, f, Ends::bare), z));
        if (magnitude > previous + 1e-9 || magnitude > 1.0) {
            failures.push_back("|S21| not falling at " + show(f / 1e9) + " GHz");
            break;
        }
        previous = magnitude;
    }

    // skin attenuation alone must double over two octaves
    Line skin = channel.stripline;
    skin.r_dc = 0.0;
    skin.tan_delta = 0.0;
    auto attenuation = [&](double f) { return -std::log(std::abs(s21(line_abcd(skin, f, channel.f_ref), skin.z0))); };
    const double ratio = attenuation(5e9) / attenuation(1.25e9);
    if (!(attenuation(1.25e9) > 0.0 && std::abs(ratio - 2.0) < 0.1))
        failures.push_back("skin attenuation ratio over two octaves " + show(ratio));

    // nothing may arrive before the flight time
    const Bit bit;
    const Waveform wave = pulse_response(network(channel, Ends::both_pads), z, z, bit);
    const double peak = cursors(wave, 100e-12).main;
    double early = 0.0;
    for (double t = 0.0; t < bit.start + 0.9 * 210.4e-12; t += wave.dt)
        early = std::max(early, std::abs(wave.at(t)));
    if (early > 0.01 * peak)
        failures.push_back("response before the flight time " + show(early / peak));
    return failures;
}

std::string join(const std::vector<std::string>& items)
{
    std::string text;
    for (const auto& item : items)
        text += (text.empty() ? "" : "; ") + item;
    return text;
}

int run_tool(const std::string& tool, const std::string& arguments)
{
    const int status = std::system((tool + " " + arguments + " > /dev/null 2>&1").c_str());
    if (status == -1 || !WIFEXITED(status))
        return -1;
    return WEXITSTATUS(status);
}

struct CheckRun {
    int status = -1;
    std::string output;
};

// Runs the ladder check with a stand-in for ngspice. The stand-in runs ngspice once,
// keeps its tables in clean/ and hands every later run a copy, damaged by the given
// shell lines, so that each damaged case costs no simulation.
CheckRun check_with_tables(const std::string& tool, const std::string& folder, const std::string& name,
                           const std::string& damage)
{
    const std::string script = folder + "/" + name + ".sh";
    std::ofstream out(script);
    out << "set -e\n"
        << "if [ ! -f '" << folder << "/clean/tran.dat' ]; then\n"
        << "    ngspice \"$@\"\n"
        << "    mkdir -p '" << folder << "/clean'\n"
        << "    cp ac.dat tran.dat '" << folder << "/clean/'\n"
        << "fi\n"
        << "cp '" << folder << "/clean/ac.dat' '" << folder << "/clean/tran.dat' .\n"
        << damage << "\n";
    out.close();

    const std::string log = folder + "/" + name + ".log";
    const std::string command = "NGSPICE='sh " + script + "' " + tool + " --check --workdir '" + folder + "/" + name +
                                "' > '" + log + "' 2>&1";
    CheckRun run;
    const int status = std::system(command.c_str());
    run.status = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream in(log);
    std::stringstream text;
    text << in.rdbuf();
    run.output = text.str();
    return run;
}

}  // namespace

void run_checks(const std::string& program)
{
    // FFT round trip and a single tone
    {
        std::vector<cplx> x(64);
        for (std::size_t n = 0; n < x.size(); ++n)
            x[n] = std::cos(2.0 * M_PI * 5.0 * double(n) / 64.0);
        std::vector<cplx> y = x;
        fft(y);
        check(std::abs(y[5] - 32.0) < 1e-9 && std::abs(y[59] - 32.0) < 1e-9 && std::abs(y[6]) < 1e-9,
               "fft of a cosine has two lines of N/2");
        fft(y, true);
        double error = 0.0;
        for (std::size_t n = 0; n < x.size(); ++n)
            error = std::max(error, std::abs(y[n] - x[n]));
        check(error < 1e-12, "fft round trip", show(error));
    }

    // lossless matched line
    const Line lossless{"lossless", 0.1, 50.0, 4.0, 0.0, 0.0, 0.0};
    const double expected_delay = 0.1 * 2.0 / speed_of_light;
    {
        double worst_delay = 0.0, worst_gain = 0.0, worst_s11 = 0.0;
        for (double f : {0.1e9, 1e9, 5e9, 10e9, 20e9}) {
            const Abcd m = line_abcd(lossless, f, 5e9);
            worst_delay = std::max(worst_delay, std::abs(group_delay(single(lossless, 5e9), 50.0, f) / expected_delay - 1.0));
            worst_gain = std::max(worst_gain, std::abs(std::abs(s21(m, 50.0)) - 1.0));
            worst_s11 = std::max(worst_s11, std::abs(s11(m, 50.0)));
        }
        check(worst_delay < 1e-4, "lossless line delay is length sqrt(eps) / c", show(worst_delay));
        check(worst_gain < 1e-9, "lossless matched line has |S21| = 1", show(worst_gain));
        check(worst_s11 < 1e-9, "matched line has no reflection", show(worst_s11));

        Channel bare = unfitted_channel();
        bare.flex.length = 0.0;
        bare.stripline = lossless;
        bare.c_pad = 0.0;
        const Bit bit;
        const Waveform wave = pulse_response(network(bare, Ends::bare), 50.0, 50.0, bit);
        std::size_t n = 0;
        while (n + 1 < wave.v.size() && wave.v[n + 1] < 0.5 * bit.amplitude)
            ++n;
        const double crossing = (double(n) + (0.5 * bit.amplitude - wave.v[n]) / (wave.v[n + 1] - wave.v[n])) * wave.dt;
        const double arrival = crossing - bit.start - 0.5 * bit.ramp();
        const double height = wave.at(bit.start + 0.5 * bit.ramp() + 0.5 * bit.width + expected_delay);
        check(std::abs(height - bit.amplitude) < 0.002 * bit.amplitude && std::abs(arrival - expected_delay) < 0.5e-12,
               "bit through a lossless line keeps its height and is delayed",
               show(height * 1e3) + " mV, edge after " + show(arrival * 1e12) + " ps");
    }

    // 80 ohm joint
    {
        Line flex = unfitted_channel().flex;
        flex.r_dc = flex.r_skin = flex.tan_delta = 0.0;
        const cplx gamma = (input_impedance(line_abcd(flex, 3e9, 5e9), flex.z0) - 50.0) /
                           (input_impedance(line_abcd(flex, 3e9, 5e9), flex.z0) + 50.0);
        check(std::abs(gamma - (-1.0 / 9.0)) < 1e-6, "80 ohm joint reflects -0.111 from 100 ohm", show(gamma.real()));

        const double quarter_wave = speed_of_light / (4.0 * flex.length * std::sqrt(flex.eps_eff));
        const double peak = std::abs(s11(line_abcd(flex, quarter_wave, 5e9), 50.0));
        check(std::abs(peak - 2.0 / 9.0 / (1.0 + 1.0 / 81.0)) < 1e-6,
               "80 ohm joint peaks at 2 gamma / (1 + gamma^2) a quarter wave long", show(peak));
    }

    // fitted channel
    const Channel channel = nominal_channel();
    const double z = channel.z_port;
    {
        const double loss = -db(s21(channel_abcd(channel, 5e9, Ends::bare), z));
        check(std::abs(loss - 4.0) <= 0.05, "fitted channel loses 4.0 dB at 5 GHz", show(loss));
        check(std::abs(skin_dielectric_ratio(channel.stripline, 5e9) - 1.0) < 1e-3,
               "skin and dielectric attenuate alike at 5 GHz");
        double worst = -1e9;
        for (double f = 1e9; f <= 20e9; f += 100e6)
            worst = std::max(worst, db(s11(line_abcd(channel.stripline, f, channel.f_ref), z)));
        check(worst < -20.0, "stripline alone is matched to 100 ohm within -20 dB", show(worst) + " dB");

        const auto failures = guard_failures(channel);
        check(failures.empty(), "fitted channel passes the guards", join(failures));

        Channel longer = channel;
        longer.stripline.length *= 2.0;
        longer.flex.length *= 2.0;
        check(!guard_failures(longer).empty(), "guards catch a doubled length");
        Channel shorter = channel;
        shorter.stripline.length /= 2.0;
        shorter.flex.length /= 2.0;
        check(!guard_failures(shorter).empty(), "guards catch a halved length");
        Channel flipped = channel;
        flipped.stripline.r_skin = -flipped.stripline.r_skin;
        check(!guard_failures(flipped).empty(), "guards catch a sign error in the skin term");
    }

    // ladder
    const Ladder ladder = build_ladder(channel);
    {
        check(ladder.stripline.skin.max_error < 0.03, "skin fit within 3 % over 0.1 to 20 GHz",
               show(ladder.stripline.skin.max_error));
        check(ladder.stripline.dielectric.max_error < 0.02, "dielectric fit within 2 % over 0.1 to 20 GHz",
               show(ladder.stripline.dielectric.max_error));
        const double section = flight_time(channel.stripline) / ladder.stripline.sections;
        const double flex_section = flight_time(channel.flex) / ladder.flex.sections;
        check(section <= 2.5e-12 && flex_section <= 2.5e-12, "sections are at most 2.5 ps long",
               show(section * 1e12) + " ps");

        double worst = 0.0;
        for (double f = 10e6; f <= 20e9 + 1.0; f += 10e6)
            worst = std::max(worst, std::abs(db(s21(ladder_abcd(ladder, f, Ends::both_pads), z)) -
                                             db(s21(channel_abcd(channel, f, Ends::both_pads), z))));
        check(worst < 0.2, "ladder follows the model within 0.2 dB to 20 GHz", show(worst) + " dB");

        const Bit bit;
        const Cursors model = cursors(pulse_response(network(channel, Ends::both_pads), z, z, bit), 100e-12);
        const Cursors lumped = cursors(
            pulse_response([&](double f) { return ladder_abcd(ladder, f, Ends::both_pads); }, z, z, bit), 100e-12);
        check(std::abs(lumped.main / model.main - 1.0) < 0.01, "ladder bit response peak within 1 % of the model",
               show(lumped.main * 1e3) + " mV against " + show(model.main * 1e3) + " mV");
    }

    // subcircuit text
    {
        std::ostringstream text;
        write_subckt(text, ladder);
        std::istringstream lines(text.str());
        std::string line;
        bool header = false, end = false, only_rlc = true;
        double c_src = 0.0, c_rx = 0.0;
        while (std::getline(lines, line)) {
            if (line == ".subckt snelim_channel srcp srcn rxp rxn vss")
                header = true;
            if (line == ".ends snelim_channel")
                end = true;
            if (line.empty() || line[0] == '*' || line[0] == '.')
                continue;
            if (line[0] != 'R' && line[0] != 'L' && line[0] != 'C') {
                only_rlc = false;
                continue;
            }
            if (line[0] != 'C')
                continue;
            std::istringstream fields(line);
            std::string name, a, b;
            double value = 0.0;
            fields >> name >> a >> b >> value;
            if (a == "srcp" || b == "srcp")
                c_src += value;
            if (a == "rxp" || b == "rxp")
                c_rx += value;
        }
        check(header && end, "subcircuit has the agreed ports");
        check(only_rlc, "subcircuit holds only R, L and C elements");
        check(c_src >= 200e-15 && c_rx < 50e-15, "source end carries the 200 fF load and the receive end none",
               show(c_src * 1e15) + " fF and " + show(c_rx * 1e15) + " fF");
    }

    // tool options
    {
        std::string tool = program;
        const auto slash = tool.rfind('/');
        tool = (slash == std::string::npos ? std::string(".") : tool.substr(0, slash)) + "/snelim_channel";
        const std::string output = "test_channel_subckt.spice";

        check(run_tool(tool, "") > 0, "tool without options exits non-zero");
        check(run_tool(tool, "--bogus") > 0, "tool with an unknown option exits non-zero");
        check(run_tool(tool, "--subckt") > 0, "tool with a missing file name exits non-zero");
        check(run_tool(tool, "--table --report") > 0, "tool with an option in place of a file exits non-zero");
        std::remove(output.c_str());
        const int status = run_tool(tool, "--subckt " + output);
        std::ifstream written(output);
        std::string first;
        std::getline(written, first);
        check(status == 0 && first == "* snelim_channel", "tool writes the subcircuit", "status " + show(status));
        std::remove(output.c_str());
    }

    // ladder check on damaged ngspice tables
    {
        const auto slash = program.rfind('/');
        std::string folder = (slash == std::string::npos ? std::string(".") : program.substr(0, slash)) +
                             "/../test_channel_check";
        std::system(("rm -rf '" + folder + "' && mkdir -p '" + folder + "'").c_str());
        char* absolute = realpath(folder.c_str(), nullptr);
        check(absolute != nullptr, "work folder for the damaged tables", folder);
        if (absolute) {
            folder = absolute;
            std::free(absolute);
            const std::string tool = folder + "/../bin/snelim_channel";

            CheckRun clean = check_with_tables(tool, folder, "clean_copy", "");
            check(clean.status == 0, "ladder check passes on an undamaged copy", clean.output);

            CheckRun early = check_with_tables(tool, folder, "early_stop",
                                               "head -n 5001 tran.dat > cut.dat && mv cut.dat tran.dat");
            check(early.status != 0 && early.output.find("transient ends at 2.5") != std::string::npos,
                  "transient stopped at 2.5 of 3 ns fails", early.output);

            const std::vector<std::vector<std::string>> damaged = {
                {"nan_ac", "awk 'NR == 100 { $2 = \"nan\" } 1' ac.dat > edit.dat && mv edit.dat ac.dat", "ac.dat row 100"},
                {"nan_tran", "awk 'NR == 3000 { $2 = \"nan\" } 1' tran.dat > edit.dat && mv edit.dat tran.dat",
                 "tran.dat row 3000"},
                {"short_row", "awk 'NR == 120 { $0 = $1 \" \" $2 } 1' ac.dat > edit.dat && mv edit.dat ac.dat",
                 "ac.dat row 120"},
            };
            for (const auto& test_case : damaged) {
                CheckRun run = check_with_tables(tool, folder, test_case[0], test_case[1]);
                check(run.status != 0 && run.output.find(test_case[2]) != std::string::npos,
                      test_case[0] + " fails at " + test_case[2], run.output);
            }
        }
    }

}

int main(int, char** argv)
{
    const std::string program = argv[0];
    return run_tests([&] { run_checks(program); });
}
