// snelim_channel: channel model, ladder writer and ladder check
#include "channel.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace snelim;

namespace {

const double ui = 100e-12;
const double tran_step = 0.5e-12;

void usage(std::ostream& out)
{
    out << "usage: snelim_channel [--report] [--subckt FILE] [--table FILE] [--pulse FILE]\n"
           "                      [--check [--workdir DIR]]\n";
}

Network model_network(const Channel& channel, Ends ends)
{
    return [&channel, ends](double f) { return channel_abcd(channel, f, ends); };
}

bool write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out) {
        std::cerr << "snelim_channel: cannot write " << path << "\n";
        return false;
    }
    return true;
}

// Report
void report(const Channel& channel, const Ladder& ladder)
{
    const Line& line = channel.stripline;
    const double z = channel.z_port;
    auto loss = [&](double f, Ends ends) { return -db(s21(channel_abcd(channel, f, ends), z)); };

    std::printf("model: one odd-mode line a side, %.0f ohm per side, differential figures equal single-ended\n", z);
    for (const Line* l : {&channel.flex, &channel.stripline})
        std::printf("%-9s %4.1f mm  %3.0f ohm diff  eps_eff %.2f  Rdc %.1f ohm/m  Rs %.5f ohm/(m sqrt(Hz))  tan_delta %.4f\n",
                    l->name.c_str(), l->length * 1e3, 2.0 * l->z0, l->eps_eff, l->r_dc, l->r_skin,
                    l->tan_delta);
    std::printf("fit: skin / dielectric attenuation at %.0f GHz = %.3f\n", channel.f_ref / 1e9,
                skin_dielectric_ratio(line, channel.f_ref));

    std::printf("loss, 100 ohm ports: %.3f dB at 5 GHz, %.3f dB at 10 GHz\n", loss(5e9, Ends::bare),
                loss(10e9, Ends::bare));
    std::printf("loss with %.0f fF at both ends: %.3f dB at 5 GHz, %.3f dB at 10 GHz\n", channel.c_pad * 1e15,
                loss(5e9, Ends::both_pads), loss(10e9, Ends::both_pads));
    double worst_s11 = -1e9;
    for (double f = 10e6; f <= 5e9 + 1.0; f += 10e6)
        worst_s11 = std::max(worst_s11, db(s11(channel_abcd(channel, f, Ends::bare), z)));
    std::printf("worst S11 to 5 GHz: %.2f dB\n", worst_s11);
    std::printf("group delay: %.1f ps at 1 GHz, %.1f ps at 5 GHz (flight time %.1f ps)\n",
                group_delay(model_network(channel, Ends::bare), z, 1e9) * 1e12,
                group_delay(model_network(channel, Ends::bare), z, 5e9) * 1e12,
                (flight_time(channel.flex) + flight_time(line)) * 1e12);

    std::printf("ladder: %d + %d sections a side (%.2f and %.2f ps), %zu skin and %zu dielectric poles\n",
                ladder.flex.sections, ladder.stripline.sections,
                flight_time(channel.flex) / ladder.flex.sections * 1e12,
                flight_time(line) / ladder.stripline.sections * 1e12, ladder.stripline.skin.tau.size(),
                ladder.stripline.dielectric.tau.size());
    std::printf("fit error, %.1f to %.0f GHz: skin %.2f %%, dielectric %.2f %%\n", fit_low / 1e9, fit_high / 1e9,
                100.0 * ladder.stripline.skin.max_error, 100.0 * ladder.stripline.dielectric.max_error);
    double worst = 0.0;
    for (double f = 10e6; f <= 20e9 + 1.0; f += 10e6)
        worst = std::max(worst, std::abs(db(s21(ladder_abcd(ladder, f, Ends::both_pads), z)) -
                                         db(s21(channel_abcd(channel, f, Ends::both_pads), z))));
    std::printf("ladder against model, |S21| to 20 GHz: %.3f dB worst\n", worst);

    const Bit bit;
    const Waveform wave = pulse_response(model_network(channel, Ends::both_pads), z, z, bit);
    const Cursors c = cursors(wave, ui);
    const double launch_centre = bit.start + 0.5 * bit.ramp() + 0.5 * bit.width;
    std::printf("bit response (%.0f mVppd launch): peak %.2f mV, %.1f ps after the launch\n", bit.amplitude * 1e3,
                c.main * 1e3, (c.peak_time - launch_centre) * 1e12);
    std::printf("cursors (mV): h-2 %.3f  h-1 %.3f  h1 %.3f  h2 %.3f  h3 %.3f  h4 %.3f\n", c.pre[1] * 1e3,
                c.pre[0] * 1e3, c.post[0] * 1e3, c.post[1] * 1e3, c.post[2] * 1e3, c.post[3] * 1e3);
    std::printf("ISI, sum of |h(k)| over h-2 to h%zu: %.2f mV (%.1f %% of the peak), worst-case eye %.2f mV\n",
                c.post.size(), c.isi * 1e3, 100.0 * c.isi / c.main, c.eye() * 1e3);
}

