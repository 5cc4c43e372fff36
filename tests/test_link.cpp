// Pure parts of the link model against known answers
#include "check.hpp"
#include "deck.hpp"
#include "link.hpp"
#include "link_eye.hpp"
#include "prbs.hpp"

#include <cmath>
#include <string>

using namespace snelim;
using namespace snelim::testing;

namespace {

const double pi = 3.14159265358979323846;

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

std::string text(double value)
{
    return std::to_string(value);
}

PiLineState state_of(const PiLines& lines)
{
    PiLineState state{lines.sign0, lines.sign1, 0};
    for (int j = 0; j < 16; ++j)
        if (lines.unit[j])
            state.unit |= uint16_t(1u << j);
    return state;
}

LinkParams small_params()
{
    LinkParams p;
    p.corner = "typ";
    p.front_gain = 20;
    p.front_poles = {20e9};
    p.limiter_in = {-0.2, -0.05, 0.0, 0.1, 0.3};
    p.limiter_out = {-0.3, -0.2, 0.0, 0.25, 0.3};
    p.output_poles = {25e9};
    p.output_delay = 10e-12;
    for (int c = 0; c < interpolator_codes; ++c) {
        p.data_instant[c] = std::fmod(20e-12 + c * 3.125e-12, clock_period);
        p.edge_instant[c] = p.data_instant[c];
    }
    p.dac_volts_per_code = 0.5e-3;
    p.dac_zero_code = 64;
    p.input_noise_rms = 0;
    return p;
}

// Word of data samples from a quiet line, after the tree has filled
uint32_t quiet_word(const LinkParams& p, int dac)
{
    Stimulus stimulus;
    stimulus.noise = false;
    LinkModel model(p, nominal_channel(), stimulus);
    model.set_quiet(true);
    LinkCodes codes;
    codes.dac = dac;
    model.set_codes(codes);
    LaneWord word;
    for (int k = 0; k < 8; ++k)
        word = model.next_word();
    return word.d;
}

// Whether the data words of a PRBS7 line, bit 0 first, follow x^7 + x^6 + 1
bool words_follow_prbs7(const LinkParams& p, int code, bool reversed)
{
    Stimulus stimulus;
    stimulus.noise = false;
    LinkModel model(p, nominal_channel(), stimulus);
    LinkCodes codes;
    codes.data = code;
    codes.edge = (code + 16) % interpolator_codes;
    model.set_codes(codes);
    std::vector<int> bits;
    for (int k = 0; k < 16; ++k) {
        LaneWord word = model.next_word();
        if (k < 6)
            continue;
        for (int i = 0; i < word_bits; ++i)
            bits.push_back((word.d >> (reversed ? word_bits - 1 - i : i)) & 1);
    }
    for (std::size_t n = 7; n < bits.size(); ++n)
        if (bits[n] != (bits[n - 7] ^ bits[n - 6]))
            return false;
    return true;
}

// Model with a plain wire for an amplifier, so the latch input is the pad voltage
LinkParams wire_params()
{
    LinkParams p = small_params();
    p.front_gain = 1;
    p.front_poles.clear();
    p.limiter_in = {-1, 0, 1};
    p.limiter_out = {-1, 0, 1};
    p.output_poles.clear();
    p.output_delay = 0;
    return p;
}

}

// Codes the logic trained on the committed typical parameters
LinkCodes typical_codes()
{
    LinkCodes codes;
    codes.data = 53;
    codes.edge = 5;
    return codes;
}

// 16 words to settle, then 40 words of samples that carry their sent bits
void keep_settled_samples(LinkModel& model, double latency)
{
    for (int k = 0; k < 16; ++k)
        model.next_word();
    model.set_latency(latency);
    model.keep_samples(true);
    for (int k = 0; k < 40; ++k)
        model.next_word();
}

