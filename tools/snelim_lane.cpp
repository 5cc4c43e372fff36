// Transistor lane bench: PRBS7 through channel and lane, words compared with the model.
#include "bitmap.hpp"
#include "compare.hpp"
#include "deck.hpp"
#include "devices.hpp"
#include "energy.hpp"
#include "heating.hpp"
#include "model_bench.hpp"
#include "eye.hpp"
#include "latches.hpp"
#include "prbs.hpp"
#include "sampling.hpp"
#include "settle.hpp"
#include "stress.hpp"
#include "wave.hpp"
#include "window.hpp"
#include "word_clock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <map>
#include <string>
#include <set>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace snelim;

namespace {

struct Options {
    bool deck_only = false;
    bool keep = false;
    bool reuse = false;
    bool model_only = false;
    bool self_heating = false;
    bool start_deck = true;
    bool start_given = false;
    int pi_code = -1;
    int dac = -1;
    int bits = 0;  // by corner, below
    int runs = 0;
    int fit_jobs = 3;
    double profile = 0;   // ns
    double progress = 0;  // ns between progress lines, 4 unless given
    LaneDeck deck;
};

const char* usage =
    "usage: snelim_lane [--model-only] [--fit-jobs N] [--deck-only] [--pi-code N] [--dac N] [--bits N] [--runs N]\n"
    "                   [--profile NS] [--keep] [--reuse] [--method gear|trap] [--no-divider-state]\n"
    "                   [--progress NS] [--start-deck | --power-up | --nodesets-only] [--bias-hold NS]\n"
    "                   [--supply-ramp NS] [--self-heating]\n"
    "Options in the environment variable SNELIM_LANE_OPTIONS come after those on the command line.\n";

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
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
    std::vector<std::string> args(argv + 1, argv + argc);
    if (const char* extra = std::getenv("SNELIM_LANE_OPTIONS")) {
        std::istringstream words(extra);
        std::string word;
        while (words >> word)
            args.push_back(word);
        std::cout << "options from SNELIM_LANE_OPTIONS: " << extra << '\n';
    }

    Options options;
    options.deck.operating_point = true;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size())
                throw std::runtime_error(arg + " needs a value");
            return args[++i];
        };
        if (arg == "--deck-only")
            options.deck_only = true;
        else if (arg == "--keep")
            options.keep = true;
        else if (arg == "--reuse")
            options.reuse = true;
        else if (arg == "--no-divider-state")
            options.deck.divider_nodesets = false;
        else if (arg == "--power-up")
            options.start_deck = options.deck.operating_point = false, options.start_given = true;
        else if (arg == "--nodesets-only")
            options.start_deck = false, options.deck.operating_point = true, options.start_given = true;
        else if (arg == "--start-deck")
            options.start_deck = options.deck.operating_point = options.start_given = true;

        else if (arg == "--bias-hold")
            options.deck.bias_hold = std::stod(value()) * 1e-9;
        else if (arg == "--supply-ramp")
            options.deck.supply_ramp = std::stod(value()) * 1e-9;
        else if (arg == "--self-heating")
            options.self_heating = true;
        else if (arg == "--model-only")
            options.model_only = true;
        else if (arg == "--pi-code")
            options.pi_code = integer(value());
        else if (arg == "--dac")
            options.dac = integer(value());
        else if (arg == "--bits")
            options.bits = integer(value());
        else if (arg == "--runs")
            options.runs = integer(value());
        else if (arg == "--fit-jobs")
            options.fit_jobs = integer(value());
        else if (arg == "--profile")
            options.profile = std::stod(value());
        else if (arg == "--progress")
            options.progress = std::stod(value());
        else if (arg == "--method")
            options.deck.method = value();
        else if (arg == "--help" || arg == "-h") {
            std::cout << usage;
            std::exit(0);
        } else {
            throw std::runtime_error("unknown option " + arg + "\n" + usage);
        }
    }
    if (options.deck.method != "gear" && options.deck.method != "trap")
        throw std::runtime_error("method must be gear or trap");
    if (options.bits != 0 && (options.bits < 100 || options.bits > 5000))
        throw std::runtime_error("--bits must lie in 100..5000");
    if (options.fit_jobs < 1 || options.fit_jobs > 8)
        throw std::runtime_error("--fit-jobs must lie in 1..8");
    if (options.runs != 0 && (options.runs < 1 || options.runs > 3))
        throw std::runtime_error("--runs must lie in 1..3");
    if (options.profile != 0 && (options.profile < 1 || options.profile > 20))
        throw std::runtime_error("--profile must lie in 1..20 ns");
    if (options.deck.supply_ramp < 0.1e-9 || options.deck.supply_ramp > 2e-9)
        throw std::runtime_error("--supply-ramp must lie in 0.1..2 ns");
    if (options.progress < 0 || options.progress > 100)
        throw std::runtime_error("--progress must lie in 0..100 ns");
    return options;
}

void check_log(const std::string& log_path);
void figure(const char* name, double value);