// Table and waveform files
std::string table(const Channel& channel)
{
    std::ostringstream out;
    out << "# f_GHz s21_db s11_db s21_pads_db\n" << std::fixed;
    for (int k = 1; k <= 2000; ++k) {
        const double f = k * 10e6;
        const Abcd bare = channel_abcd(channel, f, Ends::bare);
        const Abcd pads = channel_abcd(channel, f, Ends::both_pads);
        out << std::setprecision(3) << f / 1e9 << " " << std::setprecision(4) << db(s21(bare, channel.z_port))
            << " " << db(s11(bare, channel.z_port)) << " " << db(s21(pads, channel.z_port)) << "\n";
    }
    return out.str();
}

std::string pulse_table(const Channel& channel)
{
    const Waveform wave = pulse_response(model_network(channel, Ends::both_pads), channel.z_port,
                                         channel.z_port, Bit{});
    std::ostringstream out;
    out << "# t_ps v_mV\n" << std::fixed << std::setprecision(4);
    for (std::size_t n = 0; n * wave.dt < 3e-9; ++n)
        out << n * wave.dt * 1e12 << " " << wave.v[n] * 1e3 << "\n";
    return out.str();
}

// Ladder check in ngspice
// Rows of an ngspice wrdata table, each exactly width numbers. Throws on anything else.
std::vector<std::vector<double>> read_columns(const std::string& path, std::size_t width)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    const std::string name = path.substr(path.rfind('/') + 1);
    std::vector<std::vector<double>> rows;
    std::string text;
    for (int line = 1; std::getline(in, text); ++line) {
        std::istringstream fields(text);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            errno = 0;
            char* end = nullptr;
            const double x = std::strtod(field.c_str(), &end);
            if (errno != 0 || *end != '\0' || !std::isfinite(x))
                throw std::runtime_error(name + " row " + std::to_string(line) + ": bad number '" + field + "'");
            row.push_back(x);
        }
        if (row.empty())
            continue;
        if (row.size() != width)
            throw std::runtime_error(name + " row " + std::to_string(line) + ": " + std::to_string(row.size()) +
                                     " fields, expected " + std::to_string(width));
        rows.push_back(row);
    }
    return rows;
}

