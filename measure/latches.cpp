#include "latches.hpp"

#include <map>
#include <set>

namespace snelim {

namespace {

bool is_npn(const Device& device)
{
    return device.model.rfind("npn13g2", 0) == 0 && device.nodes.size() >= 3;
}

bool is_nmos(const Device& device)
{
    return device.model == "sg13_lv_nmos" && device.nodes.size() >= 3;
}

bool is_pmos(const Device& device)
{
    return device.model == "sg13_lv_pmos" && device.nodes.size() >= 3;
}

class Levels {
public:
    Levels(const NodeLevels& given, std::string low, std::string high)
        : low_(std::move(low)), high_(std::move(high))
    {
        for (const auto& [node, level] : given)
            given_[node] = level;
    }

    // Sets the nodes of one loop, alternate nodes on opposite sides. A node already set decides the
    // side of the rest, and a loop whose set nodes disagree is left alone.
    void set_loop(const std::vector<std::string>& nodes)
    {
        int side = -1;
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            auto found = level_of(nodes[k]);
            if (found.empty())
                continue;
            int wanted = ((found == high_) != (k % 2 == 1)) ? 1 : 0;
            if (side >= 0 && side != wanted)
                return;
            side = wanted;
        }
        if (side < 0)
            side = 0;
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            if (!level_of(nodes[k]).empty())
                continue;
            bool high = (side == 1) != (k % 2 == 1);
            set_[nodes[k]] = high ? high_ : low_;
            order_.push_back(nodes[k]);
        }
    }

    void into(NodeLevels& levels) const
    {
        for (const std::string& node : order_)
            levels.push_back({node, set_.at(node)});
    }

private:
    std::string level_of(const std::string& node) const
    {
        auto given = given_.find(node);
        if (given != given_.end())
            return given->second;
        auto set = set_.find(node);
        return set == set_.end() ? std::string() : set->second;
    }

    std::string low_, high_;
    std::map<std::string, std::string> given_, set_;
    std::vector<std::string> order_;
};

}

NodeLevels latch_states(const std::vector<Device>& devices, const NodeLevels& given, const std::string& vss,
                        const std::string& vdd)
{
    NodeLevels levels;

    // cross-coupled npn pairs on one emitter node
    Levels bipolar(given, "{vcc-0.3}", "{vcc}");
    std::map<std::pair<std::string, std::string>, std::vector<const Device*>> by_base_and_emitter;
    for (const Device& device : devices)
        if (is_npn(device))
            by_base_and_emitter[{device.nodes[1], device.nodes[2]}].push_back(&device);
    for (const Device& device : devices) {
        if (!is_npn(device) || device.nodes[0] == device.nodes[1])
            continue;
        auto partners = by_base_and_emitter.find({device.nodes[0], device.nodes[2]});
        if (partners == by_base_and_emitter.end())
            continue;
        for (const Device* partner : partners->second)
            if (partner->nodes[0] == device.nodes[1] && device.nodes[0] < partner->nodes[0])
                bipolar.set_loop({device.nodes[0], partner->nodes[0]});
    }
    bipolar.into(levels);

    // CMOS inverters: an nmos to vss and a pmos to vdd with one gate and one drain
    std::set<std::pair<std::string, std::string>> pulled_down, pulled_up;
    for (const Device& device : devices) {
        if (is_nmos(device) && device.nodes[2] == vss)
            pulled_down.insert({device.nodes[1], device.nodes[0]});
        if (is_pmos(device) && device.nodes[2] == vdd)
            pulled_up.insert({device.nodes[1], device.nodes[0]});
    }
    std::map<std::string, std::vector<std::string>> inverted;
    for (const auto& [input, output] : pulled_down)
        if (pulled_up.count({input, output}) && input != output)
            inverted[input].push_back(output);

    // switches between two nodes, either way round
    std::set<std::pair<std::string, std::string>> switched;
    for (const Device& device : devices)
        if (is_nmos(device) || is_pmos(device)) {
            switched.insert({device.nodes[0], device.nodes[2]});
            switched.insert({device.nodes[2], device.nodes[0]});
        }

    Levels cmos(given, "0", "{vdd}");
    for (const auto& [first, outputs] : inverted)
        for (const std::string& second : outputs) {
            auto next = inverted.find(second);
            if (next == inverted.end())
                continue;
            for (const std::string& third : next->second) {
                if (third == first) {
                    if (first < second)
                        cmos.set_loop({first, second});
                } else if (switched.count({third, first})) {
                    cmos.set_loop({first, second, third});
                }
            }
        }
    cmos.into(levels);
    return levels;
}

}