// rx_bias alone at this corner: the levels that the reference pin, the bias net and the nets inside
// rx_bias start from in the lane, named as the lane names them.
std::vector<std::pair<std::string, std::string>> bias_operating_point(const std::string& dir, const std::string& header,
                                                                      const std::string& cells)
{
    const std::string deck_path = dir + "/bias_op.sp";
    const std::string log_path = dir + "/bias_op.log";
    const std::string raw_path = dir + "/bias_op.raw";
    {
        std::ofstream deck(deck_path);
        deck << "* rx_bias operating point\n"
             << ".include " << header << "\n.include " << cells << "\n"
             << "Vcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\n"
             << "Xbias iref bias vcc vdd 0 rx_bias\n"
             << "* core toward its running state\n"
             << ".nodeset v(xbias.vb)=0.76 v(xbias.pg)=0.6 v(xbias.e2)=0.055 v(xbias.k)=0.7 v(iref)=0.09 v(bias)=0.45\n"
             << ".control\nset num_threads=1\nop\nset filetype=ascii\nwrite " << raw_path << "\nquit\n.endc\n.end\n";
        if (!deck)
            throw std::runtime_error("cannot write " + deck_path);
    }
    std::remove(raw_path.c_str());
    std::string command = "ngspice -b '" + deck_path + "' > '" + log_path + "' 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on the bias operating point, see " + log_path);
    check_log(log_path);

    // Nets of the block itself; device-internal and kit-internal nodes follow from them.
    std::vector<std::pair<std::string, std::string>> levels;
    for (const auto& [name, value] : read_operating_point(raw_path)) {
        std::string net;
        if (name == "iref")
            net = "iref";
        else if (name == "bias")
            net = "xrx.bias";
        else if (name.rfind("xbias.", 0) == 0 && name.find_first_of(".#:", 6) == std::string::npos)
            net = "xrx." + name;
        else
            continue;
        if (value < 0 || value > 3)
            throw std::runtime_error("bias operating point: " + name + " at " + std::to_string(value) + " V");
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", value);
        levels.push_back({net, text});
    }
    if (levels.size() < 3 || std::none_of(levels.begin(), levels.end(), [](const auto& level) {
            return level.first == "xrx.bias";
        }))
        throw std::runtime_error("bias operating point: no level for the bias net, see " + log_path);
    return levels;
}

struct SettledLevels {
    std::vector<std::pair<std::string, std::string>> high;
    std::vector<std::pair<std::string, std::string>> low;
};

// The start deck of this bench run: the lane settled with its sources standing still, whose node voltages
// every run's operating point starts from, by the run's first bit.
SettledLevels settled_levels(const std::string& dir, const LaneDeck& base)
{
    const std::string start_dir = dir + "/start";
    mkdir(start_dir.c_str(), 0755);
    LaneDeck deck = base;
    deck.start_high_file = start_dir + "/levels_high.txt";
    deck.start_low_file = start_dir + "/levels_low.txt";
    std::remove(deck.start_high_file.c_str());
    std::remove(deck.start_low_file.c_str());
    {
        std::ofstream file(start_dir + "/start.sp");
        file << start_deck(deck, prbs7(static_cast<std::size_t>(deck.bits)));
        if (!file)
            throw std::runtime_error("cannot write " + start_dir + "/start.sp");
    }
    std::string command = "cd '" + start_dir + "' && ngspice -b start.sp > start.log 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on the start deck, see " + start_dir + "/start.log");
    check_log(start_dir + "/start.log");
    SettledLevels levels{read_node_levels(deck.start_high_file), read_node_levels(deck.start_low_file)};

    std::ifstream log(start_dir + "/start.log");
    std::string line;
    double cpu = -1;
    while (std::getline(log, line))
        if (line.rfind("Total analysis time (seconds) = ", 0) == 0)
            cpu = std::stod(line.substr(32));
    figure("start_deck_cpu_s", cpu);
    std::printf("start deck settled %zu nets\n", levels.high.size());
    std::fflush(stdout);
    return levels;
}

// The lane counts as settled once the window averages of the bias net and of the latch-input
// common mode stay within a millivolt of their values at the end of the run.
constexpr double settle_tolerance = 1e-3;
constexpr double settle_window = 0.4e-9;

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

struct RunCost {
    double cpu_seconds = 0;
    double transient_seconds = 0;
    double load_seconds = 0;
    double factor_seconds = 0;
    double solve_seconds = 0;
    long points = 0;
    long iterations = 0;
};

// ngspice's rusage lines in a run log.
RunCost run_cost(const std::string& log_path)
{
    std::ifstream log(log_path);
    RunCost cost;
    std::map<std::string, double*> seconds{{"Total analysis time (seconds)", &cost.cpu_seconds},
                                           {"Transient analysis time", &cost.transient_seconds},
                                           {"Transient load time", &cost.load_seconds},
                                           {"Transient factor time", &cost.factor_seconds},
                                           {"Transient solve time", &cost.solve_seconds}};
    std::map<std::string, long*> counts{{"Transient timepoints", &cost.points},
                                        {"Transient iterations", &cost.iterations}};
    std::set<std::string> found;
    std::string line;
    while (std::getline(log, line)) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        std::string key = line.substr(0, equals);
        std::string value = line.substr(equals + 3);
        if (seconds.count(key))
            *seconds[key] = std::stod(value), found.insert(key);
        else if (counts.count(key))
            *counts[key] = std::stol(value), found.insert(key);
    }
    if (found.size() != seconds.size() + counts.size())
        throw std::runtime_error("no rusage figures in " + log_path);
    return cost;
}

// ngspice 45 exits with status 0 after an aborted transient, so the log is read as well.
void check_log(const std::string& log_path)
{
    std::ifstream log(log_path);
    if (!log)
        throw std::runtime_error("no ngspice log " + log_path);
    std::string line;
    while (std::getline(log, line))
        if (line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos ||
            line.find("Error") != std::string::npos)
            throw std::runtime_error("ngspice failed (" + line + "), see " + log_path);
}

