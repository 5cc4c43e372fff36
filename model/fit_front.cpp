#include "fit_parts.hpp"

#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace snelim {

using namespace fit_parts;

// Stages of the chain

SmallSignal small_signal(const std::vector<double>& input, const std::vector<double>& output)
{
    if (input.size() != output.size() || input.size() < 3)
        throw std::runtime_error("small signal: sweep has the wrong length");
    for (std::size_t i = 1; i < output.size(); ++i)
        if ((output[i - 1] <= 0 && output[i] > 0) || (output[i - 1] >= 0 && output[i] < 0)) {
            SmallSignal result;
            result.slope = (output[i] - output[i - 1]) / (input[i] - input[i - 1]);
            result.centre = input[i - 1] - output[i - 1] / result.slope;
            return result;
        }
    throw std::runtime_error("small signal: the output never crosses zero in the sweep");
}

// The model adds the offset to the latch input, so the offset is the negated threshold.
double latch_offset(const std::vector<double>& latch_input, const std::vector<double>& latch_output)
{
    return -small_signal(latch_input, latch_output).centre;
}

int first_limiting_stage(const std::vector<double>& input, const std::vector<std::vector<double>>& outputs,
                         const std::vector<SmallSignal>& small, double reference, double linear)
{
    if (small.size() != outputs.size())
        throw std::invalid_argument("first_limiting_stage: one slope a stage");
    for (std::size_t k = 0; k < outputs.size(); ++k) {
        const auto& y = outputs[k];
        if (y.size() != input.size() || y.size() < 5)
            throw std::runtime_error("stage sweep has the wrong length");
        double zero = small[k].centre;
        if (zero - reference < input.front() || zero + reference > input.back())
            throw std::runtime_error("sweep does not reach the reference level either side");
        double swing = table_lookup(input, y, zero + reference) - table_lookup(input, y, zero - reference);
        if (swing / (2 * reference * small[k].slope) < linear)
            return static_cast<int>(k);
    }
    return -1;
}

