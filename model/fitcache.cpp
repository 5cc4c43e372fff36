#include "fitcache.hpp"

#include "params.hpp"

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

namespace snelim {

namespace {

// 64-bit FNV-1a, enough to tell one set of fit inputs from another
struct Hash {
    std::uint64_t value = 1469598103934665603ull;
    void add(const std::string& text)
    {
        for (unsigned char c : text) {
            value ^= c;
            value *= 1099511628211ull;
        }
        value ^= 0xff;
        value *= 1099511628211ull;
    }
};

std::string file_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("fit cache: cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The subcircuits of a cell netlist as a sorted set: signoff writes the lane's and the model's cells in
// different orders, and a cell that others use may stand in it twice.
std::set<std::string> subcircuits(const std::string& netlist)
{
    std::set<std::string> blocks;
    std::istringstream in(netlist);
    std::string line, block;
    bool inside = false;
    while (std::getline(in, line)) {
        std::string lower = line;
        for (char& c : lower)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (lower.rfind(".subckt", 0) == 0) {
            inside = true;
            block.clear();
        }
        if (inside)
            block += line + '\n';
        if (lower.rfind(".ends", 0) == 0 && inside) {
            blocks.insert(block);
            inside = false;
        }
    }
    if (blocks.empty())
        throw std::runtime_error("fit cache: no subcircuit in the cell netlist");
    return blocks;
}

}

std::string fit_key(const FitSetup& setup)
{
    Hash hash;
    hash.add(file_text("/proc/self/exe"));
    hash.add(file_text(setup.header));
    for (const std::string& block : subcircuits(file_text(setup.cells)))
        hash.add(block);
    std::vector<std::string> parents;
    for (const auto& entry : std::filesystem::directory_iterator(setup.root + "/netlist"))
        parents.push_back(entry.path().string());
    std::sort(parents.begin(), parents.end());
    for (const std::string& parent : parents) {
        hash.add(parent.substr(parent.rfind('/') + 1));
        hash.add(file_text(parent));
    }
    for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"}) {
        const char* value = std::getenv(name);
        hash.add(std::string(name) + "=" + (value ? value : ""));
    }
    char text[17];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash.value));
    return setup.corner + "-" + text;
}

bool fit_through_cache(const FitSetup& setup, const std::string& cache_root, const std::string& params_path,
                       const std::function<FitResult(const FitSetup&)>& fit)
{
    std::filesystem::create_directories(cache_root);
    const std::string cached = cache_root + "/" + fit_key(setup);
    const std::string lock_path = cached + ".lock";
    int lock = ::open(lock_path.c_str(), O_CREAT | O_RDWR, 0644);
    if (lock < 0 || ::flock(lock, LOCK_EX) != 0)
        throw std::runtime_error("fit cache: cannot lock " + lock_path);
    struct Unlock {
        int fd;
        ~Unlock() { ::close(fd); }
    } unlock{lock};

    if (std::filesystem::exists(cached + "/figures.txt")) {
        std::printf("fit read from %s, written by the %s; its CPU time is counted there\n", cached.c_str(),
                    file_text(cached + "/writer.txt").c_str());
        std::printf("%s", file_text(cached + "/figures.txt").c_str());
        std::printf("fit_cpu_minutes = 0\n");
        std::fflush(stdout);
        std::filesystem::copy_file(cached + "/link_params.txt", params_path,
                                   std::filesystem::copy_options::overwrite_existing);
        return true;
    }

    FitResult result = fit(setup);
    double cpu = 0;
    for (const auto& [deck, seconds] : result.cpu_seconds)
        cpu += seconds;
    std::printf("fit_cpu_minutes = %.6g\n", cpu / 60);
    std::fflush(stdout);
    write_params(result.params, params_path, "build/bin/snelim_lane under signoff at corner " + setup.corner);

    // written aside and renamed, so that a reader never sees half a cache entry
    const std::string partial = cached + ".partial";
    std::filesystem::remove_all(partial);
    std::filesystem::create_directories(partial);
    std::filesystem::copy_file(params_path, partial + "/link_params.txt");
    {
        std::ofstream figures(partial + "/figures.txt");
        char line[256];
        for (const auto& [name, value] : result.figures) {
            std::snprintf(line, sizeof line, "%s = %.6g\n", name.c_str(), value);
            figures << line;
        }
        std::ofstream writer(partial + "/writer.txt");
        writer << "bench run in " << setup.dir;
        if (!figures || !writer)
            throw std::runtime_error("fit cache: cannot write " + partial);
    }
    std::filesystem::remove_all(cached);
    std::filesystem::rename(partial, cached);
    return false;
}

}