void run_checks()
{
    // pole: a unit step held from the first grid point
    {
        const double f = 10e9, tau = 1 / (2 * pi * f), dt = tau / 100;
        Pole pole(f, dt);
        pole.reset(0.0);
        double first = pole.step(1.0);
        double expected_first = 1 - tau / dt * (1 - std::exp(-dt / tau));
        check(near(first, expected_first, 1e-12), "pole: ramp over the first step", text(first));
        double y = first;
        for (int n = 2; n <= 101; ++n)
            y = pole.step(1.0);
        double expected = 1 - (1 - expected_first) * std::exp(-100 * dt / tau);
        check(near(y, expected, 1e-12), "pole: step response one tau after the ramp", text(y));
        check(near(y, 1 - std::exp(-1.0), 0.01), "pole: 63 % at one time constant", text(y));
        check_throws([] { Pole bad(0.0, 1e-12); }, "pole: zero frequency refused");
    }

    // pad voltage against the channel model's own bit response, summed over PRBS7
    {
        LinkParams p = wire_params();
        Channel channel = nominal_channel();
        Stimulus stimulus;
        stimulus.noise = false;
        LinkModel model(p, channel, stimulus);
        model.keep_latch(true);
        for (int k = 0; k < 12; ++k)
            model.next_word();

        const double c_side = 2 * p.input_capacitance, z_side = p.input_resistance / 2;
        Network network = [&](double f) {
            return channel_abcd(channel, f, Ends::source_pad) * shunt(cplx(0, 2 * pi * f * c_side));
        };
        Bit bit;
        bit.amplitude = 0.04;
        bit.width = link_unit_interval;
        bit.start = 0;
        Waveform pulse = pulse_response(network, channel.z_port, z_side, bit);
        const double dc = 2 * 0.02 * std::abs(voltage_transfer(network(1e3), channel.z_port, z_side));
        std::vector<int> bits = prbs7(400);

        // The model takes the step's value at 8 ns as final and drops the tail after about 5.7 ns,
        // which leaves a constant and some 0.2 mV of pattern-dependent error.
        std::vector<double> difference;
        double swing = 0;
        for (std::size_t i = 0; i < model.latch_time.size(); i += 7) {
            double t = model.latch_time[i];
            if (t < 20e-9)
                continue;
            double v = -dc;
            for (int n = 0; n * link_unit_interval < t && n < 400; ++n) {
                double age = t - n * link_unit_interval + 0.5 * bit.ramp();
                if (age < 12e-9)
                    v += bits[n] * pulse.at(age);
            }
            difference.push_back(model.latch_value[i] - v);
            swing = std::max(swing, std::fabs(v));
        }
        double mean = 0, worst = 0;
        for (double value : difference)
            mean += value / double(difference.size());
        for (double value : difference)
            worst = std::max(worst, std::fabs(value - mean));
        check(swing > 0.015 && swing < 0.025, "pad: swing near half of 40 mVppd", text(swing));
        check(std::fabs(mean) < 0.5e-3, "pad: level within 0.5 mV of the channel's dc", text(mean * 1e3) + " mV");
        check(worst < 0.3e-3, "pad: steps of the model follow the channel's bit response within 0.3 mV",
              text(worst * 1e3) + " mV");
    }

    // limiter table, unequal segments either side of zero
    {
        LinkParams p = small_params();
        check(near(limiter(p, 0.05), 0.125, 1e-12), "limiter: positive segment", text(limiter(p, 0.05)));
        check(near(limiter(p, -0.025), -0.1, 1e-12), "limiter: negative segment", text(limiter(p, -0.025)));
        check(near(limiter(p, 0.2), 0.275, 1e-12), "limiter: outer segment", text(limiter(p, 0.2)));
        check(near(limiter(p, 1.0), 0.3, 1e-12) && near(limiter(p, -1.0), -0.3, 1e-12), "limiter: held past the table");
        check(near(limiter_slope(p, 0.05), 2.5, 1e-12) && near(limiter_slope(p, -0.01), 4.0, 1e-12),
              "limiter: small-signal slope on each side");
        check(limiter_slope(p, 0.5) == 0.0, "limiter: no slope past the table");
    }

    // front section: gain at low frequency and one pole
    {
        LinkParams p = small_params();
        check(near(std::abs(front_transfer(p, 1e3)), 20, 1e-6), "front: low-frequency gain");
        check(near(std::abs(front_transfer(p, 20e9)), 20 / std::sqrt(2.0), 1e-9), "front: -3 dB at the pole");
        p.front_zeros = {20e9};
        check(near(std::abs(front_transfer(p, 7e9)), 20, 1e-9), "front: a zero cancels its pole");
    }

    // decision sign and DAC sign on a quiet line: the DAC moves the input by 0.5 mV a code
    {
        LinkParams p = small_params();
        p.input_offset = 3e-3;
        check(quiet_word(p, 64) == 0xffffffffu, "decision: positive offset reads ones");
        check(quiet_word(p, 56) == 0u, "decision: DAC 8 codes down takes 4 mV off");
        check(quiet_word(p, 59) == 0xffffffffu, "decision: DAC 5 codes down leaves 0.5 mV");
        p.dac_volts_per_code = -0.5e-3;
        check(quiet_word(p, 56) == 0xffffffffu, "decision: negative DAC sign adds the offset");
        check(quiet_word(p, 72) == 0u, "decision: negative DAC sign cancels upwards");
        p.dac_volts_per_code = 0.5e-3;
        p.input_offset = 0;
        p.data_latch_offset = -1e-3;
        check(quiet_word(p, 64) == 0u, "decision: negative latch offset reads zeros");
        p.data_latch_offset = 1e-3;
        check(quiet_word(p, 64) == 0xffffffffu, "decision: positive latch offset reads ones");
    }

    // codes above 63 with the top bit's full weight: 18.2 mV needs 36.4 codes from the zero code
    {
        LinkParams p = small_params();
        p.input_offset = -18.2e-3;
        check(quiet_word(p, 64) == 0u && quiet_word(p, 100) == 0u, "decision: 36 codes up leave -0.2 mV");
        check(quiet_word(p, 101) == 0xffffffffu && quiet_word(p, 127) == 0xffffffffu,
              "decision: 37 codes up give +0.3 mV");
        p.dac_volts_per_code = -0.5e-3;
        p.input_offset = 18.2e-3;
        check(quiet_word(p, 100) == 0xffffffffu && quiet_word(p, 101) == 0u,
              "decision: negative DAC sign above code 63");
        p.input_offset = -31.7e-3;
        check(quiet_word(p, 0) == 0xffffffffu && quiet_word(p, 1) == 0u, "decision: code 0 reaches 32 mV");
    }

    // word bits in time order, bit 0 first, over an open part of the eye
    {
        LinkParams p = small_params();
        int in_order = 0, reversed = 0;
        for (int code = 0; code < interpolator_codes; ++code) {
            in_order += words_follow_prbs7(p, code, false);
            reversed += words_follow_prbs7(p, code, true);
        }
        check(in_order >= 24, "words: PRBS7 in time order at most codes", text(in_order));
        check(reversed == 0, "words: never in reversed order", text(reversed));

        Stimulus stimulus;
        LinkModel model(p, nominal_channel(), stimulus);
        LinkCodes codes;
        codes.dac = 128;
        model.set_codes(codes);
        check_throws([&] { model.next_word(); }, "codes: a DAC code past 127 is refused");
        codes.dac = 64;
        codes.data = -1;
        model.set_codes(codes);
        check_throws([&] { model.next_word(); }, "codes: a negative interpolator code is refused");
    }

    // interpolator lines back to codes
    {
        bool every_code = true;
        for (int code = 0; code < pi_codes; ++code)
            every_code = every_code && pi_code(state_of(pi_lines(code))) == code;
        check(every_code, "pi_code: inverse of pi_lines over all 64 codes");

        // the unit line moves a wclk before the sign at a quadrant boundary
        for (int code : {15, 31, 47, 63}) {
            int next = (code + 1) % pi_codes;
            PiLineState half = state_of(pi_lines(next));
            PiLineState before = state_of(pi_lines(code));
            half.sign0 = before.sign0;
            half.sign1 = before.sign1;
            check(pi_code(half) == next, "pi_code: unit moved before the sign, " + std::to_string(code) + " to " +
                                             std::to_string(next), text(pi_code(half)));
        }
        PiLineState swapped = state_of(pi_lines(20));
        std::swap(swapped.sign0, swapped.sign1);
        check(pi_code(swapped) != 20, "pi_code: swapped sign lines read another code");
        check_throws([] { pi_code({true, true, 0x0005}); }, "pi_code: a gap in the thermometer is refused");
    }

    // Gaussian tails of known margins
    {
        check(near(gaussian_tail(0, 1), 0.5, 1e-15), "tail: zero margin");
        check(near(gaussian_tail(7, 1) / 1.279812543885835e-12, 1, 1e-9), "tail: 7 sigma",
              text(gaussian_tail(7, 1)));
        check(near(gaussian_tail(0.14, 0.02) / 1.279812543885835e-12, 1, 1e-9), "tail: 7 sigma in other units");
        check_throws([] { gaussian_tail(1, 0); }, "tail: zero sigma refused");

        ErrorTerms terms;
        terms.jitter = 0.02;
        terms.noise = 1e-3;
        DataSample sample{0, 0.14, 0.30, 0, 1, 1, 0.1};
        double one_way = sample_ber(sample, terms);
        std::swap(sample.left, sample.right);
        double other_way = sample_ber(sample, terms);
        check(near(one_way / 1.279812543885835e-12, 1, 1e-6) && one_way == other_way,
              "sample_ber: the nearer edge dominates whichever side it is on", text(one_way));
        DataSample one_sided{0, -1, 0.16, 0, 1, 1, 0.1};
        terms.time_loss = 0.02;
        check(near(sample_ber(one_sided, terms) / 1.279812543885835e-12 - 1, 0, 1e-6),
              "sample_ber: the time loss comes off the margin, a missing edge adds nothing");
        DataSample unknown{0, 0.3, 0.3, 0, 1};
        check_throws([&] { sample_ber(unknown, terms); }, "sample_ber: a sample without its voltage is refused");
    }

    // statistical eye: a wrong decision is certain, and the voltage counts with wide time margins
    {
        ErrorTerms terms;
        terms.jitter = 1.1e-12;
        terms.noise = 0.29e-3;
        DataSample wrong{0, 40e-12, 40e-12, 0, 0, 1, 5e-3};
        check(sample_ber(wrong, terms) == 1.0, "sample_ber: a decision against the sent bit is a certain error");
        DataSample small{0, 40e-12, 40e-12, 0, 1, 1, 1.3e-3};
        const double expected = gaussian_tail(1.3e-3, 0.29e-3);
        check(near(sample_ber(small, terms) / expected, 1, 1e-6), "sample_ber: a small swing is voltage-limited",
              text(sample_ber(small, terms)));
        terms.offset = 0.3e-3;
        check(near(sample_ber(small, terms) / gaussian_tail(1.0e-3, 0.29e-3), 1, 1e-6),
              "sample_ber: the residual offset comes off the voltage margin");
        DataSample zero{0, 40e-12, 40e-12, 0, 0, 0, -1.3e-3};
        check(near(sample_ber(zero, terms), sample_ber(small, terms), 1e-18), "sample_ber: a zero mirrors a one");
        DataSample flat{0, -1, -1, 0, 1, 1, 1.3e-3};
        check(sample_ber(flat, terms) > 1e-6, "sample_ber: a sample with no crossing still carries its voltage");
    }

    // jitter estimate on the committed typical parameters: 4 mVppd is voltage-limited, 40 mVppd is not
    {
        const LinkParams p = read_params("tests/cases/link_params_typ.txt");
        auto estimate = [&](double launch, double& least_margin) {
            Stimulus stimulus;
            stimulus.launch = launch;
            stimulus.random_jitter = 1e-12;
            LinkModel model(p, nominal_channel(), stimulus);
            model.set_codes(typical_codes());
            keep_settled_samples(model, link_latency(p, nominal_channel(), launch));
            ErrorTerms terms;
            terms.jitter = 1e-12;
            terms.noise = p.input_noise_rms;
            double sum = 0;
            least_margin = 1;
            for (const DataSample& sample : model.samples) {
                sum += sample_ber(sample, terms);
                for (double margin : {sample.left, sample.right})
                    if (margin >= 0)
                        least_margin = std::min(least_margin, margin / link_unit_interval);
            }
            return sum / double(model.samples.size());
        };
        double small_margin = 0, full_margin = 0;
        const double small = estimate(4e-3, small_margin), full = estimate(40e-3, full_margin);
        check(small_margin > 0.3 && full_margin > 0.3, "estimate: wide time margins at 4 and 40 mVppd",
              text(small_margin) + " and " + text(full_margin) + " UI");
        check(small > 1e-7, "estimate: 4 mVppd gives a voltage-limited BER", text(small));
        check(full < 1e-12, "estimate: 40 mVppd meets 1e-12", text(full));
    }

    // every sample knows its sent bit, and a clean model decides them all right
    {
        const LinkParams p = read_params("tests/cases/link_params_typ.txt");
        const double latency = link_latency(p, nominal_channel());
        check(latency > 0.2e-9 && latency < 0.4e-9, "latency: source to latch input", text(latency * 1e12) + " ps");
        Stimulus stimulus;
        stimulus.noise = false;
        stimulus.frequency_offset = 200e-6;
        stimulus.sine_jitter_pp = 0.2 * link_unit_interval;
        LinkModel model(p, nominal_channel(), stimulus);
        model.set_codes(typical_codes());
        keep_settled_samples(model, latency);
        long known = 0, wrong = 0;
        for (const DataSample& sample : model.samples) {
            known += sample.sent >= 0;
            wrong += sample.sent != sample.value;
        }
        check(known == long(model.samples.size()) && wrong == 0, "latency: every decision matches its sent bit",
              text(double(wrong)) + " wrong of " + text(double(model.samples.size())));
    }

    // crossing slope at the latch input, referred to the pad through the small-signal gain
    {
        LinkParams p = small_params();
        p.output_poles = {4e9};
        Stimulus stimulus;
        stimulus.noise = false;
        LinkModel model(p, nominal_channel(), stimulus);
        model.set_codes(LinkCodes{});
        for (int k = 0; k < 12; ++k)
            model.next_word();
        model.keep_latch(true);
        model.keep_samples(true);
        for (int k = 0; k < 12; ++k)
            model.next_word();
        double sum = 0;
        long count = 0;
        for (std::size_t i = 1; i < model.latch_value.size(); ++i)
            if ((model.latch_value[i] > 0) != (model.latch_value[i - 1] > 0)) {
                sum += std::fabs(model.latch_value[i] - model.latch_value[i - 1]) /
                       (model.latch_time[i] - model.latch_time[i - 1]);
                ++count;
            }
        const double latch_slope = sum / double(count) / model.small_signal_gain();
        check(count > 50 && near(model.crossing_slope() / latch_slope, 1, 0.02),
              "slope: taken at the latch input", text(model.crossing_slope() * 1e-9) + " against " +
              text(latch_slope * 1e-9) + " mV/ps");
        check(model.crossing_slope() < 0.5 * model.limiter_crossing_slope(),
              "slope: a slow output pole lowers the latch input's slope below the limiter input's");
    }

    // eye by the sent bit: a slowed front end that makes errors must not read an open eye
    {
        const LinkParams p = read_params("tests/cases/link_params_typ.txt");
        const LinkCodes codes = typical_codes();
        LinkEye eye = link_eye(p, nominal_channel(), codes);
        check(eye.wrong_decisions == 0 && eye.height > 0.4 && eye.width > 0.8, "eye: typical parameters open",
              text(eye.height * 1e3) + " mV, " + text(eye.width) + " UI");
        // Scaled by 0.12 the eye stays open and a sampling phase off its centre makes the errors, so
        // the eye must not follow the codes. Scaled by 0.05 the eye itself closes.
        LinkParams slowed = p;
        for (double& pole : slowed.front_poles)
            pole *= 0.12;
        LinkCodes early = codes;
        early.data = 45;
        early.edge = 61;
        LinkEye centred = link_eye(slowed, nominal_channel(), codes), off = link_eye(slowed, nominal_channel(), early);
        check(off.wrong_decisions > 0, "eye: an early phase on the slowed front end makes wrong decisions",
              text(double(off.wrong_decisions)));
        check(near(off.height, centred.height, 1e-3), "eye: the eye does not follow the sampling phase",
              text(off.height * 1e3) + " against " + text(centred.height * 1e3) + " mV");
        for (double& pole : slowed.front_poles)
            pole *= 0.05 / 0.12;
        LinkEye closed = link_eye(slowed, nominal_channel(), codes);
        check(closed.wrong_decisions > 0, "eye: the slower front end makes wrong decisions",
              text(double(closed.wrong_decisions)));
        check(closed.height <= 0 && closed.width < 0.05, "eye: the slower front end reads a closed eye",
              text(closed.height * 1e3) + " mV, " + text(closed.width) + " UI");
    }

    // streaming patterns against their recurrences
    {
        PatternSource seven(Pattern::prbs7);
        std::vector<int> reference = prbs7(300), streamed;
        for (int n = 0; n < 300; ++n)
            streamed.push_back(seven.next());
        check(streamed == reference, "pattern: PRBS7 as the lane deck sends it");

        PatternSource thirty_one(Pattern::prbs31);
        std::vector<int> bits;
        for (int n = 0; n < 400; ++n)
            bits.push_back(thirty_one.next());
        bool recurrence = true;
        for (int n = 31; n < 400; ++n)
            recurrence = recurrence && bits[n] == (bits[n - 31] ^ bits[n - 28]);
        check(recurrence, "pattern: PRBS31 follows x^31 + x^28 + 1");
    }
}

int main()
{
    return run_tests(run_checks);
}
