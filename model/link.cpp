#include "link.hpp"

#include "fft.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <stdexcept>
#include <string>

namespace snelim {

namespace {

constexpr double pi = 3.14159265358979323846;
const std::complex<double> j{0.0, 1.0};

double sinc(double x)
{
    if (std::fabs(x) < 1e-12)
        return 1.0;
    return std::sin(pi * x) / (pi * x);
}

// into [low, low + period)
double wrap(double t, double low, double period)
{
    return t - period * std::floor((t - low) / period);
}

// The step response is cut where it stays this close to its value at 8 ns. The skin-effect
// tail beyond that moves the pad by well under 1 % of the swing and is left out.
constexpr double settle_share = 2e-3;

// The self-heating droop builds up over a 31-bit run with this time constant.
constexpr double baseline_time = 31 * link_unit_interval / 3;

}

std::complex<double> front_transfer(const LinkParams& params, double f)
{
    std::complex<double> h = params.front_gain;
    for (double zero : params.front_zeros)
        h *= 1.0 + j * f / zero;
    for (double pole : params.front_poles)
        h /= 1.0 + j * f / pole;
    return h;
}

double limiter(const LinkParams& params, double x)
{
    const auto& in = params.limiter_in;
    const auto& out = params.limiter_out;
    if (x <= in.front())
        return out.front();
    if (x >= in.back())
        return out.back();
    std::size_t k = std::upper_bound(in.begin(), in.end(), x) - in.begin();
    double share = (x - in[k - 1]) / (in[k] - in[k - 1]);
    return out[k - 1] + share * (out[k] - out[k - 1]);
}

double limiter_slope(const LinkParams& params, double x)
{
    const auto& in = params.limiter_in;
    const auto& out = params.limiter_out;
    if (x <= in.front() || x >= in.back())
        return 0.0;
    std::size_t k = std::upper_bound(in.begin(), in.end(), x) - in.begin();
    return (out[k] - out[k - 1]) / (in[k] - in[k - 1]);
}

Pole::Pole(double frequency, double dt)
    : tau_(1.0 / (2 * pi * frequency)), decay_(std::exp(-dt / tau_)), dt_(dt)
{
    if (!(frequency > 0))
        throw std::invalid_argument("pole frequency must be positive");
}

double Pole::step(double input)
{
    double slope = (input - last_input_) / dt_;
    output_ = input - tau_ * slope + (output_ - last_input_ + tau_ * slope) * decay_;
    last_input_ = input;
    return output_;
}

void Pole::reset(double level)
{
    last_input_ = level;
    output_ = level;
}

int pi_code(const PiLineState& lines)
{
    int filled = 0;
    while (filled < 16 && (lines.unit >> filled) & 1)
        ++filled;
    if (lines.unit >> filled)
        throw std::invalid_argument("interpolator unit lines are not a thermometer");

    if (filled == 0)
        return lines.sign0 ? 0 : 32;
    if (filled == 16)
        return lines.sign1 ? 16 : 48;
    int quadrant = lines.sign0 ? (lines.sign1 ? 0 : 3) : (lines.sign1 ? 1 : 2);
    return 16 * quadrant + (quadrant % 2 == 0 ? filled : 16 - filled);
}

double gaussian_tail(double margin, double sigma)
{
    if (!(sigma > 0))
        throw std::invalid_argument("Gaussian tail needs a positive sigma");
    return 0.5 * std::erfc(margin / (sigma * std::sqrt(2.0)));
}

// The time and voltage tails are added. Near a crossing both see the same noise, so the sum errs high.
double sample_ber(const DataSample& sample, const ErrorTerms& terms)
{
    if (std::isnan(sample.volts))
        throw std::invalid_argument("sample without its voltage");
    if (sample.sent >= 0 && sample.value != sample.sent)
        return 1.0;

    double ber = 0;
    if (sample.left >= 0)
        ber += gaussian_tail(sample.left - terms.time_loss, terms.jitter);
    if (sample.right >= 0)
        ber += gaussian_tail(sample.right - terms.time_loss, terms.jitter);

    const int expected = sample.sent >= 0 ? sample.sent : sample.value;
    const double margin = (expected ? sample.volts : -sample.volts) - terms.offset;
    ber += gaussian_tail(margin, terms.noise);
    return std::min(ber, 1.0);
}

PatternSource::PatternSource(Pattern pattern)
    : pattern_(pattern), state_(pattern == Pattern::prbs7 ? 0x7fu : 0x7fffffffu)
{
}

int PatternSource::next()
{
    if (pattern_ == Pattern::prbs7) {
        int out = (state_ >> 6) & 1;
        uint32_t feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_ = ((state_ << 1) | feedback) & 0x7fu;
        return out;
    }
    int out = (state_ >> 30) & 1;
    uint32_t feedback = ((state_ >> 30) ^ (state_ >> 27)) & 1;
    state_ = ((state_ << 1) | feedback) & 0x7fffffffu;
    return out;
}

LinkModel::LinkModel(const LinkParams& params, const Channel& channel, const Stimulus& stimulus)
    : params_(params), stimulus_(stimulus), dt_(link_unit_interval / grid_points_per_ui),
      pattern_(stimulus.pattern), baseline_decay_(std::exp(-dt_ / baseline_time)), random_(stimulus.seed)
{
    // Step response of channel and front section, from a long source pulse. A level step of one
    // is half of the launch.
    if (!(stimulus.launch > 0))
        throw std::invalid_argument("launch must be positive");
    const std::size_t points = 1u << 15;
    step_dt_ = 0.5e-12;
    // Time zero of the step is the 50 % point of the source edge, put on a sample of the FFT.
    const double zero_time = 120e-12;
    Bit bit;
    bit.amplitude = 0.5 * stimulus.launch;
    bit.width = 8e-9;
    const double ramp = bit.ramp();
    bit.start = zero_time - 0.5 * ramp;
    const double centre = bit.start + 0.5 * ramp + 0.5 * bit.width;
    const double df = 1.0 / (step_dt_ * double(points));
    const double z_side = params.input_resistance / 2;
    const double c_side = 2 * params.input_capacitance;

    std::vector<std::complex<double>> spectrum(points);
    for (std::size_t k = 0; k <= points / 2; ++k) {
        const double f = std::max(double(k) * df, 1e3);
        const Abcd network = channel_abcd(channel, f, Ends::source_pad) * shunt(j * (2 * pi * f * c_side));
        const std::complex<double> h = voltage_transfer(network, channel.z_port, z_side) * front_transfer(params, f);
        const std::complex<double> source = bit.width * sinc(double(k) * df * bit.width) *
                                            sinc(double(k) * df * ramp) *
                                            std::exp(-j * (2 * pi * double(k) * df * centre));
        spectrum[k] = 2.0 * bit.amplitude * h * source;
        if (k > 0 && k < points / 2)
            spectrum[points - k] = std::conj(spectrum[k]);
    }
    spectrum[points / 2] = spectrum[points / 2].real();
    fft(spectrum, true);

    const std::size_t first = static_cast<std::size_t>(std::lround(zero_time / step_dt_));
    const std::size_t last = static_cast<std::size_t>((bit.start + bit.width - 100e-12) / step_dt_);
    for (std::size_t n = first; n < last; ++n)
        step_.push_back(spectrum[n].real() / step_dt_);
    step_final_ = step_.back();
    std::size_t settled = step_.size();
    while (settled > 1 && std::fabs(step_[settled - 1] - step_final_) <= settle_share * std::fabs(step_final_))
        --settled;
    step_.resize(std::min(step_.size(), settled + 1));
    if (!(std::fabs(step_final_) > 0) || double(step_.size()) * step_dt_ > 6e-9)
        throw std::runtime_error("link step response does not settle within 6 ns");
    window_ = double(step_.size() - 1) * step_dt_;

    // Zero k sits on the section of pole k, (1 + s / wz) / (1 + s / wp).
    if (params.output_zeros.size() > params.output_poles.size())
        throw std::runtime_error("output section has more zeros than poles");
    for (std::size_t k = 0; k < params.output_poles.size(); ++k) {
        output_poles_.emplace_back(params.output_poles[k], dt_);
        output_zero_gain_.push_back(k < params.output_zeros.size()
                                        ? params.output_poles[k] / params.output_zeros[k]
                                        : 0.0);
        output_lag_ += 1 / (2 * pi * params.output_poles[k]);
        if (k < params.output_zeros.size())
            output_lag_ -= 1 / (2 * pi * params.output_zeros[k]);
    }

    // limiter input where the data latch input crosses its threshold
    {
        double low = params.limiter_in.front(), high = params.limiter_in.back();
        auto above = [&](double x) { return limiter(params, x) + params.data_latch_offset > 0; };
        if (above(low) || !above(high))
            throw std::runtime_error("the limiter never crosses the data latch threshold");
        for (int k = 0; k < 100; ++k) {
            double middle = 0.5 * (low + high);
            (above(middle) ? high : low) = middle;
        }
        threshold_ = 0.5 * (low + high);
    }

    // word map, periodic once the tree is full
    std::vector<ModelWord> words = tree_words(stimulus.dividers, 16 * 8);
    const ModelWord& reference = words.at(4);
    const ModelWord& following = words.at(5);
    for (int i = 0; i < word_bits; ++i) {
        if (reference.data[i] < 0 || reference.edge[i] < 0 || following.data[i] != reference.data[i] + 32 ||
            following.edge[i] != reference.edge[i] + 32)
            throw std::runtime_error("bit map is not periodic by 32 samples a word");
        data_index_[i] = reference.data[i] - 32 * 4;
        edge_index_[i] = reference.edge[i] - 32 * 4;
    }
    if (following.load_cycle != reference.load_cycle + 16)
        throw std::runtime_error("words are not loaded every 16 data clock cycles");
    load_cycle_ = reference.load_cycle - 16 * 4;
}

double LinkModel::source_time(long bit) const
{
    const double nominal = double(bit) * link_unit_interval;
    return nominal / (1.0 + stimulus_.frequency_offset) +
           0.5 * stimulus_.sine_jitter_pp * std::sin(2 * pi * stimulus_.sine_frequency * nominal);
}

void LinkModel::send_bits(double until)
{
    while (source_time(next_bit_) <= until) {
        int bit = pattern_.next();
        int level = quiet_ && stimulus_.obeys_quiet ? 0 : (bit ? 1 : -1);
        if (level != level_)
            transitions_.push_back({source_time(next_bit_), double(level - level_)});
        sent_.push_back({source_time(next_bit_), bit});
        level_ = level;
        ++next_bit_;
    }
}

double LinkModel::offset_at(double t) const
{
    double drift_time = std::clamp(t, stimulus_.drift_start, std::max(stimulus_.drift_start, stimulus_.drift_stop)) -
                        stimulus_.drift_start;
    return params_.input_offset + params_.dac_volts_per_code * (active_.dac - params_.dac_zero_code) +
           stimulus_.offset_drift * drift_time;
}

void LinkModel::extend_grid(double until)
{
    const double droop = params_.baseline_shift / (1.0 - std::exp(-3.0));

    while (grid_.empty() || now() < until) {
        const double t = grid_start_ + double(grid_.size()) * dt_;
        send_bits(t);
        while (!transitions_.empty() && t - transitions_.front().time >= window_) {
            settled_ += transitions_.front().change * step_final_;
            transitions_.pop_front();
        }

        // channel and front section
        double x = settled_ + params_.front_gain * offset_at(t);
        for (const Transition& transition : transitions_) {
            double age = t - transition.time;
            if (age <= 0)
                break;
            double position = age / step_dt_;
            std::size_t k = static_cast<std::size_t>(position);
            double share = position - double(k);
            x += transition.change * (step_[k] + share * (step_[k + 1] - step_[k]));
        }

        // limiter and output section
        double y = limiter(params_, x);
        if (grid_.empty())
            for (Pole& pole : output_poles_)
                pole.reset(y);
        for (std::size_t k = 0; k < output_poles_.size(); ++k) {
            double lag = output_poles_[k].step(y);
            y = output_zero_gain_[k] > 0 ? lag + output_zero_gain_[k] * (y - lag) : lag;
        }
        if (droop != 0) {
            baseline_ = baseline_decay_ * baseline_ + (1 - baseline_decay_) * (y > 0 ? 1.0 : -1.0);
            y -= droop * baseline_;
        }

        // crossings: their slopes while samples are kept, and the lag from limiter input to latch input
        if (!grid_.empty()) {
            const double before = grid_.back() - threshold_, after = x - threshold_;
            if ((after > 0) != (before > 0)) {
                last_limiter_crossing_ = t - dt_ * after / (after - before);
                if (keep_samples_) {
                    limiter_slope_sum_ += std::fabs(after - before) / dt_;
                    ++limiter_slope_count_;
                }
            }
            const double level = y + params_.data_latch_offset, previous = latch_grid_.back() + params_.data_latch_offset;
            if ((level > 0) != (previous > 0)) {
                const double crossing = t - dt_ * level / (level - previous);
                if (last_limiter_crossing_ >= 0 && crossing - last_limiter_crossing_ < link_unit_interval) {
                    lag_sum_ += crossing - last_limiter_crossing_;
                    ++lag_count_;
                }
                last_limiter_crossing_ = -1;
                if (keep_samples_) {
                    slope_sum_ += std::fabs(level - previous) / dt_;
                    ++slope_count_;
                }
            }
        }
        if (keep_latch_) {
            latch_time.push_back(t + params_.output_delay);
            latch_value.push_back(y);
        }
        grid_.push_back(x);
        latch_grid_.push_back(y);
    }

    // keep the last 128 UI
    const std::size_t keep = 128 * grid_points_per_ui;
    if (grid_.size() > 4 * keep) {
        const std::size_t drop = grid_.size() - keep;
        grid_.erase(grid_.begin(), grid_.begin() + drop);
        latch_grid_.erase(latch_grid_.begin(), latch_grid_.begin() + drop);
        grid_start_ += double(drop) * dt_;
        while (sent_.size() > 1 && sent_[1].time < grid_start_ - 64 * link_unit_interval)
            sent_.pop_front();
    }
}

void LinkModel::set_drift(double volts_per_second, double start, double stop)
{
    stimulus_.offset_drift = volts_per_second;
    stimulus_.drift_start = start;
    stimulus_.drift_stop = stop;
}

double LinkModel::trimmed_offset() const
{
    double gain = params_.front_gain * limiter_slope(params_, 0.0);
    return offset_at(now()) + params_.data_latch_offset / gain;
}

double LinkModel::crossing_slope() const
{
    if (slope_count_ == 0)
        throw std::runtime_error("no crossing of the latch input was seen");
    return slope_sum_ / double(slope_count_) / small_signal_gain();
}

double LinkModel::limiter_crossing_slope() const
{
    if (limiter_slope_count_ == 0)
        throw std::runtime_error("no crossing of the limiter input was seen");
    return limiter_slope_sum_ / double(limiter_slope_count_) / params_.front_gain;
}

// A limited edge crosses sooner through the output poles than their group delay would give, so the lag
// is measured on the model's own crossings once there are any.
double LinkModel::output_lag() const
{
    return lag_count_ > 0 ? lag_sum_ / double(lag_count_) : output_lag_;
}

double LinkModel::small_signal_gain() const
{
    double gain = params_.front_gain * limiter_slope(params_, threshold_);
    if (!(gain > 0))
        throw std::runtime_error("no small-signal gain at the latch threshold");
    return gain;
}

int LinkModel::sent_bit(double instant) const
{
    const double t = instant - latency_;
    auto after = std::upper_bound(sent_.begin(), sent_.end(), t,
                                  [](double time, const SentBit& bit) { return time < bit.time; });
    if (after == sent_.begin())
        throw std::out_of_range("sent bit asked outside the kept record");
    return std::prev(after)->value;
}

double LinkModel::latch_input(double t) const
{
    double position = (t - params_.output_delay - grid_start_) / dt_;
    if (position < 0 || position > double(grid_.size() - 1))
        throw std::out_of_range("latch input asked outside the kept window");
    std::size_t k = std::min(static_cast<std::size_t>(position), grid_.size() - 2);
    double share = position - double(k);
    return latch_grid_[k] + share * (latch_grid_[k + 1] - latch_grid_[k]);
}

double LinkModel::pre_limiter(double t) const
{
    double position = (t - params_.output_delay - grid_start_) / dt_;
    if (position < 0 || position > double(grid_.size() - 1))
        throw std::out_of_range("limiter input asked outside the kept window");
    std::size_t k = std::min(static_cast<std::size_t>(position), grid_.size() - 2);
    double share = position - double(k);
    return grid_[k] + share * (grid_[k + 1] - grid_[k]);
}

int LinkModel::decide(double instant, double latch_offset, bool is_data)
{
    double t = instant + stimulus_.random_jitter * gauss_(random_);
    double v = latch_input(t) + latch_offset;

    // Noise is input-referred, so it reaches the latch through the local small-signal gain.
    if (stimulus_.noise && params_.input_noise_rms > 0)
        v += params_.input_noise_rms * gauss_(random_) * params_.front_gain *
             limiter_slope(params_, pre_limiter(t));
    int value = v > 0;
    if (is_data)
        keep(instant, value);
    return value;
}

void LinkModel::keep(double instant, int value)
{
    if (!keep_samples_)
        return;
    auto level = [&](double t) { return latch_input(t) + params_.data_latch_offset; };
    const double start = level(instant);
    auto crossing = [&](double direction) {
        double previous_t = instant, previous = start;
        for (int k = 1; k <= grid_points_per_ui; ++k) {
            double t = instant + direction * k * dt_;
            double v = level(t);
            if ((v > 0) != (previous > 0))
                return std::fabs(previous_t + (t - previous_t) * previous / (previous - v) - instant);
            previous_t = t;
            previous = v;
        }
        return -1.0;
    };
    DataSample sample;
    sample.instant = instant;
    sample.left = crossing(-1);
    sample.right = crossing(+1);
    sample.centre = sample.left >= 0 && sample.right >= 0 ? instant + 0.5 * (sample.right - sample.left) : instant;
    sample.value = value;
    if (latency_ >= 0)
        sample.sent = sent_bit(instant);

    sample.volts = (pre_limiter(instant - output_lag()) - threshold_) / params_.front_gain;
    samples.push_back(sample);
}

void LinkModel::apply_codes()
{
    for (int code : {codes_.data, codes_.edge})
        if (code < 0 || code >= interpolator_codes)
            throw std::out_of_range("interpolator code " + std::to_string(code) + " outside 0..63");
    if (codes_.dac < 0 || codes_.dac >= dac_codes)
        throw std::out_of_range("DAC code " + std::to_string(codes_.dac) + " outside 0.." + std::to_string(dac_codes - 1));

    // The data clock phase is kept unwrapped, so a step across the code wrap moves it by one code.
    const auto& data = params_.data_instant;
    if (!codes_applied_)
        phase_ = data[codes_.data];
    else
        phase_ += wrap(data[codes_.data] - data[active_.data], -0.5 * clock_period, clock_period);
    edge_delay_ = wrap(params_.edge_instant[codes_.edge] - data[codes_.data], 0.0, clock_period);

    data_falling_delay_ = wrap(params_.data_falling_instant[codes_.data] - data[codes_.data], 0.0, clock_period);
    edge_falling_delay_ = wrap(params_.edge_falling_instant[codes_.edge] - data[codes_.data], 0.0, clock_period);
    active_ = codes_;
    codes_applied_ = true;
}

void LinkModel::run_cycle()
{
    const double rising = double(cycle_) * clock_period + phase_;
    const double edge = rising + edge_delay_;
    const double last = rising + std::max({edge_delay_, data_falling_delay_, edge_falling_delay_});
    const double margin = 4 * link_unit_interval + 6 * stimulus_.random_jitter;
    extend_grid(last - params_.output_delay + margin);

    const std::size_t needed = static_cast<std::size_t>(2 * cycle_ + 3);
    if (data_.size() < needed) {
        data_.resize(needed, 0);
        edge_.resize(needed, 0);
    }
    data_[2 * cycle_] = decide(rising, params_.data_latch_offset, true);
    data_[2 * cycle_ + 1] = decide(rising + data_falling_delay_, params_.data_latch_offset, true);
    edge_[2 * cycle_ + 1] = decide(edge, params_.edge_latch_offset, false);
    edge_[2 * cycle_ + 2] = decide(rising + edge_falling_delay_, params_.edge_latch_offset, false);
    ++cycle_;
}

LaneWord LinkModel::next_word()
{
    apply_codes();
    const long load = load_cycle_ + 16 * words_;
    while (cycle_ <= load)
        run_cycle();

    LaneWord word;
    const long shift = 32 * words_;
    for (int i = 0; i < word_bits; ++i) {
        long d = data_index_[i] + shift, e = edge_index_[i] + shift;
        if (d >= 0 && data_[d])
            word.d |= 1u << i;
        if (e >= 0 && edge_[e])
            word.e |= 1u << i;
    }
    ++words_;
    return word;
}

}
