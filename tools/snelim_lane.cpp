// Transistor lane bench: PRBS7 through channel and lane, words compared with the model.
#include "bitmap.hpp"
#include "compare.hpp"
#include "deck.hpp"
#include "devices.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "stress.hpp"
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <map>
#include <string>
#include <unistd.h>
#include <vector>

using namespace snelim;

namespace {

struct Options {
    bool deck_only = false;
    bool keep = false;
    bool reuse = false;
    std::string codes;
    int pi_code = -1;
    int dac = -1;
    int bits = 400;
    double settle = 8e-9;
    LaneDeck deck;
};

const char* usage =
    "usage: snelim_lane [--deck-only] [--codes FILE] [--pi-code N] [--dac N] [--bits N] [--keep]\n"
    "                   [--reuse] [--settle-ns T] [--method gear|trap] [--no-ic]\n"
    "                   [--ic NET=LEVEL,...]\n";

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    return parts;
}

int integer(const std::string& text)
{
    std::size_t used = 0;
    int value = std::stoi(text, &used);
    if (used != text.size())
        throw std::runtime_error("not an integer: " + text);
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--deck-only")
            options.deck_only = true;
        else if (arg == "--keep")
            options.keep = true;
        else if (arg == "--reuse")
            options.reuse = true;
        else if (arg == "--no-ic")
            options.deck.initial_state = false;
        else if (arg == "--codes")
            options.codes = value();
        else if (arg == "--pi-code")
            options.pi_code = integer(value());
        else if (arg == "--dac")
            options.dac = integer(value());
        else if (arg == "--bits")
            options.bits = integer(value());
        else if (arg == "--settle-ns")
            options.settle = std::stod(value()) * 1e-9;
        else if (arg == "--method")
            options.deck.method = value();
        else if (arg == "--ic") {
            options.deck.start_state.clear();
            for (const std::string& item : split(value(), ',')) {
                std::vector<std::string> parts = split(item, '=');
                if (parts.size() != 2 || parts[0].empty() || parts[1].empty())
                    throw std::runtime_error("expected NET=LEVEL in " + item);
                options.deck.start_state.push_back({parts[0], parts[1]});
            }
        } else if (arg == "--help" || arg == "-h") {
            std::cout << usage;
            std::exit(0);
        } else {
            throw std::runtime_error("unknown option " + arg + "\n" + usage);
        }
    }
    if (options.deck.method != "gear" && options.deck.method != "trap")
        throw std::runtime_error("method must be gear or trap");
    if (options.bits < 200 || options.bits > 5000)
        throw std::runtime_error("--bits must lie in 200..5000");
    return options;
}

// rx_bias alone at this corner: the levels that the lane's bias net starts from.
std::vector<std::pair<std::string, std::string>> bias_operating_point(const std::string& dir, const std::string& header,
                                                                      const std::string& cells)
{
    const std::string deck_path = dir + "/bias_op.sp";
    const std::string log_path = dir + "/bias_op.log";
    {
        std::ofstream deck(deck_path);
        deck << "* rx_bias operating point\n"
             << ".include " << header << "\n.include " << cells << "\n"
             << "Vcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\n"
             << "Xbias iref bias vcc vdd 0 rx_bias\n"
             << ".control\nset num_threads=1\nop\nprint v(iref) v(bias)\nquit\n.endc\n.end\n";
        if (!deck)
            throw std::runtime_error("cannot write " + deck_path);
    }
    std::string command = "ngspice -b '" + deck_path + "' > '" + log_path + "' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on the bias operating point, see " + log_path);

    std::ifstream log(log_path);
    std::map<std::string, std::string> found;
    std::string line;
    while (std::getline(log, line)) {
        std::istringstream words(line);
        std::string name, equals, value;
        if (words >> name >> equals >> value && equals == "=" && (name == "v(iref)" || name == "v(bias)")) {
            char* end = nullptr;
            double number = std::strtod(value.c_str(), &end);
            if (*end != '\0' || !std::isfinite(number) || number <= 0 || number > 1.5)
                throw std::runtime_error("bias operating point: bad value " + line);
            found[name] = value;
        }
    }
    if (found.size() != 2)
        throw std::runtime_error("bias operating point: v(iref) and v(bias) not both printed, see " + log_path);
    return {{"iref", found["v(iref)"]}, {"xrx.bias", found["v(bias)"]}};
}

