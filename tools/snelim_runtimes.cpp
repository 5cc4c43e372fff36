// Run times of every bench run that signoff left under a spec folder, as a Markdown table.
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

struct Run {
    double minutes = 0;
    double child_cpu_minutes = -1;
};

double minutes_between(fs::file_time_type start, fs::file_time_type end)
{
    return std::chrono::duration<double>(end - start).count() / 60.0;
}

// "fit_cpu_minutes = X" and "ngspice_cpu_minutes = X" as printed by the lane program for its ngspice runs
double printed_cpu(const fs::path& log)
{
    std::ifstream in(log);
    std::string line;
    double value = -1;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string name, equals;
        double number;
        if (words >> name >> equals >> number && equals == "=" &&
            (name == "fit_cpu_minutes" || name == "ngspice_cpu_minutes"))
            value = std::max(value, 0.0) + number;
    }
    return value;
}

// A run folder holds NAME.log.cmd, written at the start, and NAME.log, written to the end.
bool read_run(const fs::path& folder, Run& run)
{
    for (const auto& entry : fs::directory_iterator(folder)) {
        const std::string name = entry.path().filename().string();
        const std::string suffix = ".log.cmd";
        if (name.size() <= suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        fs::path log = folder / name.substr(0, name.size() - 4);
        if (!fs::exists(log))
            throw std::runtime_error("run started but wrote no log: " + log.string());
        run.minutes = minutes_between(fs::last_write_time(entry.path()), fs::last_write_time(log));
        run.child_cpu_minutes = printed_cpu(log);
        return true;
    }
    return false;
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: snelim_runtimes SPEC_FOLDER\n";
        return 2;
    }
    try {
        const fs::path spec = argv[1];
        if (!fs::is_directory(spec))
            throw std::runtime_error("no folder " + spec.string());

        // bench -> corner -> runs (samples add up)
        std::map<std::string, std::map<std::string, std::vector<Run>>> table;
        for (const auto& bench : fs::directory_iterator(spec)) {
            if (!bench.is_directory())
                continue;
            for (const auto& corner : fs::directory_iterator(bench.path())) {
                Run run;
                if (!corner.is_directory() || !read_run(corner.path(), run))
                    continue;
                std::string name = corner.path().filename().string();
                std::string where = name.substr(0, name.find("_sample_"));
                table[bench.path().filename().string()][where].push_back(run);
            }
        }
        if (table.empty())
            throw std::runtime_error("no bench run found under " + spec.string());

        std::cout << "| Bench | Corner | Runs | Minutes, start to end | ngspice CPU minutes printed by the bench |\n"
                  << "|---|---|---|---|---|\n";
        for (const auto& [bench, corners] : table)
            for (const auto& [corner, runs] : corners) {
                double minutes = 0, cpu = 0;
                bool has_cpu = false;
                for (const Run& run : runs) {
                    minutes += run.minutes;
                    if (run.child_cpu_minutes >= 0) {
                        cpu += run.child_cpu_minutes;
                        has_cpu = true;
                    }
                }
                char cpu_text[32] = "";
                if (has_cpu)
                    std::snprintf(cpu_text, sizeof cpu_text, "%.2f", cpu);
                char line[256];
                std::snprintf(line, sizeof line, "| %s | %s | %zu | %.2f | %s |\n", bench.c_str(), corner.c_str(),
                              runs.size(), minutes, cpu_text);
                std::cout << line;
            }
    } catch (const std::exception& failure) {
        std::cerr << "Error: " << failure.what() << '\n';
        return 1;
    }
    return 0;
}
