#include "logic.hpp"

#include "Vsnelim_logic.h"
#include "verilated.h"

#include <stdexcept>

namespace snelim {

const char* state_name(State state)
{
    switch (state) {
    case State::reset: return "RESET";
    case State::trim: return "TRIM";
    case State::lock: return "LOCK";
    case State::check: return "CHECK";
    case State::run: return "RUN";
    case State::fail: return "FAIL";
    }
    return "unknown";
}

const char* cause_name(Cause cause)
{
    switch (cause) {
    case Cause::none: return "none";
    case Cause::trim_range: return "trim range";
    case Cause::not_quiet: return "line not quiet";
    case Cause::trim_timeout: return "trim time-out";
    case Cause::lock_timeout: return "lock time-out";
    case Cause::prbs_timeout: return "PRBS time-out";
    }
    return "unknown";
}

LinkBench::LinkBench(const LinkParams& params, const Channel& channel, const Stimulus& stimulus)
    : model(params, channel, stimulus), logic_(std::make_unique<Vsnelim_logic>())
{
    logic_->wclk = 0;
    logic_->rst_n = 0;
    logic_->reg_addr = registers::status;
    logic_->reg_we = 0;
    logic_->eval();
}

LinkBench::~LinkBench()
{
    logic_->final();
}

LinkCodes LinkBench::read_codes() const
{
    LinkCodes codes;
    codes.dac = logic_->dac;
    codes.data = pi_code({bool(logic_->pid_sign & 1), bool(logic_->pid_sign & 2), uint16_t(logic_->pid_unit)});
    codes.edge = pi_code({bool(logic_->pie_sign & 1), bool(logic_->pie_sign & 2), uint16_t(logic_->pie_unit)});
    return codes;
}

bool LinkBench::locked() const { return logic_->locked; }
bool LinkBench::fail() const { return logic_->fail; }
bool LinkBench::quiet() const { return logic_->quiet; }

void LinkBench::clock(bool reset_low)
{
    LaneWord word = model.next_word();

    // the lane registers the lines on this rising wclk, the logic moves them after it
    codes_ = read_codes();
    model.set_codes(codes_);
    model.set_quiet(logic_->quiet);
    logic_->rst_n = !reset_low;
    const bool status_read = logic_->reg_addr == registers::status;
    logic_->wclk = 1;
    logic_->eval();
    if (status_read)
        status_ = logic_->reg_rdata;

    logic_->d = word.d;
    logic_->e = word.e;
    logic_->wclk = 0;
    logic_->eval();
    logic_->reg_we = 0;
    logic_->reg_addr = registers::status;

    if (keep_trace)
        trace.push_back({words_, codes_.dac, codes_.data, codes_.edge, State(status_ & 7)});
    ++words_;
}

void LinkBench::reset()
{
    logic_->rst_n = 0;
    logic_->eval();
    for (int k = 0; k < 4; ++k)
        clock(true);

    // the logic releases its own reset two wclk edges later, and ignores the bus until then
    for (int k = 0; k < 3; ++k)
        clock(false);
}

void LinkBench::step() { clock(false); }

void LinkBench::run(long words)
{
    for (long k = 0; k < words; ++k)
        clock(false);
}

bool LinkBench::run_until(State target, long max_words)
{
    for (long k = 0; k < max_words; ++k) {
        clock(false);
        State now = State(status_ & 7);
        if (now == target)
            return true;
        if (now == State::fail)
            return false;
    }
    return false;
}

void LinkBench::write(int address, uint16_t value)
{
    logic_->reg_addr = address;
    logic_->reg_wdata = value;
    logic_->reg_we = 1;
    clock(false);
}

uint16_t LinkBench::read(int address)
{
    logic_->reg_addr = address;
    clock(false);
    uint16_t value = logic_->reg_rdata;
    return value;
}

State LinkBench::state() { return State(read(registers::status) & 7); }
Cause LinkBench::cause() { return Cause(read(registers::fail_cause) & 7); }

uint32_t LinkBench::error_count()
{
    uint32_t low = read(registers::error_count_low);
    uint32_t high = read(registers::error_count_high);
    return low | (high << 16);
}

}
