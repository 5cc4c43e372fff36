// The Verilated logic closed around the link model, one wclk period a step
#pragma once

#include "link.hpp"

#include <cstdint>
#include <memory>
#include <vector>

class Vsnelim_logic;

namespace snelim {

// register map, as in the logic
namespace registers {
constexpr int status = 0x00;
constexpr int fail_cause = 0x01;
constexpr int control = 0x02;
constexpr int dac_set = 0x03;
constexpr int pi_set = 0x04;
constexpr int dac_code = 0x05;
constexpr int pi_code = 0x06;
constexpr int trim_timeout = 0x0c;
constexpr int lock_timeout = 0x0d;
constexpr int prbs_timeout = 0x0e;
constexpr int checker = 0x10;
constexpr int error_count_low = 0x12;
constexpr int error_count_high = 0x13;
}

enum class State { reset = 0, trim = 1, lock = 2, check = 3, run = 4, fail = 5 };
enum class Cause { none = 0, trim_range = 1, not_quiet = 2, trim_timeout = 3, lock_timeout = 4, prbs_timeout = 5 };
const char* state_name(State state);
const char* cause_name(Cause cause);

constexpr int checker_prbs7 = 1;
constexpr int checker_prbs31 = 2;

struct TracePoint {
    long word;
    int dac;
    int data_code;
    int edge_code;
    State state;
};

class LinkBench {
public:
    LinkBench(const LinkParams& params, const Channel& channel, const Stimulus& stimulus);
    ~LinkBench();

    void reset();
    void step();
    void run(long words);

    // Until the state is reached, FAIL is entered or the count runs out; returns whether it was reached.
    bool run_until(State state, long max_words);

    // Register access takes a wclk period each and the lane keeps running meanwhile.
    void write(int address, uint16_t value);
    uint16_t read(int address);

    State state();
    Cause cause();
    uint32_t error_count();

    LinkCodes codes() const { return codes_; }
    bool locked() const;
    bool fail() const;
    bool quiet() const;

    LinkModel model;
    std::vector<TracePoint> trace;
    bool keep_trace = false;

private:
    LinkCodes read_codes() const;
    void clock(bool reset_low);

    std::unique_ptr<Vsnelim_logic> logic_;
    LinkCodes codes_;
    long words_ = 0;
    uint16_t status_ = 0;
};

}
