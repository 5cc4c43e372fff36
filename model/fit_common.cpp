#include "fit_parts.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fcntl.h>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace snelim {

namespace fit_parts {

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double parse_number(const std::string& field, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || errno != 0 || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": bad number '" + field + "'");
    return value;
}

double wrap(double value, double period)
{
    return value - period * std::floor(value / period);
}

double wrap_centred(double value, double period)
{
    return value - period * std::ceil(value / period - 0.5);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void require(bool ok, const std::string& what)
{
    if (!ok)
        throw std::runtime_error("fit outside its sanity bounds: " + what);
}

void record(FitResult& result, const std::string& name, double value)
{
    result.figures.push_back({name, value});
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

// Runs

Run deck_run(const std::string& name, const std::string& deck, bool judges_own_points)
{
    Run run;
    run.name = name;
    run.deck = deck;
    run.judges_own_points = judges_own_points;
    return run;
}

namespace {

double now()
{
    struct timespec clock {};
    clock_gettime(CLOCK_MONOTONIC, &clock);
    return clock.tv_sec + 1e-9 * clock.tv_nsec;
}

void start_ngspice(const FitSetup& setup, Run& run)
{
    const std::string deck_path = setup.dir + "/" + run.name + ".sp";
    const std::string log_path = setup.dir + "/" + run.name + ".log";
    write_text(deck_path, run.deck);
    run.started = now();
    run.pid = fork();
    if (run.pid < 0)
        throw std::runtime_error("cannot start ngspice for " + run.name);
    if (run.pid == 0) {
        int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || chdir(setup.dir.c_str()) != 0)
            _exit(127);
        dup2(log, 1);
        dup2(log, 2);
        execlp("ngspice", "ngspice", "-b", deck_path.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
}

// A run whose deck marks every point it solved (the DAC sweep) may carry ngspice's errors for the points
// it could not solve; every other run must be clean.
std::string judge(const Run& run, const FitSetup& setup, int status)
{
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        return "ngspice failed on " + run.name + ", see " + setup.dir + "/" + run.name + ".log";
    if (run.judges_own_points)
        return "";
    std::ifstream log(setup.dir + "/" + run.name + ".log");
    if (!log)
        return "no log of " + run.name;
    std::string line;
    while (std::getline(log, line)) {
        std::string lower = lowercase(line);
        if ((lower.find("error") != std::string::npos && lower.find("error(s)") == std::string::npos) ||
            lower.find("timestep too small") != std::string::npos || lower.find("aborted") != std::string::npos)
            return run.name + ": ngspice reported '" + line + "'";
    }
    return "";
}

}

void run_decks(const FitSetup& setup, std::vector<Run>& runs)
{
    std::map<pid_t, Run*> running;
    std::string failure;
    std::size_t next = 0;
    while (true) {
        while (failure.empty() && next < runs.size() && static_cast<int>(running.size()) < std::max(1, setup.parallel)) {
            start_ngspice(setup, runs[next]);
            running[runs[next].pid] = &runs[next];
            ++next;
        }
        if (running.empty())
            break;
        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0) {
            if (errno == EINTR)
                continue;
            throw std::runtime_error("lost the ngspice runs of the fit");
        }
        auto found = running.find(pid);
        if (found == running.end())
            continue;
        Run& run = *found->second;
        running.erase(found);
        run.wall = now() - run.started;
        run.cpu = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
        std::string problem = judge(run, setup, status);
        if (!problem.empty() && failure.empty()) {
            failure = problem;
            for (const auto& [other, _] : running)
                kill(other, SIGTERM);
        }
    }
    if (!failure.empty())
        throw std::runtime_error(failure);
}

std::string preamble(const FitSetup& setup, const std::string& title, const std::string& parent,
                     const std::string& cells)
{
    std::ostringstream out;
    out << "* " << title << "\n.include " << setup.header << "\n.include " << (cells.empty() ? setup.cells : cells)
        << "\n";
    if (!parent.empty())
        out << ".include " << setup.root << "/netlist/" << parent << "\n";
    out << '\n';
    return out.str();
}

}

using namespace fit_parts;

// Tables

const std::vector<double>& Table::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), lowercase(name));
    if (found == names.end())
        throw std::runtime_error("table has no column " + name);
    return columns[found - names.begin()];
}

Table read_table(const std::string& path, const std::vector<std::string>& required)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot open table " + path);
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (text.empty())
        throw std::runtime_error("empty table " + path);
    if (text.back() != '\n')
        throw std::runtime_error("table " + path + " is cut inside its last line");

    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    Table table;
    std::istringstream header(line);
    std::string name;
    while (header >> name)
        table.names.push_back(lowercase(name));
    if (table.names.size() < 2)
        throw std::runtime_error("table " + path + " has no header of at least two names");
    for (const std::string& wanted : required)
        if (std::find(table.names.begin(), table.names.end(), lowercase(wanted)) == table.names.end())
            throw std::runtime_error("table " + path + " has no column " + wanted);
    table.columns.resize(table.names.size());

    std::size_t row = 1;
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<double> values;
        std::string field;
        while (fields >> field)
            values.push_back(parse_number(field, path + " row " + std::to_string(row)));
        if (values.empty())
            continue;
        if (values.size() != table.names.size())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": " + std::to_string(values.size()) +
                                     " fields, expected " + std::to_string(table.names.size()));
        if (table.rows() > 0 && values[0] <= table.columns[0].back())
            throw std::runtime_error(path + " row " + std::to_string(row) + ": scale does not rise");
        for (std::size_t c = 0; c < values.size(); ++c)
            table.columns[c].push_back(values[c]);
    }
    if (table.rows() < 2)
        throw std::runtime_error("table " + path + " holds fewer than two rows");
    return table;
}

std::vector<std::vector<double>> read_tagged(const std::string& path, const std::string& tag, std::size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open log " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first != tag)
            continue;
        std::vector<double> values;
        std::string word;
        while (words >> word)
            values.push_back(parse_number(word, path + ": " + tag));
        if (values.size() != fields)
            throw std::runtime_error(path + ": '" + line + "' has " + std::to_string(values.size()) +
                                     " values, expected " + std::to_string(fields));
        rows.push_back(values);
    }
    return rows;
}

double table_lookup(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.size() < 2)
        throw std::invalid_argument("table_lookup: bad table");
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double t = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + t * (y[i] - y[i - 1]);
}

}
