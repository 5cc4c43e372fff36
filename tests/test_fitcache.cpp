// Fit cache shared by the benches of one run
#include "check.hpp"
#include "fitcache.hpp"
#include "params.hpp"

#include <cstdlib>
#include <unistd.h>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

namespace fs = std::filesystem;

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

const std::string cell_a = ".subckt a x y\nR1 x y 1k\n.ends a\n";
const std::string cell_b = ".subckt b x y\nxa x y a\n.ends b\n";

void run_checks()
{
    const fs::path root = fs::temp_directory_path() / ("snelim_fitcache_" + std::to_string(::getpid()));
    fs::remove_all(root);
    fs::create_directories(root / "netlist");
    fs::create_directories(root / "bench");
    write_file((root / "netlist/top.spice").string(), ".include a.spice\n");
    write_file((root / "header.spice").string(), "* typ\n.temp 27\n");
    write_file((root / "cells.spice").string(), cell_a + cell_b);
    const LinkParams fitted = read_params("tests/cases/link_params_typ.txt");

    FitSetup setup;
    setup.corner = "typ";
    setup.root = root.string();
    setup.dir = (root / "bench").string();
    setup.header = (root / "header.spice").string();
    setup.cells = (root / "cells.spice").string();
    const std::string cache = (root / "fitcache").string();
    const std::string params = (root / "bench/link_params.txt").string();

    int fits = 0;
    auto fit = [&](const FitSetup&) {
        ++fits;
        FitResult result;
        result.params = fitted;
        result.figures = {{"chain_gain_db", 45.5}};
        result.cpu_seconds = {{"fit_front", 60}};
        return result;
    };

    check(!fit_through_cache(setup, cache, params, fit) && fits == 1, "first bench fits");
    const std::string first = read_file(params);
    fs::remove(params);
    check(fit_through_cache(setup, cache, params, fit) && fits == 1, "second bench reads the cache");
    check(read_file(params) == first, "same parameters from the cache");

    // the lane's cells in another order, with a cell twice
    write_file(setup.cells, cell_b + cell_a + cell_b);
    check(fit_through_cache(setup, cache, params, fit) && fits == 1, "order and repeats of cells do not matter");

    write_file(setup.cells, cell_a + cell_b + ".subckt c x\n.ends c\n");
    check(!fit_through_cache(setup, cache, params, fit) && fits == 2, "another cell fits again");
    write_file(setup.cells, ".subckt a x y\nR1 x y 2k\n.ends a\n" + cell_b);
    check(!fit_through_cache(setup, cache, params, fit) && fits == 3, "a changed device fits again");
    write_file(setup.cells, cell_a + cell_b);

    write_file((root / "header.spice").string(), "* slow\n.temp 100\n");
    check(!fit_through_cache(setup, cache, params, fit) && fits == 4, "another header fits again");
    write_file((root / "header.spice").string(), "* typ\n.temp 27\n");

    write_file((root / "netlist/top.spice").string(), ".include b.spice\n");
    check(!fit_through_cache(setup, cache, params, fit) && fits == 5, "a changed parent netlist fits again");

    ::setenv("SIGNOFF_VDD", "1.14", 1);
    check(!fit_through_cache(setup, cache, params, fit) && fits == 6, "another supply fits again");
    ::unsetenv("SIGNOFF_VDD");
    check(fit_through_cache(setup, cache, params, fit) && fits == 6, "back to the first inputs reads the cache");

    // a fit that fails leaves nothing, and the next bench fits on its own
    write_file(setup.cells, cell_a);
    check_throws([&] { fit_through_cache(setup, cache, params, [](const FitSetup&) -> FitResult {
                      throw std::runtime_error("fit outside its sanity bounds");
                  }); },
                 "a failed fit throws");
    check(!fit_through_cache(setup, cache, params, fit) && fits == 7, "after a failed fit the next one fits");

    write_file(setup.cells, "* no subcircuit\n");
    check_throws([&] { fit_through_cache(setup, cache, params, fit); }, "cells without a subcircuit throw");
    check(fits == 7, "nothing fitted for cells without a subcircuit");

    fs::remove_all(root);
}

}

int main()
{
    return run_tests(run_checks);
}