struct Progress {
    std::string name;
    std::string file;
    double stop = 0;
    std::streamoff read = 0;
    double simulated = 0;
};

// New progress lines of a run: "progress_s = T" from the deck, then the CPU seconds from its rusage.
// A line is printed for each pair, and a half-written pair waits for the next look.
void report_progress(Progress& run)
{
    std::ifstream file(run.file);
    if (!file)
        return;
    file.seekg(run.read);
    std::string line;
    std::streamoff at = run.read;
    double simulated = -1;
    while (std::getline(file, line)) {
        if (file.eof())
            break;
        at = file.tellg();
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        const std::string key = line.substr(0, equals);
        double value = std::strtod(line.c_str() + equals + 3, nullptr);
        if (key == "progress_s") {
            simulated = value;
        } else if (key == "Total analysis time (seconds)" && simulated >= 0) {
            std::printf("%s: %.1f of %.1f ns, %.1f CPU minutes\n", run.name.c_str(), simulated * 1e9,
                        run.stop * 1e9, value / 60);
            std::fflush(stdout);
            run.simulated = simulated;
            run.read = at;
            simulated = -1;
        }
    }
}

std::string simulation_command(const std::string& dir)
{
    return "cd '" + dir + "' && ngspice -b lane.sp > lane.log 2>&1";
}

// One ngspice process a run, side by side, each in its own folder. While they run, each run's
// progress file is read every few seconds and every new line is printed.
std::vector<int> run_side_by_side(const std::vector<std::string>& commands, std::vector<Progress> progress)
{
    std::vector<pid_t> children;
    for (const std::string& command : commands) {
        pid_t child = fork();
        if (child < 0)
            throw std::runtime_error("cannot start ngspice");
        if (child == 0) {
            execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char*>(nullptr));
            _exit(127);
        }
        children.push_back(child);
    }
    std::vector<int> status(children.size(), -1);
    std::size_t running = children.size();
    while (running > 0) {
        sleep(2);
        for (Progress& run : progress)
            report_progress(run);
        for (std::size_t k = 0; k < children.size(); ++k) {
            if (status[k] >= 0)
                continue;
            int code = 0;
            pid_t done = waitpid(children[k], &code, WNOHANG);
            if (done < 0)
                throw std::runtime_error("lost an ngspice process");
            if (done == 0)
                continue;
            status[k] = WIFEXITED(code) ? WEXITSTATUS(code) : 128;
            --running;
        }
    }
    for (Progress& run : progress)
        report_progress(run);
    return status;
}

// Earliest and latest change of any d or e output after each rising wclk, up to the next one.
std::pair<double, double> output_change_window(const Wave& wave, double from, double vdd)
{
    const std::vector<double>& clock = wave.column(vectors::word_clock);
    std::vector<double> rising = crossings(wave.time(), clock, 0.5 * vdd, +1, from, wave.stop());
    if (rising.size() < 2)
        throw std::runtime_error("fewer than two rising wclk edges after the settle instant");
    double earliest = 1, latest = -1;
    for (int i = 0; i < word_bits; ++i)
        for (const std::string& name : {vectors::data(i), vectors::edge(i)}) {
            const std::vector<double>& output = wave.column(name);
            for (std::size_t k = 0; k + 1 < rising.size(); ++k)
                for (int direction : {+1, -1})
                    for (double change : crossings(wave.time(), output, 0.5 * vdd, direction, rising[k], rising[k + 1])) {
                        earliest = std::min(earliest, change - rising[k]);
                        latest = std::max(latest, change - rising[k]);
                    }
        }
    if (latest < 0)
        throw std::runtime_error("no d or e output changed after the settle instant");
    return {earliest, latest};
}

struct LaneRun {
    std::string dir;
    int first_bit = 0;
    Wave wave;
    RunCost cost;
    double settle = 0;
    double compare_from = 0;
    std::string last_moving;
    std::vector<double> latch;
    Correlation delay;
    Alignment alignment;
    ClockEdges edges;
    std::vector<CapturedWord> words;
    std::vector<EyeBit> eye_bits;
    double sampling_offset = 0;
    double window_start = 0;
    double window_stop = 0;
};

// Current that the four clock pins' terminations draw from VCC, over each run's compared window and
// weighted by its length. It is part of the VCC current, and printed apart.
double clock_input_ma(const std::vector<LaneRun>& runs)
{
    double charge = 0, span = 0;
    for (const LaneRun& lane : runs) {
        const double length = lane.window_stop - lane.window_start;
        for (const std::string& current : vectors::clock_currents)
            charge += time_average(lane.wave.time(), lane.wave.column(current), lane.window_start, lane.window_stop) *
                      length;
        span += length;
    }
    return charge / span * 1e3;
}

