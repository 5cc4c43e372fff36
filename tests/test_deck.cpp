// Lane deck sources and the return path of their current
#include "check.hpp"
#include "deck.hpp"
#include "prbs.hpp"

#include <cctype>
#include <sstream>
#include <string>
#include <vector>

using namespace snelim;
using namespace snelim::testing;

namespace {

struct Element {
    std::string name;
    std::vector<std::string> nodes;
};

// Source elements of a deck with their two terminals, continuation lines joined. Controlling
// nodes of E and G sources and the nodes inside a B expression carry no current and are left out.
std::vector<Element> sources(const std::string& deck)
{
    std::vector<std::string> lines;
    std::istringstream in(deck);
    std::string line;
    bool control = false;
    while (std::getline(in, line)) {
        if (line.rfind(".control", 0) == 0)
            control = true;
        if (line.rfind(".endc", 0) == 0)
            control = false;
        if (control)
            continue;
        if (line.rfind('+', 0) == 0 && !lines.empty())
            lines.back() += ' ' + line.substr(1);
        else
            lines.push_back(line);
    }

    std::vector<Element> found;
    for (const std::string& text : lines) {
        if (text.empty() || std::string("VIBEFGHvibefgh").find(text[0]) == std::string::npos)
            continue;
        std::istringstream words(text);
        Element element;
        std::string first, second;
        words >> element.name >> first >> second;
        element.nodes = {first, second};
        found.push_back(element);
    }
    return found;
}

// Names of the sources other than the VCC supply itself that have vcc_rail as a terminal.
std::string on_vcc_rail(const std::string& deck)
{
    std::string names;
    for (const Element& element : sources(deck)) {
        if (element.name == "Vcc")
            continue;
        for (const std::string& node : element.nodes)
            if (node == "vcc_rail")
                names += element.name + ' ';
    }
    return names;
}

int count_named(const std::string& deck, const std::string& prefix)
{
    int count = 0;
    for (const Element& element : sources(deck))
        count += element.name.rfind(prefix, 0) == 0;
    return count;
}

}

void run_checks()
{
    LaneDeck deck;
    deck.bits = 127;
    deck.pi_code = 16;
    const std::vector<int> sent = prbs7(127);

    // Every source returns to ground with its level following the rail, so the clock and data
    // terminations draw their current through Vcc as they do through the IP's VCC pin.
    const std::string power_up = lane_deck(deck, sent);
    check(count_named(power_up, "Vcc") == 1 && count_named(power_up, "Vclk") >= 4 && count_named(power_up, "Vdcm") == 1,
          "the power-up deck's supply, clock and data sources are read");
    check(on_vcc_rail(power_up).empty(), "no source of the power-up deck hangs from vcc_rail", on_vcc_rail(power_up));

    LaneDeck solved = deck;
    solved.operating_point = true;
    const std::string running = lane_deck(solved, sent);
    check(on_vcc_rail(running).empty(), "no source of the operating-point deck hangs from vcc_rail",
          on_vcc_rail(running));

    const std::string start = start_deck(deck, sent);
    check(count_named(start, "Bclk") == 4, "the start deck's four frozen clocks are read");
    check(on_vcc_rail(start).empty(), "no source of the start deck hangs from vcc_rail", on_vcc_rail(start));

    // the parser itself sees a source on the rail
    check(on_vcc_rail("Vx a vcc_rail 1\nRy a b 50\n") == "Vx ", "a source on vcc_rail is found");
    check(on_vcc_rail("Ex a 0 vcc_rail 0 1\nBz b 0 V = v(vcc_rail)\n").empty(), "controlling nodes are no terminals");
    check(on_vcc_rail("Vx a\n+ vcc_rail 1\n") == "Vx ", "a terminal on a continuation line is found");
}

int main()
{
    return run_tests(run_checks);
}