std::string check_deck(const Bit& bit, double c_pad, double stop)
{
    auto pulse = [&](double height) {
        std::ostringstream text;
        text << "PULSE(0 " << height << " " << bit.start << " " << bit.ramp() << " " << bit.ramp() << " "
             << bit.width - bit.ramp() << " 1)";
        return text.str();
    };

    std::ostringstream out;
    out << "* snelim_channel ladder check\n"
        << ".include channel.spice\n\n"
        << "* source, 50 ohm a side\n"
        << "Vsp tp 0 DC 0 AC 1 " << pulse(bit.amplitude) << "\n"
        << "Vsn tn 0 DC 0 AC 1 180 " << pulse(-bit.amplitude) << "\n"
        << "Rsp tp srcp 50\nRsn tn srcn 50\n\n"
        << "Xchannel srcp srcn rxp rxn 0 snelim_channel\n\n"
        << "* far end, matched with pad load\n"
        << "Rlp rxp 0 50\nRln rxn 0 50\n"
        << "Clp rxp 0 " << c_pad << "\nCln rxn 0 " << c_pad << "\n\n"
        << ".control\n"
        << "set num_threads=1\n"
        << "set wr_singlescale\n"
        << "ac lin 200 0.1G 20G\n"
        << "let s21 = v(rxp) - v(rxn)\n"
        << "wrdata ac.dat s21\n"
        << "tran " << tran_step << " " << stop << " 0 " << tran_step << "\n"
        << "linearize v(rxp) v(rxn)\n"
        << "let vd = v(rxp) - v(rxn)\n"
        << "wrdata tran.dat vd\n"
        << ".endc\n"
        << ".end\n";
    return out.str();
}