// Largest npn13G2 dissipation an emitter unit over the last part of every run, and that device's
// warm-up from the kit's thermal resistance. The lane runs with selft=0, so the warm-up is what
// self-heating would add at that dissipation.
void report_heating(const std::vector<LaneRun>& runs, const std::vector<Device>& devices)
{
    const ThermalResistance thermal =
        kit_thermal_resistance(environment("PDK_ROOT") + "/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib");

    Heating hottest;
    for (const LaneRun& lane : runs) {
        Heating run = hottest_emitter(devices, read_dissipation(lane.dir + "/dissipation.txt"), thermal);
        if (run.watts_per_emitter > hottest.watts_per_emitter)
            hottest = run;
    }
    figure("npn_peak_mw_per_emitter", hottest.watts_per_emitter * 1e3);
    figure("npn_peak_warm_up_k", hottest.warm_up);
    std::printf("largest npn13G2 dissipation an emitter unit in %s (Nx=%g, %.3f mW, rth %.0f K/W)\n",
                hottest.device.c_str(), hottest.emitters, hottest.watts * 1e3, thermal.at(hottest.emitters));
    std::fflush(stdout);
}

// Registers against their codes. A run starts with every register that its start held one code off, and
// the first rising wclk must load them. The settle instant is never earlier than the second rising wclk,
// from which every register must stand at its code.
RegisterLoad check_register_load(LaneRun& lane, const LaneDeck& deck, double vdd)
{
    const Wave& wave = lane.wave;

    // Under a power-up, wclk crosses mid-rail with a rising VDD, and that is no clock edge.
    const double from = deck.operating_point ? wave.start() : 1.5 * deck.supply_ramp;
    std::vector<double> rising = crossings(wave.time(), wave.column(vectors::word_clock), 0.5 * vdd, +1, from,
                                           wave.stop());
    std::vector<RegisterTrace> traces;
    for (const auto& [net, high] : register_outputs(deck))
        traces.push_back({net, &wave.column("v(" + net + ")"), high});
    RegisterLoad load = register_load(wave.time(), traces, rising, vdd);

    // Every register that the start held off must have been found off, or its load went untested.
    const auto trained = register_outputs(deck);
    const auto held = held_register_outputs(deck);
    if (deck.held_dac >= 0 || deck.held_pi_code >= 0)
        for (std::size_t k = 0; k < trained.size(); ++k)
            if (held[k].second != trained[k].second &&
                std::find(load.started_off.begin(), load.started_off.end(), trained[k].first) == load.started_off.end())
                throw std::runtime_error(lane.dir + ": " + trained[k].first +
                                         " stood at its code before the first wclk, so its load went untested");

    std::cout << lane.dir << ": first rising wclk at " << rising[0] * 1e9 << " ns, ";
    if (load.started_off.empty())
        std::cout << "every register stood at its code";
    else
        std::cout << load.started_off.size() << " registers off their codes, the last (" << load.last
                  << ") loaded at " << load.instant * 1e9 << " ns";
    std::cout << ", every register at its code from " << rising[1] * 1e9 << " ns\n";

    if (rising[1] > lane.settle) {
        lane.settle = rising[1];
        lane.last_moving = "second rising wclk";
    }
    return load;
}

// Least time from a d or e change to the falling wclk that captures it, and from there to the next change,
// over every word that the run captured from its compare start.
OutputTiming capture_timing(const LaneRun& lane, double vdd)
{
    const Wave& wave = lane.wave;
    std::vector<double> falling = crossings(wave.time(), wave.column(vectors::word_clock), 0.5 * vdd, -1,
                                            wave.start(), wave.stop());
    std::vector<NamedTrace> outputs;
    for (int i = 0; i < word_bits; ++i)
        for (const std::string& name : {vectors::data(i), vectors::edge(i)})
            outputs.push_back({name, &wave.column(name)});
    std::vector<double> captures;
    for (const CapturedWord& word : lane.words)
        captures.push_back(word.capture_time);
    return output_timing(wave.time(), outputs, falling, captures, vdd);
}

// Bits that a held power-up loses to its start, the pipeline fill and the word in flight at its end, and one
// word more for where the word boundary falls. With the static registers, runs of 256 bits at typical
// settled at 5.5 ns and compared 3 words, from 10.3 to 19.8 ns.
constexpr int power_up_fill_bits = 192;

// From the operating point the first compared word is the fourth captured after the settle instant, the
// second rising wclk, and the last compared word must be captured inside the run. A typical run of 256 bits
// whose second rising wclk came at 4.72 ns compared four words, the last captured at 25.53 ns. The second
// rising wclk can come as late as 64 bits in, and each capture is 16 bits after its rising edge, so a run of
// N words needs 64 + 16 + (2 + N) 32 bits, and we add 8 bits of margin.
constexpr int operating_point_fill_bits = 64 + 16 + 2 * word_bits + 8;

// Compared data bits that every run must reach, by corner. The budget asks for 254 at every corner.
int least_bits_a_run(const std::string& corner)
{
    return corner == "fast" ? 85 : 127;
}

// Runs and bits by corner, where the command line leaves them open: two runs of four compared words at
// typical and slow, three of three at fast.
Options with_corner_defaults(Options given)
{
    const std::string corner = environment("SIGNOFF_CORNER");
    const bool fast = corner == "fast";

    // Every corner takes the held power-up. At slow the operating point from the start deck's levels made
    // no progress in 10 CPU minutes. With every register held one code off, the fast operating point failed
    // Newton and both gmin steppings and source stepping landed with the registers at their codes, and the
    // typical one failed as a transient operating point once the make-before-break DAC was in.
    if (!given.start_given)
        given.start_deck = given.deck.operating_point = false;

    const bool short_runs = fast && given.deck.operating_point;
    if (given.runs == 0)
        given.runs = short_runs ? 3 : 2;
    const int fill = given.deck.operating_point ? operating_point_fill_bits : power_up_fill_bits;
    if (given.bits == 0)
        given.bits = fill + (short_runs ? 3 : 4) * word_bits;
    return given;
}