namespace fit_parts {

namespace {

const std::vector<std::string> stage_nodes = {"in", "s1", "s2", "s3", "s4", "la"};

std::string stage_vectors()
{
    return "let pad = v(padp) - v(padn)\nlet in = v(inp) - v(inn)\n"
           "let s1 = v(xchain.s1p) - v(xchain.s1n)\nlet s2 = v(xchain.s2p) - v(xchain.s2n)\n"
           "let s3 = v(xchain.s3p) - v(xchain.s3n)\nlet s4 = v(xchain.s4p) - v(xchain.s4n)\n"
           "let la = v(lap) - v(lan)\n";
}

constexpr double step_level = 0.04;   // open circuit, so 20 mV at the pad, as the lane's launch
constexpr double step_rise = 200e-12;
constexpr double step_fall = 1200e-12;
constexpr double step_stop = 2200e-12;

struct Sweep {
    std::vector<double> pad;
    std::vector<std::vector<double>> stages;  // in, s1 .. s4, la
};

Sweep sweep(const Table& table)
{
    Sweep result;
    result.pad = table.column("pad");
    for (const auto& node : stage_nodes)
        result.stages.push_back(table.column(node));
    for (std::size_t i = 1; i < result.pad.size(); ++i)
        if (result.pad[i] <= result.pad[i - 1])
            throw std::runtime_error("dc sweep: pad voltage does not rise with the source");
    return result;
}

struct EdgeTiming {
    double rise = 0;     // 20 to 80 %
    double middle = 0;   // 50 % crossing
};

EdgeTiming edge_timing(const std::vector<double>& time, const std::vector<double>& v, double from, double to,
                       int direction)
{
    double start = interpolate(time, v, from), end = interpolate(time, v, to);
    if ((end - start) * direction <= 0)
        throw std::runtime_error("step: the latch input does not move the right way");
    auto at = [&](double fraction) {
        double target = start + fraction * (end - start);
        std::vector<double> found = crossings(time, v, target, direction, from, to);
        if (found.empty())
            throw std::runtime_error("step: no crossing of the latch input");
        return found.front();
    };
    EdgeTiming timing;
    timing.rise = at(0.8) - at(0.2);
    timing.middle = at(0.5);
    return timing;
}

}

// Pad, termination, input stage, DAC, chain and the four samplers in track, as the chain bench
// loads them. `source` drives node dd with the open-circuit differential voltage.
std::string front_circuit(const FitSetup& setup, const std::string& title, const std::string& source,
                          bool with_chain)
{
    std::ostringstream out;
    out << preamble(setup, title, "la_chain.spice");
    out << "* supplies and bias\nVcc vcc 0 {vcc}\nVdd vdd 0 {vdd}\nIref vdd iref 100u\n"
           "xbias iref bias vcc vdd 0 rx_bias\n" << bias_nodeset << '\n';
    out << "* differential source, 50 ohm a side, common mode vcc - 20 mV\n"
           "* The source resistors are noiseless so that .noise sees the receiver alone.\n"
        << source << "Vcm cm 0 {vcc-0.02}\nEsp srcp cm dd 0 0.5\nEsn srcn cm dd 0 -0.5\n"
        << "Rsp srcp rxp 50 noisy=0\nRsn srcn rxn 50 noisy=0\n\n";
    out << "* front end, DAC at code 64\n"
           "xpadp rxp padp vcc 0 rx_esd_pad\nxpadn rxn padn vcc 0 rx_esd_pad\nxterm padp padn vcc 0 rx_term\n"
           "xinput padp padn inp inn idacp idacn vcc vdd 0 bias rx_input\n"
           "xdac";
    for (int b = 0; b < dac_bits; ++b)
        out << " c" << b;
    out << " vdd idacp idacn vdd 0 bias offset_dac\n";
    out << "* DAC lines from one code source, taken by the register with wclk held high\n";
    out << ".param dac_code=64\nVcode code 0 {dac_code}\n";
    // The register nodes get node sets at the code's levels, without which a fresh operating
    // point can end in NaN.
    for (int b = 0; b < dac_bits; ++b) {
        const std::string bit = "(floor(dac_code / " + std::to_string(1 << b) + ") - 2 * floor(dac_code / " +
                                std::to_string(2 << b) + "))";
        const std::string high = "{vdd * " + bit + "}", low = "{vdd * (1 - " + bit + ")}";
        const std::string flop = "xdac.xr" + std::to_string(b) + ".";
        out << ".nodeset v(" << flop << "x) = " << low << " v(" << flop << "y) = " << high << " v(" << flop
            << "z) = " << low << " v(xdac.c" << b << ") = " << high << " v(xdac.c" << b << "b) = " << low << '\n';
    }
    for (int b = 0; b < dac_bits; ++b)
        out << "Bc" << b << " c" << b << " 0 V = {vdd} * (floor((v(code) + 0.5) / " << (1 << b)
            << ") - 2 * floor((v(code) + 0.5) / " << (2 << b) << "))\n";
    // Gmin stepping wipes a static latch, and with wclk high the master holds whatever it had, so each
    // master node is also held at its line through 1 kohm. At the solution the holders carry no current.
    for (int b = 0; b < dac_bits; ++b)
        out << "Rhold" << b << " xdac.xr" << b << ".y c" << b << " 1k noisy=0\n";
    out << "xwire_inp inp 0 cparasitic c=8f\nxwire_inn inn 0 cparasitic c=8f\n"
           "xwire_dacp idacp 0 cparasitic c=10f\nxwire_dacn idacn 0 cparasitic c=10f\n\n";
    if (!with_chain) {
        out << "* first gain cell as the load\nxload inp inn l1p l1n vcc 0 bias ch_cell\n\n";
        return out.str();
    }
    out << "* gain chain\nxchain inp inn lap lan vcc 0 bias la_chain\n"
           "xwire_lap lap 0 cparasitic c=15f\nxwire_lan lan 0 cparasitic c=15f\n\n";
    out << "* samplers held in track\nVckp ckp 0 {vcc-0.85}\nVckn ckn 0 {vcc-1.15}\n";
    for (int k = 1; k <= 4; ++k)
        out << "xs" << k << " lap lan ckp ckn q" << k << "p q" << k << "n vcc 0 bias cml_latch units=10\n";
    out << '\n';
    return out.str();
}

std::string front_deck(const FitSetup& setup)
{
    std::ostringstream out;
    out << front_circuit(setup, "link fit: front end and chain, small signal, dc and DAC",
                         "Vd dd 0 dc 0 ac 1\n");
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "op\n";

    out << "\n* small signal\nac dec 40 10e6 100e9\n" << stage_vectors();
    out << "let src = (v(srcp) - v(rxp)) / 50\nlet rx = v(rxp) - v(rxn)\n";
    std::string columns;
    for (std::string node : {"pad", "in", "s1", "s2", "s3", "s4", "la", "src", "rx"}) {
        out << "let " << node << "_re = real(" << node << ")\nlet " << node << "_im = imag(" << node << ")\n";
        columns += " " + node + "_re " + node + "_im";
    }
    out << "wrdata " << setup.dir << "/front_ac.dat" << columns << '\n';

    out << "\n* noise at the latch input, sources noiseless\n";
    out << "noise v(lap,lan) vd dec 20 10e6 100e9\n";
    out << "echo \"fit_noise $&onoise_total\"\n";

    const std::string dc_columns = " pad in s1 s2 s3 s4 la q1 q3";
    out << "\n* static transfer, wide and near zero\n";
    out << "dc vd -0.2 0.2 0.004\n" << stage_vectors()
        << "let q1 = v(q1p) - v(q1n)\nlet q3 = v(q3p) - v(q3n)\n";
    out << "wrdata " << setup.dir << "/front_dc.dat" << dc_columns << '\n';
    out << "dc vd -0.002 0.002 2e-5\n" << stage_vectors()
        << "let q1 = v(q1p) - v(q1n)\nlet q3 = v(q3p) - v(q3n)\n";
    out << "wrdata " << setup.dir << "/front_fine.dat" << dc_columns << '\n';

    out << "quit\n.endc\n.end\n";
    return out.str();
}

std::string step_deck(const FitSetup& setup)
{
    std::ostringstream out;
    std::ostringstream source;
    source << "Vd dd 0 PWL(0 " << -step_level << " 181.25p " << -step_level << " 218.75p " << step_level
           << " 1181.25p " << step_level << " 1218.75p " << -step_level << ")\n";
    out << front_circuit(setup, "link fit: large-signal step through the chain", source.str());
    out << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    out << "tran 0.5p 2200p 0 1p\n" << stage_vectors();
    out << "wrdata " << setup.dir << "/step.dat pad in s1 s2 s3 s4 la\n";
    out << "quit\n.endc\n.end\n";
    return out.str();
}

void fit_amplifier(const FitSetup& setup, FitResult& result)
{
    LinkParams& p = result.params;
    auto figure = [&](const std::string& name, double value) { record(result, name, value); };

    // small signal
    Table ac = read_table(setup.dir + "/front_ac.dat", {});
    Sweep wide = sweep(read_table(setup.dir + "/front_dc.dat", {}));
    Table fine_table = read_table(setup.dir + "/front_fine.dat", {"q1", "q3"});
    Sweep fine = sweep(fine_table);

    // The first stage that compresses by more than 10 % at the lane's 20 mV pad level limits.
    std::vector<SmallSignal> small;
    for (const auto& stage : fine.stages)
        small.push_back(small_signal(fine.pad, stage));
    int limiting = first_limiting_stage(wide.pad, wide.stages, small, 0.02, 0.9);
    require(limiting >= 1, "no stage after the input stage limits at 20 mV (stage " + std::to_string(limiting) + ")");
    const std::string split = limiting == 0 ? "pad" : stage_nodes[limiting - 1];
    figure("limiting_stage", limiting);

    // front section
    Response all = response(ac, "la", "pad");
    Response front = response(ac, split, "pad");
    Response output = response(ac, "la", split);
    auto from_100mhz = [](const Response& r) {
        Response trimmed;
        for (std::size_t i = 0; i < r.frequency.size(); ++i)
            if (r.frequency[i] >= 99e6) {
                trimmed.frequency.push_back(r.frequency[i]);
                trimmed.value.push_back(r.value[i]);
            }
        return trimmed;
    };
    all = from_100mhz(all);
    front = from_100mhz(front);
    output = from_100mhz(output);
    double chain_bandwidth = bandwidth(all);
    figure("chain_bandwidth_ghz", chain_bandwidth / 1e9);
    figure("chain_gain_db", 20 * std::log10(std::abs(all.value[0])));

    // fitted down to 10 dB below the low-frequency gain
    RationalFit front_fit = fit_lowest_order(front, 5, std::min(falls_to(front, 0.316), 60e9), 0.03);
    RationalFit output_fit = fit_lowest_order(output, 6, std::min(falls_to(output, 0.316), 60e9), 0.03);
    p.front_gain = front_fit.gain;
    p.front_poles = front_fit.poles;
    p.front_zeros = front_fit.zeros;
    figure("front_gain", p.front_gain);
    figure("front_fit_error", front_fit.error);
    figure("output_fit_error", output_fit.error);
    figure("front_poles", front_fit.poles.size());
    figure("output_poles", output_fit.poles.size());
    require(p.front_gain > 2 && p.front_gain < 1000, "front gain " + std::to_string(p.front_gain));
    require(front_fit.error < 0.1 && output_fit.error < 0.1, "pole fit error above 0.1");
    for (double f : front_fit.poles)
        require(f > 2e9 && f < 500e9, "front pole at " + std::to_string(f / 1e9) + " GHz");
    // The VT/R chain droops gently from about 0.5 GHz at slow (0.1 dB at 1 GHz, 0.6 dB at 3 GHz), which the
    // output fit meets with a pole near 1.4 GHz and a zero beside it, so output poles may lie down to 1 GHz.
    for (double f : output_fit.poles)
        require(f > 1e9 && f < 500e9, "output pole at " + std::to_string(f / 1e9) + " GHz");
    require(output_fit.zeros.size() < output_fit.poles.size(), "output section with as many zeros as poles");
    for (double f : front_fit.zeros)
        require(f > 0.2e9 && f < 500e9, "front zero at " + std::to_string(f / 1e9) + " GHz");
    for (double f : output_fit.zeros)
        require(f > 0.2e9 && f < 500e9, "output zero at " + std::to_string(f / 1e9) + " GHz");

    // differential input admittance at the bond pads, from the source current
    {
        Response admittance = response(ac, "src", "rx");
        std::size_t low = 0, at_5ghz = 0;
        for (std::size_t i = 0; i < admittance.frequency.size(); ++i) {
            if (std::fabs(std::log(admittance.frequency[i] / 100e6)) <
                std::fabs(std::log(admittance.frequency[low] / 100e6)))
                low = i;
            if (std::fabs(std::log(admittance.frequency[i] / 5e9)) <
                std::fabs(std::log(admittance.frequency[at_5ghz] / 5e9)))
                at_5ghz = i;
        }
        p.input_resistance = 1.0 / admittance.value[low].real();
        p.input_capacitance = admittance.value[at_5ghz].imag() / (2 * pi * admittance.frequency[at_5ghz]);
        require(p.input_resistance > 70 && p.input_resistance < 130, "input resistance");
        require(p.input_capacitance > 10e-15 && p.input_capacitance < 500e-15, "input capacitance");
        figure("input_resistance_ohm", p.input_resistance);
        figure("input_capacitance_ff", p.input_capacitance * 1e15);
    }

    // static limiter from the split node to the latch input, wide sweep with the fine one inside
    {
        const auto& split_wide = limiting == 0 ? wide.pad : wide.stages[limiting - 1];
        const auto& split_fine = limiting == 0 ? fine.pad : fine.stages[limiting - 1];
        // Far out the split node folds back as its own stage saturates, so the wide sweep is used only
        // as far as the split node keeps rising either side of the middle.
        std::vector<std::pair<double, double>> points;
        std::size_t middle = split_wide.size() / 2, first = middle, last = middle;
        while (first > 0 && split_wide[first - 1] < split_wide[first])
            --first;
        while (last + 1 < split_wide.size() && split_wide[last + 1] > split_wide[last])
            ++last;
        for (std::size_t i = first; i <= last; ++i)
            if (split_wide[i] < split_fine.front() || split_wide[i] > split_fine.back())
                points.push_back({split_wide[i], wide.stages.back()[i]});
        for (std::size_t i = 0; i < split_fine.size(); i += 5)
            points.push_back({split_fine[i], fine.stages.back()[i]});
        std::sort(points.begin(), points.end());
        for (const auto& [in, out] : points) {
            if (!p.limiter_in.empty() && in <= p.limiter_in.back() + 1e-9)
                continue;
            p.limiter_in.push_back(in);
            p.limiter_out.push_back(out);
        }
        double swing = 0.5 * (p.limiter_out.back() - p.limiter_out.front());
        // The output eases back a few mV under heavy overdrive, which the table keeps.
        for (std::size_t i = 1; i < p.limiter_out.size(); ++i)
            require(p.limiter_out[i] >= p.limiter_out[i - 1] - 0.03 * swing, "limiter falls as its input rises");
        figure("limiter_swing_mv", swing * 1e3);
        require(swing > 0.1 && swing < 1.0, "limiter swing " + std::to_string(swing));
        double small_signal = (fine.stages.back()[fine.pad.size() / 2 + 1] - fine.stages.back()[fine.pad.size() / 2 - 1]) /
                              (split_fine[fine.pad.size() / 2 + 1] - split_fine[fine.pad.size() / 2 - 1]);
        figure("limiter_gain", small_signal);

        // dc gain to the split node agrees with the small-signal fit
        double dc_gain = (split_fine.back() - split_fine.front()) / (fine.pad.back() - fine.pad.front());
        require(std::fabs(dc_gain / p.front_gain - 1) < 0.1,
                "dc gain " + std::to_string(dc_gain) + " against " + std::to_string(p.front_gain) + " at 100 MHz");
    }

    // latch offsets, negated from where each tracking latch's output crosses zero
    {
        const auto& la = fine.stages.back();
        p.data_latch_offset = latch_offset(la, fine_table.column("q1"));
        p.edge_latch_offset = latch_offset(la, fine_table.column("q3"));
        figure("data_latch_offset_mv", p.data_latch_offset * 1e3);
        figure("edge_latch_offset_mv", p.edge_latch_offset * 1e3);
        require(std::fabs(p.data_latch_offset) < 0.02 && std::fabs(p.edge_latch_offset) < 0.02, "latch offset");
    }

    // output section and delay from the large-signal step
    {
        Table step = read_table(setup.dir + "/step.dat", {"pad", "la"});
        const auto& time = step.columns[0];
        require(time.back() > step_stop * 0.999, "step transient ended early");
        const double dt = 0.1e-12;
        std::vector<double> grid_time, pad_wave;
        for (double t = 0; t <= step_stop; t += dt) {
            grid_time.push_back(t);
            pad_wave.push_back(interpolate(time, step.column("pad"), t));
        }
        std::vector<double> front_wave = filter(pad_wave, dt, p.front_poles, p.front_zeros);
        for (double& v : front_wave)
            v = table_lookup(p.limiter_in, p.limiter_out, v * p.front_gain);

        const auto& measured = step.column("la");
        EdgeTiming rise = edge_timing(time, measured, step_rise - 50e-12, step_fall - 50e-12, +1);
        EdgeTiming fall = edge_timing(time, measured, step_fall - 50e-12, step_stop, -1);
        auto model_edges = [&](double scale, EdgeTiming& model_rise, EdgeTiming& model_fall) {
            std::vector<double> poles = output_fit.poles, zeros = output_fit.zeros;
            for (double& f : poles)
                f *= scale;
            for (double& f : zeros)
                f *= scale;
            std::vector<double> wave = filter(front_wave, dt, poles, zeros);
            model_rise = edge_timing(grid_time, wave, step_rise - 50e-12, step_fall - 50e-12, +1);
            model_fall = edge_timing(grid_time, wave, step_fall - 50e-12, step_stop, -1);
        };
        // scale the output poles until the modelled edge is as fast as the measured one
        double target = 0.5 * (rise.rise + fall.rise);
        double low = 0.2, high = 5.0;
        EdgeTiming model_rise, model_fall;
        model_edges(high, model_rise, model_fall);
        require(0.5 * (model_rise.rise + model_fall.rise) < target, "measured latch-input edge faster than any fit");
        model_edges(low, model_rise, model_fall);
        require(0.5 * (model_rise.rise + model_fall.rise) > target, "measured latch-input edge slower than any fit");
        for (int i = 0; i < 40; ++i) {
            double middle = std::sqrt(low * high);
            model_edges(middle, model_rise, model_fall);
            (0.5 * (model_rise.rise + model_fall.rise) > target ? low : high) = middle;
        }
        double scale = std::sqrt(low * high);
        model_edges(scale, model_rise, model_fall);
        p.output_poles = output_fit.poles;
        p.output_zeros = output_fit.zeros;
        for (double& f : p.output_poles)
            f *= scale;
        for (double& f : p.output_zeros)
            f *= scale;
        p.output_delay = 0.5 * ((rise.middle - model_rise.middle) + (fall.middle - model_fall.middle));
        {
            std::vector<double> poles = p.output_poles, zeros = p.output_zeros;
            std::vector<double> wave = filter(front_wave, dt, poles, zeros);
            double sum = 0;
            int count = 0;
            for (double t = step_rise - 100e-12; t < step_stop - p.output_delay; t += 1e-12, ++count) {
                double difference = interpolate(grid_time, wave, t) - interpolate(time, measured, t + p.output_delay);
                sum += difference * difference;
            }
            double error = std::sqrt(sum / count);
            figure("step_model_error_mv", error * 1e3);
            require(error < 0.1 * (p.limiter_out.back() - p.limiter_out.front()), "modelled step off by " +
                                                                                   std::to_string(error * 1e3) + " mV rms");
        }
        figure("output_pole_scale", scale);
        figure("latch_edge_ps", target * 1e12);
        figure("output_delay_ps", p.output_delay * 1e12);
        double pad_rise = step_rise, pad_fall = step_fall;
        figure("pad_to_latch_ps", 0.5 * (rise.middle - pad_rise + fall.middle - pad_fall) * 1e12);
        require(p.output_delay >= 0 && p.output_delay < 300e-12, "output delay");
        require(std::fabs(rise.middle - fall.middle + 1000e-12) < 10e-12, "rising and falling delays differ");
    }

    // noise
    {
        auto rows = read_tagged(setup.dir + "/fit_front.log", "fit_noise", 1);
        require(rows.size() == 1, "noise total printed " + std::to_string(rows.size()) + " times");
        p.input_noise_rms = rows[0][0] / std::abs(all.value[0]);
        figure("input_noise_uv", p.input_noise_rms * 1e6);
        require(p.input_noise_rms > 10e-6 && p.input_noise_rms < 2e-3, "input noise");
    }
}

}

}