int run_check(const Channel& channel, const Ladder& ladder, std::string workdir)
{
    if (workdir.empty()) {
        const char* tmp = std::getenv("TMPDIR");
        std::string pattern = std::string(tmp ? tmp : "/tmp") + "/snelim_channel.XXXXXX";
        if (!mkdtemp(pattern.data())) {
            std::cerr << "snelim_channel: cannot make a work folder\n";
            return 1;
        }
        workdir = pattern;
    } else if (mkdir(workdir.c_str(), 0777) != 0 && errno != EEXIST) {
        std::cerr << "snelim_channel: cannot make " << workdir << "\n";
        return 1;
    }

    const Bit bit;
    const double stop = 3e-9;
    std::ostringstream subckt;
    write_subckt(subckt, ladder);
    if (!write_file(workdir + "/channel.spice", subckt.str()) ||
        !write_file(workdir + "/check.sp", check_deck(bit, channel.c_pad, stop)))
        return 1;
    std::remove((workdir + "/ac.dat").c_str());
    std::remove((workdir + "/tran.dat").c_str());

    const char* ngspice = std::getenv("NGSPICE");
    const std::string command = "cd '" + workdir + "' && " + (ngspice ? ngspice : "ngspice") +
                                " -b check.sp > check.log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0) {
        std::cerr << "snelim_channel: ngspice failed, see " << workdir << "/check.log\n";
        return 1;
    }

    std::vector<std::vector<double>> ac, tran;
    try {
        ac = read_columns(workdir + "/ac.dat", 3);
        tran = read_columns(workdir + "/tran.dat", 2);
    } catch (const std::runtime_error& failure) {
        std::cerr << "snelim_channel: " << failure.what() << ", in " << workdir << "\n";
        return 1;
    }
    if (ac.size() < 200 || tran.size() < 100) {
        std::cerr << "snelim_channel: ngspice wrote no usable data in " << workdir << "\n";
        return 1;
    }

    // Past its last sample the waveform holds its last value, so a run that stopped
    // early would still look like the model's tail.
    if (tran.back()[0] < stop - tran_step) {
        std::cerr << "snelim_channel: transient ends at " << tran.back()[0] * 1e9 << " ns of " << stop * 1e9
                  << " ns, see " << workdir << "/check.log\n";
        return 1;
    }

    int failures = 0;
    auto verdict = [&](bool ok, const std::string& text) {
        std::cout << (ok ? "pass  " : "FAIL  ") << text << "\n";
        failures += ok ? 0 : 1;
    };

    // .ac
    double loss_ladder = 0.0, loss_model = 0.0, worst = 0.0;
    for (const auto& row : ac) {
        const double f = row[0];
        const double ladder_db = db(cplx(row[1], row[2]));
        const double model_db = db(s21(channel_abcd(channel, f, Ends::both_pads), channel.z_port));
        worst = std::max(worst, std::abs(ladder_db - model_db));
        if (std::abs(f - 5e9) < 1e6) {
            loss_ladder = -ladder_db;
            loss_model = -model_db;
        }
    }
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << "loss at 5 GHz: ladder " << loss_ladder << " dB, model "
         << loss_model << " dB (limit 0.2 dB apart)";
    verdict(loss_model > 0.0 && std::abs(loss_ladder - loss_model) <= 0.2, text.str());
    text.str("");
    text << std::fixed << std::setprecision(3) << "worst |S21| difference, 0.1 to 20 GHz: " << worst << " dB";
    std::cout << "info  " << text.str() << "\n";

    // transient against the inverse FFT
    const Waveform model = pulse_response(model_network(channel, Ends::both_pads), channel.z_port,
                                          channel.z_port, bit);
    Waveform simulated{tran[1][0] - tran[0][0], {}};
    for (const auto& row : tran)
        simulated.v.push_back(row[1]);
    const Cursors cm = cursors(model, ui), cs = cursors(simulated, ui);
    double squares = 0.0;
    int count = 0;
    for (double t = 0.0; t < stop; t += 0.5e-12, ++count)
        squares += std::pow(simulated.at(t) - model.at(t), 2);
    const double rms = std::sqrt(squares / count) / cm.main;

    text.str("");
    text << std::fixed << std::setprecision(3) << "pulse peak: ladder " << cs.main * 1e3 << " mV at "
         << std::setprecision(1) << cs.peak_time * 1e12 << " ps, model " << std::setprecision(3) << cm.main * 1e3
         << " mV at " << std::setprecision(1) << cm.peak_time * 1e12 << " ps (limit 5 %)";
    verdict(std::abs(cs.main - cm.main) <= 0.05 * cm.main, text.str());
    text.str("");
    text << std::fixed << std::setprecision(2) << "pulse shape RMS error: " << 100.0 * rms
         << " % of the peak over 0 to 3 ns (limit 2 %)";
    verdict(rms <= 0.02, text.str());

    std::cout << "ngspice files in " << workdir << "\n";
    return failures == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    bool want_report = false, want_check = false;
    std::string subckt_path, table_path, pulse_path, workdir;

    if (args.empty()) {
        usage(std::cerr);
        return 2;
    }
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&](std::string& target) {
            if (i + 1 >= args.size() || args[i + 1].empty() || args[i + 1][0] == '-')
                return false;
            target = args[++i];
            return true;
        };
        bool ok = true;
        if (arg == "--report")
            want_report = true;
        else if (arg == "--check")
            want_check = true;
        else if (arg == "--subckt")
            ok = value(subckt_path);
        else if (arg == "--table")
            ok = value(table_path);
        else if (arg == "--pulse")
            ok = value(pulse_path);
        else if (arg == "--workdir")
            ok = value(workdir);
        else if (arg == "--help" || arg == "-h") {
            usage(std::cout);
            return 0;
        } else
            ok = false;
        if (!ok) {
            std::cerr << "snelim_channel: bad or incomplete option '" << arg << "'\n";
            usage(std::cerr);
            return 2;
        }
    }

    const Channel channel = nominal_channel();
    const Ladder ladder = build_ladder(channel);

    if (want_report)
        report(channel, ladder);
    if (!subckt_path.empty()) {
        std::ostringstream text;
        write_subckt(text, ladder);
        if (!write_file(subckt_path, text.str()))
            return 1;
    }
    if (!table_path.empty() && !write_file(table_path, table(channel)))
        return 1;
    if (!pulse_path.empty() && !write_file(pulse_path, pulse_table(channel)))
        return 1;
    if (want_check)
        return run_check(channel, ladder, workdir);
    return 0;
}
