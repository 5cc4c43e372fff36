// Link model fit at the signoff corner: block decks, fit and the parameter file.
#include "devices.hpp"
#include "fit.hpp"
#include "params.hpp"

#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <unistd.h>

using namespace snelim;

namespace {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

int run(int argc, char** argv)
{
    FitSetup setup;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--serial")
            setup.parallel = 1;
        else if (arg == "--reuse")
            setup.reuse = true;
        else if (arg == "--reuse-clock")
            setup.reuse_clock = true;
        else
            throw std::runtime_error("usage: snelim_fit [--serial] [--reuse | --reuse-clock]");
    }

    char buffer[4096];
    if (!getcwd(buffer, sizeof buffer))
        throw std::runtime_error("cannot read the working folder");
    setup.root = buffer;
    setup.dir = environment("SIGNOFF_DIR");
    setup.corner = environment("SIGNOFF_CORNER");
    setup.header = environment("SIGNOFF_HEADER");
    setup.cells = without_self_heating(environment("SIGNOFF_NETLIST"), setup.dir + "/cells_fit.spice");
    setup.vdd = std::stod(environment("SIGNOFF_VDD"));

    FitResult result = run_fit(setup);
    const std::string path = setup.dir + "/link_params.txt";
    write_params(result.params, path,
                 "build/bin/snelim_fit under signoff at corner " + setup.corner + " (bench fit in signoff/snelim.toml)");
    read_params(path);

    std::cout << "parameters written to " << path << '\n';
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "snelim_fit: " << error.what() << '\n';
        return 1;
    }
}