void figure(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

// Rising data clock edges from the settle time on, each with the falling edge after it.
ClockEdges data_clock(const Wave& wave, double from)
{
    std::vector<double> clock = wave.difference(vectors::clock_p, vectors::clock_n);
    std::vector<double> rising = crossings(wave.time(), clock, 0.0, +1, from, wave.stop());
    std::vector<double> falling = crossings(wave.time(), clock, 0.0, -1, from, wave.stop());

    ClockEdges edges;
    std::size_t f = 0;
    for (std::size_t k = 0; k < rising.size(); ++k) {
        while (f < falling.size() && falling[f] <= rising[k])
            ++f;
        if (f == falling.size())
            break;
        if (k + 1 < rising.size() && falling[f] >= rising[k + 1])
            throw std::runtime_error("data clock has two rising edges without a falling edge near " +
                                     std::to_string(rising[k] * 1e9) + " ns");
        edges.rising.push_back(rising[k]);
        edges.falling.push_back(falling[f]);
    }
    if (edges.rising.size() < 40)
        throw std::runtime_error("data clock shows only " + std::to_string(edges.rising.size()) +
                                 " cycles after the settle time");
    return edges;
}

std::vector<CapturedWord> captured_words(const Wave& wave, double from, double vdd)
{
    const std::vector<double>& clock = wave.column(vectors::word_clock);
    std::vector<double> rising = crossings(wave.time(), clock, 0.5 * vdd, +1, from, wave.stop());
    std::vector<double> falling = crossings(wave.time(), clock, 0.5 * vdd, -1, from, wave.stop());

    std::vector<const std::vector<double>*> data, edge;
    for (int i = 0; i < word_bits; ++i) {
        data.push_back(&wave.column(vectors::data(i)));
        edge.push_back(&wave.column(vectors::edge(i)));
    }

    std::vector<CapturedWord> words;
    for (double capture : falling) {
        double load = -1;
        for (double t : rising)
            if (t < capture)
                load = t;
        if (load < 0)
            continue;
        CapturedWord word;
        word.load_time = load;
        word.capture_time = capture;
        for (int i = 0; i < word_bits; ++i) {
            word.data[i] = wave.at(*data[i], capture) > 0.5 * vdd;
            word.edge[i] = wave.at(*edge[i], capture) > 0.5 * vdd;
        }
        words.push_back(word);
    }
    if (words.empty())
        throw std::runtime_error("no word clock after the settle time");
    return words;
}

long nearest_congruent(double target, long residue, long period)
{
    long base = static_cast<long>(std::floor(target / period)) * period + residue;
    long best = base;
    for (long candidate : {base - period, base + period})
        if (std::fabs(candidate - target) < std::fabs(best - target))
            best = candidate;
    return best;
}

int run(const Options& options)
{
    std::string root;
    {
        char buffer[4096];
        if (!getcwd(buffer, sizeof buffer))
            throw std::runtime_error("cannot read the working folder");
        root = buffer;
    }
    const std::string dir = environment("SIGNOFF_DIR");

    // codes
    int dac = options.dac, pi_code = options.pi_code;
    if (dac < 0 || pi_code < 0) {
        LaneCodes codes = read_codes(options.codes.empty() ? root + "/benches/lane_codes.txt" : options.codes);
        if (dac < 0)
            dac = codes.dac;
        if (pi_code < 0)
            pi_code = codes.pi_code;
        if (dac < 0 || pi_code < 0)
            throw std::runtime_error("code file gives no dac or no pi_code");
    }

    // deck
    LaneDeck deck = options.deck;
    deck.header = environment("SIGNOFF_HEADER");
    deck.cells = without_self_heating(environment("SIGNOFF_NETLIST"), dir + "/cells_lane.spice");
    deck.lane_top = root + "/netlist/snelim_rx.spice";
    deck.channel = root + "/build/model/channel.spice";
    deck.operating_point = dir + "/lane_op.raw";
    deck.waveforms = dir + "/lane_tran.dat";
    deck.dac = dac;
    deck.pi_code = pi_code;
    deck.bits = options.bits;

    if (!options.reuse && !options.deck_only)
        deck.bias_start = bias_operating_point(dir, deck.header, deck.cells);
    else
        deck.bias_start = {{"iref", "0.44"}, {"xrx.bias", "0.44"}};

    std::vector<int> pattern = prbs7(prbs7_period);
    std::vector<int> sent = prbs7(static_cast<std::size_t>(options.bits));
    const std::string deck_path = dir + "/lane.sp";
    if (!options.reuse) {
        std::ofstream file(deck_path);
        file << lane_deck(deck, sent);
        if (!file)
            throw std::runtime_error("cannot write " + deck_path);
    }
    if (options.deck_only) {
        std::cout << "deck written to " << deck_path << '\n';
        return 0;
    }

    const double vdd = std::stod(environment("SIGNOFF_VDD"));
    const double vcc = std::stod(environment("SIGNOFF_VCC"));

    // simulation
    if (!options.reuse) {
        std::remove(deck.waveforms.c_str());
        std::remove(deck.operating_point.c_str());
        std::string command = "ngspice -b '" + deck_path + "' > '" + dir + "/lane.log' 2>&1";
        int status = std::system(command.c_str());
        if (status != 0)
            throw std::runtime_error("ngspice failed, see " + dir + "/lane.log");
    }
    Wave wave = Wave::read(deck.waveforms);
    const double stop = options.bits * unit_interval;
    if (wave.stop() < stop * 0.999)
        throw std::runtime_error("transient ended at " + std::to_string(wave.stop() * 1e9) + " ns of " +
                                 std::to_string(stop * 1e9) + " ns");

    // comparison
    ClockEdges edges = data_clock(wave, options.settle);
    std::vector<CapturedWord> words = captured_words(wave, options.settle, vdd);
    std::vector<double> latch = wave.difference(vectors::latch_p, vectors::latch_n);
    Correlation delay = correlation_delay(wave.time(), latch, pattern, 0.0, unit_interval, options.settle, wave.stop(),
                                          0.0, 4e-9, 1e-12);
    if (-delay.trough > delay.peak)
        std::cout << "latch input looks inverted against the sent data\n";
    long first_bit = static_cast<long>(std::floor((edges.rising[0] - delay.delay) / unit_interval));
    int preferred = static_cast<int>(((first_bit % prbs7_period) + prbs7_period) % prbs7_period);
    Alignment alignment = best_alignment(words, edges, pattern, preferred);

    figure("bit_errors", alignment.errors());
    figure("bits_compared", alignment.data_bits);
    figure("data_errors", alignment.data_errors);
    figure("edge_errors", alignment.edge_errors);
    figure("edge_bits_compared", alignment.edge_bits);
    figure("divider_state", alignment.state);
    std::fflush(stdout);

    // latch-input eye
    std::vector<EyeBit> bits;
    double sampling_offset = 0, window_start = wave.stop(), window_stop = wave.start();
    for (const ComparedBit& bit : alignment.data) {
        double sample_time = edges.sample_time(bit.sample);
        long m = nearest_congruent((sample_time - delay.delay) / unit_interval - 0.5, bit.sent, prbs7_period);
        double centre = delay.delay + (m + 0.5) * unit_interval;
        bits.push_back({centre, bit.value});
        sampling_offset += sample_time - centre;
        window_start = std::min(window_start, sample_time);
        window_stop = std::max(window_stop, sample_time);
    }
    Eye eye = fold_eye(wave.time(), latch, bits, unit_interval, 1e-12);
    sampling_offset = (sampling_offset / bits.size() - eye.centre_shift) / unit_interval;
    for (EyeBit& bit : bits)
        bit.centre += eye.centre_shift;
    write_eye_traces(dir + "/latch_eye.dat", wave.time(), latch, bits, unit_interval, 1e-12);

    figure("latch_eye_height_mv", eye.height * 1e3);
    figure("latch_eye_width_ui", eye.width);
    figure("sampling_offset_ui", sampling_offset);

    // energy
    Energy energy = supply_energy(wave.time(), wave.column(vectors::vcc_current), wave.column(vectors::vdd_current),
                                  vcc, vdd, window_start, window_stop, bit_rate);
    figure("energy_pj_per_bit", energy.pj_per_bit);
    figure("vcc_ma", energy.vcc_ma);
    figure("vdd_ma", energy.vdd_ma);
    std::fflush(stdout);

    // device stress at the operating point
    Stress stress = device_stress(kit_devices(deck_path), read_operating_point(deck.operating_point));
    figure("worst_vce_v", stress.worst_vce);
    figure("worst_vds_v", stress.worst_vds);
    std::cout << "highest VCE in " << stress.vce_device << " and highest VDS in " << stress.vds_device << " of "
              << stress.bipolar_count << " npn and " << stress.mos_count << " MOS devices\n";
    std::cout << "compared " << words.size() << " words from " << window_start * 1e9 << " ns to "
              << window_stop * 1e9 << " ns, latch input " << delay.delay * 1e12 << " ps behind the source\n";

    if (!options.keep)
        std::remove(deck.waveforms.c_str());

    // fewer edge samples would hide an edge clock a bit away from its place
    if (alignment.edge_bits < 100) {
        std::cerr << "Error: only " << alignment.edge_bits << " edge bits compared, 100 needed\n";
        return 1;
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& failure) {
        std::cerr << "Error: " << failure.what() << '\n';
        return 1;
    }
}