// A short lane at the given codes whose cost ngspice breaks down by rusage all. It runs without
// progress lines, because every pause of the transient adds to its cost.
int profile(const LaneDeck& base, double nanoseconds, const std::string& dir)
{
    LaneDeck deck = base;
    deck.bits = static_cast<int>(std::lround(nanoseconds * 1e-9 / unit_interval));
    const std::string run_dir = dir + "/profile";
    mkdir(run_dir.c_str(), 0755);
    deck.waveforms = run_dir + "/lane_tran.dat";
    deck.stress_window = run_dir + "/stress_window.raw";
    {
        std::ofstream file(run_dir + "/lane.sp");
        file << lane_deck(deck, prbs7(static_cast<std::size_t>(deck.bits)));
        if (!file)
            throw std::runtime_error("cannot write " + run_dir + "/lane.sp");
    }
    std::vector<int> status = run_side_by_side({simulation_command(run_dir)}, {});
    if (status[0] != 0)
        throw std::runtime_error("ngspice failed, see " + run_dir + "/lane.log");
    check_log(run_dir + "/lane.log");

    RunCost cost = run_cost(run_dir + "/lane.log");
    const double simulated_ns = deck.bits * unit_interval * 1e9;
    figure("profile_ns", simulated_ns);
    figure("profile_cpu_s", cost.cpu_seconds);
    figure("profile_outside_transient_cpu_s", cost.cpu_seconds - cost.transient_seconds);
    figure("profile_transient_cpu_s", cost.transient_seconds);
    figure("profile_load_cpu_s", cost.load_seconds);
    figure("profile_load_pct", 100 * cost.load_seconds / cost.transient_seconds);
    figure("profile_factor_cpu_s", cost.factor_seconds);
    figure("profile_solve_cpu_s", cost.solve_seconds);
    figure("profile_time_points", static_cast<double>(cost.points));
    figure("profile_iterations", static_cast<double>(cost.iterations));
    figure("profile_iterations_per_point", static_cast<double>(cost.iterations) / cost.points);
    figure("profile_cpu_s_per_ns", cost.transient_seconds / simulated_ns);
    std::remove(deck.waveforms.c_str());
    std::remove(deck.stress_window.c_str());
    return 0;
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
    const std::string corner = environment("SIGNOFF_CORNER");

    // codes trained by the logic on the link model, fitted at this corner; a profile takes fixed ones
    int dac = options.dac, pi_code = options.pi_code;
    if (options.profile > 0) {
        dac = dac < 0 ? 64 : dac;
        pi_code = pi_code < 0 ? 15 : pi_code;
    }
    double model_eye_mv = -1;
    if (dac < 0 || pi_code < 0 || options.model_only) {
        ModelBench model = run_model_bench(root, options.fit_jobs);
        if (options.model_only)
            return 0;
        if (!model.training.reached_run)
            throw std::runtime_error("the logic did not train on the model, so the lane has no codes to run");
        if (dac < 0)
            dac = model.training.dac;
        if (pi_code < 0)
            pi_code = model.training.data_code;
        model_eye_mv = model.eye.height * 1e3;
        std::printf("lane runs with the trained codes: dac %d, data code %d\n", dac, pi_code);
        std::fflush(stdout);
    }

    // deck
    LaneDeck deck = options.deck;
    deck.header = environment("SIGNOFF_HEADER");
    deck.cells = options.self_heating ? environment("SIGNOFF_NETLIST")
                                      : without_self_heating(environment("SIGNOFF_NETLIST"), dir + "/cells_lane.spice");
    deck.lane_top = root + "/netlist/snelim_rx.spice";
    deck.channel = root + "/build/model/channel.spice";
    deck.dac = dac;
    deck.pi_code = pi_code;
    deck.bits = options.bits;

    std::vector<int> pattern = prbs7(prbs7_period);

    // Nodes of every kit device, for the stress figures. The device list comes from a deck
    // without them, which holds the same circuit.
    const std::string devices_path = dir + "/lane_devices.sp";
    {
        std::ofstream file(devices_path);
        file << lane_deck(deck, prbs7(static_cast<std::size_t>(deck.bits)));
        if (!file)
            throw std::runtime_error("cannot write " + devices_path);
    }
    std::vector<Device> devices = kit_devices(devices_path);
    {
        std::set<std::string> nodes;
        for (const Device& device : devices)
            for (std::size_t k : {0, 1, 2})
                if (device.nodes.size() > k && device.nodes[k] != "0")
                    nodes.insert(device.nodes[k]);
        deck.stress_nodes.assign(nodes.begin(), nodes.end());
        for (const Device& device : devices)
            if (device.model == "npn13g2")
                deck.heat_devices.push_back(device.path);
    }

    SettledLevels settled;
    // Every start but the nodesets alone holds the registers one code off, so that the first wclk loads them.
    if (options.start_deck || !deck.operating_point) {
        deck.held_pi_code = interior_neighbour(pi_code);
        deck.held_dac = dac_neighbour(dac);
        std::printf("the start holds the registers at dac %d, data code %d and edge code %d\n", deck.held_dac,
                    deck.held_pi_code, edge_code(deck.held_pi_code));
    }

    if (deck.operating_point && options.start_deck) {
        deck.bias_start = bias_operating_point(dir, deck.header, deck.cells);
        settled = settled_levels(dir, deck);
        deck.start_levels = settled.high;
    } else if (deck.operating_point) {
        // Every latch that holds at t=0 is bistable at dc, so each one is pointed to a state.
        NodeLevels decided = register_levels(deck);
        if (deck.divider_nodesets)
            decided.insert(decided.end(), deck.divider_state.begin(), deck.divider_state.end());
        deck.loop_states = latch_states(devices, decided, "0", "vdd_rail");
        std::printf("operating point pointed to the codes and to a state of %zu latch nodes\n",
                    deck.loop_states.size());
    } else if (!options.reuse && !options.deck_only) {
        deck.bias_start = bias_operating_point(dir, deck.header, deck.cells);
    } else {
        deck.bias_start = {{"iref", "0.04"}, {"xrx.bias", "0.44"}, {"xrx.xbias.pg", "0.6"}};
    }

    if (options.profile > 0)
        return profile(deck, options.profile, dir);

    // Each run sends PRBS7 from its own first bit, spread over the pattern.
    std::vector<LaneRun> runs(static_cast<std::size_t>(options.runs));
    std::vector<std::string> commands;
    std::vector<Progress> progress;
    for (int k = 0; k < options.runs; ++k) {
        LaneRun& lane = runs[k];
        lane.dir = dir + "/run" + std::to_string(k + 1);
        lane.first_bit = k * (prbs7_period / options.runs);
        mkdir(lane.dir.c_str(), 0755);
        std::vector<int> sent;
        for (int m = 0; m < options.bits; ++m)
            sent.push_back(pattern_bit(pattern, lane.first_bit + m));
        LaneDeck run_deck = deck;
        if (!settled.high.empty())
            run_deck.start_levels = sent[0] ? settled.high : settled.low;
        run_deck.progress = "progress.txt";
        if (options.progress > 0)
            run_deck.progress_step = options.progress * 1e-9;
        run_deck.waveforms = lane.dir + "/lane_tran.dat";
        run_deck.stress_window = lane.dir + "/stress_window.raw";
        run_deck.dissipation = lane.dir + "/dissipation.txt";
        const std::string deck_path = lane.dir + "/lane.sp";
        if (!options.reuse) {
            std::ofstream file(deck_path);
            file << lane_deck(run_deck, sent);
            if (!file)
                throw std::runtime_error("cannot write " + deck_path);
            std::remove(run_deck.waveforms.c_str());
            std::remove(run_deck.stress_window.c_str());
            std::remove(run_deck.dissipation.c_str());
            std::remove((lane.dir + "/progress.txt").c_str());
        }
        commands.push_back(simulation_command(lane.dir));
        progress.push_back({"run" + std::to_string(k + 1), lane.dir + "/progress.txt", options.bits * unit_interval});
    }
    if (options.deck_only) {
        std::cout << "decks written to " << dir << "/run1 to run" << options.runs << '\n';
        return 0;
    }

    const double vdd = std::stod(environment("SIGNOFF_VDD"));
    const double vcc = std::stod(environment("SIGNOFF_VCC"));

    // simulation
    if (!options.reuse) {
        if (options.runs == 1)
            std::printf("one run of %d bits\n", options.bits);
        else
            std::printf("%d runs of %d bits side by side\n", options.runs, options.bits);
        std::fflush(stdout);
        std::vector<int> status = run_side_by_side(commands, progress);
        for (int k = 0; k < options.runs; ++k)
            if (status[k] != 0)
                throw std::runtime_error("ngspice failed, see " + runs[k].dir + "/lane.log");
    }
    for (const LaneRun& lane : runs)
        check_log(lane.dir + "/lane.log");

    double cpu_seconds = 0, longest = 0, transient_seconds = 0, operating_point = 0;
    long points = 0, iterations = 0;
    double simulated = 0;
    for (LaneRun& lane : runs) {
        lane.cost = run_cost(lane.dir + "/lane.log");
        cpu_seconds += lane.cost.cpu_seconds;
        transient_seconds += lane.cost.transient_seconds;
        operating_point = std::max(operating_point, lane.cost.cpu_seconds - lane.cost.transient_seconds);
        longest = std::max(longest, lane.cost.cpu_seconds);
        points += lane.cost.points;
        iterations += lane.cost.iterations;
        simulated += options.bits * unit_interval;
    }
    figure("ngspice_cpu_minutes", cpu_seconds / 60);
    figure("longest_run_cpu_minutes", longest / 60);
    figure("outside_transient_cpu_s", operating_point);
    figure("time_points", static_cast<double>(points));
    figure("iterations_per_point", static_cast<double>(iterations) / points);
    figure("cpu_s_per_ns", transient_seconds / (simulated * 1e9));

    // settling
    double settle_latest = 0, last_load = -1;
    for (LaneRun& lane : runs) {
        lane.wave = Wave::read(lane.dir + "/lane_tran.dat");
        const double stop = options.bits * unit_interval;
        if (lane.wave.stop() < stop * 0.999)
            throw std::runtime_error("transient in " + lane.dir + " ended at " + std::to_string(lane.wave.stop() * 1e9) +
                                     " ns of " + std::to_string(stop * 1e9) + " ns");
        lane.latch = lane.wave.difference(vectors::latch_p, vectors::latch_n);
        std::vector<double> latch_level;
        const std::vector<double>& p = lane.wave.column(vectors::latch_p);
        const std::vector<double>& n = lane.wave.column(vectors::latch_n);
        for (std::size_t i = 0; i < p.size(); ++i)
            latch_level.push_back(0.5 * (p[i] + n[i]));
        Settling settling = settle_instant(lane.wave.time(),
                                           {{"bias net", &lane.wave.column(vectors::bias), settle_tolerance},
                                            {"latch-input level", &latch_level, settle_tolerance}},
                                           settle_window);
        lane.settle = settling.instant;
        lane.last_moving = settling.last_moving;

        const RegisterLoad load = check_register_load(lane, deck, vdd);
        if (!load.started_off.empty())
            last_load = std::max(last_load, load.instant);
        settle_latest = std::max(settle_latest, lane.settle);
    }
    figure("settle_ns", settle_latest * 1e9);
    if (last_load > 0)
        figure("register_load_ns", last_load * 1e9);

    // Comparison. Up to the latency of the channel and the chain the latch input still shows the
    // first bit as held through the operating point, so the compared bits start two bits after it.
    int bits_compared = 0, data_errors = 0, edge_errors = 0, edge_bits = 0;
    for (LaneRun& lane : runs) {
        const Wave& wave = lane.wave;
        lane.delay = correlation_delay(wave.time(), lane.latch, pattern, lane.first_bit * -unit_interval, unit_interval,
                                       lane.settle, wave.stop(), 0.0, 4e-9, 1e-12);
        if (-lane.delay.trough > lane.delay.peak)
            std::cout << lane.dir << ": latch input looks inverted against the sent data\n";
        lane.compare_from = std::max(lane.settle, lane.delay.delay + 2 * unit_interval);
        lane.edges = data_clock(wave, lane.compare_from);
        lane.words = captured_words(wave, lane.compare_from, vdd);
        long first_bit =
            static_cast<long>(std::floor((lane.edges.rising[0] - lane.delay.delay) / unit_interval)) + lane.first_bit;
        int preferred = static_cast<int>(((first_bit % prbs7_period) + prbs7_period) % prbs7_period);
        lane.alignment = best_alignment(lane.words, lane.edges, pattern, preferred);
        bits_compared += lane.alignment.data_bits;
        data_errors += lane.alignment.data_errors;
        edge_errors += lane.alignment.edge_errors;
        edge_bits += lane.alignment.edge_bits;
        std::cout << lane.dir << ": PRBS7 from bit " << lane.first_bit << ", settled at " << lane.settle * 1e9
                  << " ns (" << lane.last_moving << " last), compared from " << lane.compare_from * 1e9
                  << " ns, divider state " << lane.alignment.state << ", " << lane.alignment.data_bits
                  << " bits with " << lane.alignment.errors() << " errors, " << lane.cost.points << " points, "
                  << lane.cost.iterations << " iterations, " << lane.cost.cpu_seconds << " s\n";
    }
    figure("bit_errors", data_errors + edge_errors);
    figure("bits_compared", bits_compared);
    figure("data_errors", data_errors);
    figure("edge_errors", edge_errors);
    figure("edge_bits_compared", edge_bits);
    figure("divider_state", runs[0].alignment.state);
    std::fflush(stdout);

    // Latch-input eye over the bits of every run. The runs are laid end to end on one time
    // axis, a microsecond apart, so that one fold takes them all.
    std::vector<double> eye_time, eye_latch;
    std::vector<EyeBit> eye_bits;
    double sampling_offset = 0;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        LaneRun& lane = runs[k];
        const double shift = static_cast<double>(k) * 1e-6;
        lane.window_start = lane.wave.stop();
        lane.window_stop = lane.wave.start();
        Sampling sampling = snelim::sampling_offset(lane.alignment, lane.edges, lane.delay.delay, lane.first_bit,
                                                    unit_interval, prbs7_period);
        sampling_offset += sampling.offset * static_cast<double>(sampling.centres.size());
        for (std::size_t i = 0; i < lane.alignment.data.size(); ++i) {
            const ComparedBit& bit = lane.alignment.data[i];
            const double sample_time = lane.edges.sample_time(bit.sample);
            eye_bits.push_back({sampling.centres[i] + shift, bit.value});
            lane.window_start = std::min(lane.window_start, sample_time);
            lane.window_stop = std::max(lane.window_stop, sample_time);
        }
        for (std::size_t i = 0; i < lane.wave.time().size(); ++i) {
            eye_time.push_back(lane.wave.time()[i] + shift);
            eye_latch.push_back(lane.latch[i]);
        }
    }
    if (eye_bits.empty())
        throw std::runtime_error("no data bit compared");
    Eye eye = fold_eye(eye_time, eye_latch, eye_bits, unit_interval, 1e-12);
    sampling_offset = sampling_offset / eye_bits.size() - eye.centre_shift / unit_interval;
    for (EyeBit& bit : eye_bits)
        bit.centre += eye.centre_shift;
    write_eye_traces(dir + "/latch_eye.dat", eye_time, eye_latch, eye_bits, unit_interval, 1e-12);
    figure("latch_eye_height_mv", eye.height * 1e3);
    figure("latch_eye_width_ui", eye.width);
    figure("sampling_offset_ui", sampling_offset);
    if (model_eye_mv > 0)
        figure("model_eye_error_pct", 100 * std::fabs(model_eye_mv - eye.height * 1e3) / (eye.height * 1e3));

    // energy, weighted by the length of each run's window
    double charge_span = 0, vcc_ma = 0, vdd_ma = 0;
    for (const LaneRun& lane : runs) {
        Energy part = supply_energy(lane.wave.time(), lane.wave.column(vectors::vcc_current),
                                    lane.wave.column(vectors::vdd_current), vcc, vdd, lane.window_start,
                                    lane.window_stop, bit_rate);
        double span = lane.window_stop - lane.window_start;
        vcc_ma += part.vcc_ma * span;
        vdd_ma += part.vdd_ma * span;
        charge_span += span;
    }
    vcc_ma /= charge_span;
    vdd_ma /= charge_span;
    double power_mw = vcc_ma * vcc + vdd_ma * vdd;
    figure("energy_pj_per_bit", power_mw * 1e-3 / bit_rate * 1e12);
    figure("vcc_ma", vcc_ma);
    figure("vdd_ma", vdd_ma);
    const double clock_ma = clock_input_ma(runs);
    figure("clock_input_ma", clock_ma);
    figure("clock_input_pj_per_bit", clock_ma * 1e-3 * vcc / bit_rate * 1e12);
    std::fflush(stdout);

    // device stress, the worst point of the last part of every run
    Stress stress;
    stress.worst_vce = stress.worst_vds = -1;
    long stress_points = 0;
    for (const LaneRun& lane : runs) {
        NodeWindow window = read_node_window(lane.dir + "/stress_window.raw", deck.stress_nodes);
        if (window.time.front() < lane.settle)
            throw std::runtime_error(lane.dir + ": the stress window starts before the lane settles");
        if (window.time.back() - window.time.front() < 3.2e-9)
            throw std::runtime_error(lane.dir + ": the stress window is shorter than one wclk period");
        std::map<std::string, double> voltages;
        for (const std::vector<double>& point : window.voltage) {
            for (std::size_t n = 0; n < deck.stress_nodes.size(); ++n)
                voltages[deck.stress_nodes[n]] = point[n];
            Stress at = device_stress(devices, voltages);
            if (at.worst_vce > stress.worst_vce)
                stress.worst_vce = at.worst_vce, stress.vce_device = at.vce_device;
            if (at.worst_vds > stress.worst_vds)
                stress.worst_vds = at.worst_vds, stress.vds_device = at.vds_device;
            stress.bipolar_count = at.bipolar_count;
            stress.mos_count = at.mos_count;
        }
        stress_points += static_cast<long>(window.time.size());
    }
    figure("worst_vce_v", stress.worst_vce);
    figure("worst_vds_v", stress.worst_vds);
    figure("worst_vds_vdd_ratio", stress.worst_vds / vdd);
    std::cout << "highest VCE in " << stress.vce_device << " and highest VDS in " << stress.vds_device << " of "
              << stress.bipolar_count << " npn and " << stress.mos_count << " MOS devices over " << stress_points
              << " points\n";

    report_heating(runs, devices);

    // output change window after the rising wclk
    double change_min = 1, change_max = -1;
    for (const LaneRun& lane : runs) {
        auto [earliest, latest] = output_change_window(lane.wave, lane.settle, vdd);
        change_min = std::min(change_min, earliest);
        change_max = std::max(change_max, latest);
    }
    figure("dout_change_min_ns", change_min * 1e9);
    figure("dout_change_max_ns", change_max * 1e9);

    OutputTiming capture{1, 1, "", "", 0};
    for (const LaneRun& lane : runs) {
        OutputTiming timing = capture_timing(lane, vdd);
        if (timing.setup < capture.setup)
            capture.setup = timing.setup, capture.setup_output = lane.dir + " " + timing.setup_output;
        if (timing.hold < capture.hold)
            capture.hold = timing.hold, capture.hold_output = lane.dir + " " + timing.hold_output;
        capture.words += timing.words;
    }
    figure("dout_setup_ns", capture.setup * 1e9);
    figure("dout_hold_ns", capture.hold * 1e9);
    std::cout << "capture timing over " << capture.words << " words: least setup at " << capture.setup_output
              << ", least hold at " << capture.hold_output << '\n';

    for (const LaneRun& lane : runs)
        std::cout << lane.dir << ": compared from " << lane.window_start * 1e9 << " ns to " << lane.window_stop * 1e9
                  << " ns, latch input " << lane.delay.delay * 1e12 << " ps behind the source\n";

    if (!options.keep)
        for (const LaneRun& lane : runs) {
            std::remove((lane.dir + "/lane_tran.dat").c_str());
            std::remove((lane.dir + "/stress_window.raw").c_str());
        }

    // fewer edge samples would hide an edge clock a bit away from its place
    int failed = 0;
    if (edge_bits < 100) {
        std::cerr << "Error: only " << edge_bits << " edge bits compared, 100 needed\n";
        failed = 1;
    }
    for (const LaneRun& lane : runs)
        if (lane.alignment.data_bits < least_bits_a_run(corner)) {
            std::cerr << "Error: " << lane.dir << " compared only " << lane.alignment.data_bits << " data bits, "
                      << least_bits_a_run(corner) << " needed in every run at this corner\n";
            failed = 1;
        }
    return failed;
}

}

int main(int argc, char** argv)
{
    try {
        return run(with_corner_defaults(parse(argc, argv)));
    } catch (const std::exception& failure) {
        std::cerr << "Error: " << failure.what() << '\n';
        return 1;
    }
}
