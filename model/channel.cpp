#include "channel.hpp"

#include "fft.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace snelim {

namespace {

constexpr cplx j{0.0, 1.0};

double omega(double f) { return 2.0 * M_PI * f; }

double sinc(double x) { return x == 0.0 ? 1.0 : std::sin(M_PI * x) / (M_PI * x); }

// Least squares by normal equations, for a handful of unknowns
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& rhs)
{
    const std::size_t n = rows.empty() ? 0 : rows[0].size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t p = 0; p < n; ++p) {
            for (std::size_t q = 0; q < n; ++q)
                a[p][q] += rows[r][p] * rows[r][q];
            a[p][n] += rows[r][p] * rhs[r];
        }

    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::abs(a[r][col]) > std::abs(a[pivot][col]))
                pivot = r;
        std::swap(a[col], a[pivot]);
        if (a[col][col] == 0.0)
            throw std::runtime_error("least_squares: singular system");
        for (std::size_t r = 0; r < n; ++r) {
            if (r == col)
                continue;
            const double factor = a[r][col] / a[col][col];
            for (std::size_t q = col; q <= n; ++q)
                a[r][q] -= factor * a[col][q];
        }
    }

    std::vector<double> x(n);
    for (std::size_t p = 0; p < n; ++p)
        x[p] = a[p][n] / a[p][p];
    return x;
}

std::vector<double> log_spaced(double low, double high, int count)
{
    std::vector<double> values(count);
    for (int i = 0; i < count; ++i)
        values[i] = count == 1 ? low : low * std::pow(high / low, double(i) / (count - 1));
    return values;
}

// Poles reach past the fit band by a factor span so the fit holds up to its edges
std::vector<double> pole_taus(double f_low, double f_high, int poles, double span)
{
    std::vector<double> tau;
    for (double f : log_spaced(f_low / span, f_high * span, poles))
        tau.push_back(1.0 / omega(f));
    return tau;
}

// Fits target(f) by a sum of fixed basis functions. A negative weight would make a
// negative element, so the most negative one is dropped and the rest refitted.
// Real and imaginary parts are matched each to its own relative error, so the
// small loss part of the dielectric is fitted as well as its capacitance.
PoleFit fit_basis(const std::function<cplx(double)>& target,
                  const std::vector<std::function<cplx(double)>>& basis,
                  double f_low, double f_high)
{
    const std::vector<double> freqs = log_spaced(f_low, f_high, 60);
    std::vector<bool> active(basis.size(), true);
    std::vector<double> weight(basis.size(), 0.0);

    for (;;) {
        std::vector<std::size_t> index;
        for (std::size_t k = 0; k < basis.size(); ++k)
            if (active[k])
                index.push_back(k);

        std::vector<std::vector<double>> rows;
        std::vector<double> rhs;
        for (double f : freqs) {
            const cplx t = target(f);
            std::vector<double> re, im;
            for (std::size_t k : index) {
                const cplx b = basis[k](f);
                re.push_back(b.real() / std::abs(t.real()));
                im.push_back(b.imag() / std::abs(t.imag()));
            }
            rows.push_back(re);
            rhs.push_back(t.real() / std::abs(t.real()));
            rows.push_back(im);
            rhs.push_back(t.imag() / std::abs(t.imag()));
        }
        const std::vector<double> x = least_squares(rows, rhs);

        std::size_t worst = index.size();
        for (std::size_t i = 0; i < index.size(); ++i)
            if (x[i] < 0.0 && (worst == index.size() || x[i] < x[worst]))
                worst = i;
        if (worst == index.size()) {
            std::fill(weight.begin(), weight.end(), 0.0);
            for (std::size_t i = 0; i < index.size(); ++i)
                weight[index[i]] = x[i];
            break;
        }
        active[index[worst]] = false;
    }

    PoleFit fit;
    fit.weight = weight;
    for (double f : log_spaced(f_low, f_high, 400)) {
        const cplx t = target(f);
        cplx value{0.0};
        for (std::size_t k = 0; k < basis.size(); ++k)
            value += weight[k] * basis[k](f);
        fit.max_error = std::max({fit.max_error,
                                  std::abs(value.real() - t.real()) / std::abs(t.real()),
                                  std::abs(value.imag() - t.imag()) / std::abs(t.imag())});
    }
    return fit;
}

}  // namespace

// ABCD algebra
Abcd operator*(const Abcd& l, const Abcd& r)
{
    return {l.a * r.a + l.b * r.c, l.a * r.b + l.b * r.d,
            l.c * r.a + l.d * r.c, l.c * r.b + l.d * r.d};
}

Abcd series(cplx z) { return {1.0, z, 0.0, 1.0}; }
Abcd shunt(cplx y) { return {1.0, 0.0, y, 1.0}; }

// Line constants
double inductance(const Line& line) { return line.z0 * std::sqrt(line.eps_eff) / speed_of_light; }
double capacitance(const Line& line) { return std::sqrt(line.eps_eff) / (speed_of_light * line.z0); }
double flight_time(const Line& line) { return line.length * std::sqrt(line.eps_eff) / speed_of_light; }

// Z = Rdc + (1 + j) Rs sqrt(f) + j w L
// The j Rs sqrt(f) term is the internal inductance that goes with the skin
// resistance. Without it the line is not causal and no R-L ladder can follow it.
cplx series_impedance(const Line& line, double f)
{
    return line.r_dc + (1.0 + j) * line.r_skin * std::sqrt(f) + j * omega(f) * inductance(line);
}

// Y = j w C (f / fref)^(-2 theta / pi) exp(-j theta), tan(theta) = tan(delta)
// This gives G = w C tan(delta) with the slow fall of C that a constant loss
// tangent needs to stay causal. C is exact at fref.
cplx shunt_admittance(const Line& line, double f, double f_ref)
{
    const double theta = std::atan(line.tan_delta);
    return j * omega(f) * capacitance(line) * std::pow(f / f_ref, -2.0 * theta / M_PI) *
           std::exp(-j * theta);
}

Abcd line_abcd(const Line& line, double f, double f_ref)
{
    const cplx z = series_impedance(line, f);
    const cplx y = shunt_admittance(line, f, f_ref);
    const cplx gamma_l = std::sqrt(z * y) * line.length;
    const cplx zc = std::sqrt(z / y);
    return {std::cosh(gamma_l), zc * std::sinh(gamma_l), std::sinh(gamma_l) / zc, std::cosh(gamma_l)};
}

Abcd with_pads(const Abcd& core, double f, double c_pad, Ends ends)
{
    const Abcd pad = shunt(j * omega(f) * c_pad);
    switch (ends) {
    case Ends::bare: return core;
    case Ends::source_pad: return pad * core;
    case Ends::both_pads: return pad * core * pad;
    }
    return core;
}

Abcd channel_abcd(const Channel& channel, double f, Ends ends)
{
    const Abcd core = line_abcd(channel.flex, f, channel.f_ref) *
                      line_abcd(channel.stripline, f, channel.f_ref);
    return with_pads(core, f, channel.c_pad, ends);
}

// Port figures
cplx s21(const Abcd& m, double z) { return 2.0 / (m.a + m.b / z + m.c * z + m.d); }

cplx s11(const Abcd& m, double z)
{
    return (m.a + m.b / z - m.c * z - m.d) / (m.a + m.b / z + m.c * z + m.d);
}

cplx input_impedance(const Abcd& m, double z_load) { return (m.a * z_load + m.b) / (m.c * z_load + m.d); }

cplx voltage_transfer(const Abcd& m, double z_source, double z_load)
{
    return z_load / (m.a * z_load + m.b + z_source * (m.c * z_load + m.d));
}

double db(cplx x) { return 20.0 * std::log10(std::abs(x)); }

double group_delay(const Network& network, double z_port, double f)
{
    const double step = f * 1e-4;
    const cplx ratio = s21(network(f + step), z_port) / s21(network(f - step), z_port);
    return -std::arg(ratio) / omega(2.0 * step);
}

// Loss fit
Channel unfitted_channel()
{
    Channel channel;
    channel.flex = {"flex", 3e-3, 40.0, 3.2, 25.0, 0.003, 0.005};
    channel.stripline = {"stripline", 30e-3, 50.0, 3.7, 40.0, 0.0, 0.0};
    return channel;
}

double skin_dielectric_ratio(const Line& line, double f)
{
    const double alpha_skin = line.r_skin * std::sqrt(f) / (2.0 * line.z0);
    const double alpha_dielectric = M_PI * f * std::sqrt(line.eps_eff) * line.tan_delta / speed_of_light;
    return alpha_skin / alpha_dielectric;
}

// Sets the stripline's skin and dielectric terms so that both attenuate alike at
// f_ref and the bare channel loses loss_db there.
double fit_loss(Channel& channel, double loss_db)
{
    Line& line = channel.stripline;
    const double f = channel.f_ref;
    auto apply = [&](double r_skin) {
        line.r_skin = r_skin;
        line.tan_delta = r_skin * std::sqrt(f) * speed_of_light /
                         (2.0 * line.z0 * M_PI * f * std::sqrt(line.eps_eff));
        return -db(s21(channel_abcd(channel, f, Ends::bare), channel.z_port));
    };

    double low = 0.0, high = 0.1;
    if (apply(high) < loss_db)
        throw std::runtime_error("fit_loss: target loss out of range");
    for (int i = 0; i < 100; ++i) {
        const double mid = 0.5 * (low + high);
        if (apply(mid) < loss_db)
            low = mid;
        else
            high = mid;
    }
    return apply(0.5 * (low + high));
}

Channel nominal_channel()
{
    Channel channel = unfitted_channel();
    fit_loss(channel, target_loss_db);
    return channel;
}

// Rational fits
PoleFit fit_skin(double f_low, double f_high, int poles)
{
    const std::vector<double> tau = pole_taus(f_low, f_high, poles, 5.0);
    std::vector<std::function<cplx(double)>> basis;
    for (double t : tau)
        basis.push_back([t](double f) { return j * omega(f) * t / (1.0 + j * omega(f) * t); });

    PoleFit fit = fit_basis([](double f) { return (1.0 + j) * std::sqrt(f); }, basis, f_low, f_high);
    fit.tau = tau;
    return fit;
}

PoleFit fit_dielectric(double tan_delta, double f_ref, double f_low, double f_high, int poles)
{
    PoleFit fit;
    fit.constant = 1.0;
    if (tan_delta <= 0.0)
        return fit;

    const double theta = std::atan(tan_delta);
    const std::vector<double> tau = pole_taus(f_low, f_high, poles, 3.0);
    std::vector<std::function<cplx(double)>> basis{[](double) { return cplx{1.0}; }};
    for (double t : tau)
        basis.push_back([t](double f) { return 1.0 / (1.0 + j * omega(f) * t); });

    auto target = [=](double f) {
        return std::pow(f / f_ref, -2.0 * theta / M_PI) * std::exp(-j * theta);
    };
    PoleFit all = fit_basis(target, basis, f_low, f_high);
    fit.constant = all.weight[0];
    fit.weight.assign(all.weight.begin() + 1, all.weight.end());
    fit.tau = tau;
    fit.max_error = all.max_error;
    return fit;
}

cplx skin_fit_value(const PoleFit& fit, double f)
{
    cplx value{0.0};
    for (std::size_t k = 0; k < fit.tau.size(); ++k)
        value += fit.weight[k] * j * omega(f) * fit.tau[k] / (1.0 + j * omega(f) * fit.tau[k]);
    return value;
}

cplx dielectric_fit_value(const PoleFit& fit, double f)
{
    cplx value{fit.constant};
    for (std::size_t k = 0; k < fit.tau.size(); ++k)
        value += fit.weight[k] / (1.0 + j * omega(f) * fit.tau[k]);
    return value;
}

// Ladder
namespace {

LadderLine ladder_line(const Line& line, double f_ref, double section_delay,
                       int skin_poles, int dielectric_poles)
{
    LadderLine ladder{line, 0, {}, {}};
    ladder.sections = std::max(1, int(std::ceil(flight_time(line) / section_delay)));
    if (line.r_skin > 0.0)
        ladder.skin = fit_skin(fit_low, fit_high, skin_poles);
    ladder.dielectric = fit_dielectric(line.tan_delta, f_ref, fit_low, fit_high, dielectric_poles);
    return ladder;
}

struct SectionValues {
    double r_dc, l;
    std::vector<double> skin_r, skin_l;
    double c;
    std::vector<double> dielectric_c, dielectric_r;
};

// Element values of one section, with the shunt part scaled by share
SectionValues section_values(const LadderLine& ladder, double share)
{
    const Line& line = ladder.line;
    const double dz = line.length / ladder.sections;
    SectionValues s;
    s.r_dc = line.r_dc * dz;
    s.l = inductance(line) * dz;
    for (std::size_t k = 0; k < ladder.skin.tau.size(); ++k) {
        if (ladder.skin.weight[k] <= 0.0)
            continue;
        const double r = line.r_skin * ladder.skin.weight[k] * dz;
        s.skin_r.push_back(r);
        s.skin_l.push_back(r * ladder.skin.tau[k]);
    }
    const double c = capacitance(line) * dz * share;
    s.c = c * ladder.dielectric.constant;
    for (std::size_t k = 0; k < ladder.dielectric.tau.size(); ++k) {
        if (ladder.dielectric.weight[k] <= 0.0)
            continue;
        const double ck = c * ladder.dielectric.weight[k];
        s.dielectric_c.push_back(ck);
        s.dielectric_r.push_back(ladder.dielectric.tau[k] / ck);
    }
    return s;
}

}  // namespace

Ladder build_ladder(const Channel& channel, double section_delay, int skin_poles, int dielectric_poles)
{
    return {ladder_line(channel.flex, channel.f_ref, section_delay, skin_poles, dielectric_poles),
            ladder_line(channel.stripline, channel.f_ref, section_delay, skin_poles, dielectric_poles),
            channel.c_pad};
}

Abcd ladder_line_abcd(const LadderLine& ladder, double f)
{
    const Line& line = ladder.line;
    const double dz = line.length / ladder.sections;
    const cplx z = (line.r_dc + line.r_skin * skin_fit_value(ladder.skin, f) +
                    j * omega(f) * inductance(line)) * dz;
    const cplx y = j * omega(f) * capacitance(line) * dielectric_fit_value(ladder.dielectric, f) * dz;

    const Abcd section = shunt(0.5 * y) * series(z) * shunt(0.5 * y);
    Abcd total;
    for (int i = 0; i < ladder.sections; ++i)
        total = total * section;
    return total;
}

Abcd ladder_abcd(const Ladder& ladder, double f, Ends ends)
{
    const Abcd core = ladder_line_abcd(ladder.flex, f) * ladder_line_abcd(ladder.stripline, f);
    return with_pads(core, f, ladder.c_pad, ends);
}

void write_subckt(std::ostream& out, const Ladder& ladder)
{
    auto value = [](double x) {
        std::ostringstream text;
        text << std::setprecision(6) << x;
        return text.str();
    };

    out << "* snelim_channel\n"
        << ".subckt snelim_channel srcp srcn rxp rxn vss\n\n"
        << "* source-end load\n"
        << "Csrcp srcp vss " << value(ladder.c_pad) << "\n"
        << "Csrcn srcn vss " << value(ladder.c_pad) << "\n";

    for (const char* side : {"p", "n"}) {
        const std::string start = std::string("src") + side;
        const std::string end = std::string("rx") + side;
        const std::string joint = std::string(side) + "joint";

        const LadderLine* lines[] = {&ladder.flex, &ladder.stripline};
        const std::string prefixes[] = {std::string(side) + "f", std::string(side) + "s"};
        const std::string ends[][2] = {{start, joint}, {joint, end}};

        for (int which = 0; which < 2; ++which) {
            const LadderLine& line = *lines[which];
            const std::string& prefix = prefixes[which];
            out << "\n* " << line.line.name << ", side " << side << ", " << line.sections << " sections\n";

            auto node = [&](int i) {
                if (i == 0)
                    return ends[which][0];
                if (i == line.sections)
                    return ends[which][1];
                return prefix + std::to_string(i);
            };

            for (int i = 0; i <= line.sections; ++i) {
                const double share = (i == 0 || i == line.sections) ? 0.5 : 1.0;
                const SectionValues s = section_values(line, share);
                const std::string here = node(i);
                const std::string tag = prefix + std::to_string(i);

                out << "C" << tag << " " << here << " vss " << value(s.c) << "\n";
                for (std::size_t k = 0; k < s.dielectric_c.size(); ++k) {
                    const std::string inner = tag + "d" + std::to_string(k);
                    out << "R" << inner << " " << here << " " << inner << " " << value(s.dielectric_r[k]) << "\n"
                        << "C" << inner << " " << inner << " vss " << value(s.dielectric_c[k]) << "\n";
                }
                if (i == line.sections)
                    break;

                std::string from = here;
                std::string to = tag + "a";
                out << "R" << tag << " " << from << " " << to << " " << value(s.r_dc) << "\n";
                from = to;
                to = s.skin_r.empty() ? node(i + 1) : tag + "b";
                out << "L" << tag << " " << from << " " << to << " " << value(s.l) << "\n";
                for (std::size_t k = 0; k < s.skin_r.size(); ++k) {
                    from = to;
                    to = k + 1 == s.skin_r.size() ? node(i + 1) : tag + "k" + std::to_string(k);
                    out << "R" << tag << "k" << k << " " << from << " " << to << " " << value(s.skin_r[k]) << "\n"
                        << "L" << tag << "k" << k << " " << from << " " << to << " " << value(s.skin_l[k]) << "\n";
                }
            }
        }
    }
    out << "\n.ends snelim_channel\n";
}

// Bit response
double Waveform::at(double t) const
{
    const double position = t / dt;
    if (position <= 0.0)
        return v.front();
    const std::size_t i = std::size_t(position);
    if (i + 1 >= v.size())
        return v.back();
    const double fraction = position - double(i);
    return v[i] + fraction * (v[i + 1] - v[i]);
}

Waveform pulse_response(const Network& network, double z_source, double z_load,
                        const Bit& bit, double dt, std::size_t points)
{
    const double df = 1.0 / (dt * double(points));
    const double ramp = bit.ramp();
    const double centre = bit.start + 0.5 * ramp + 0.5 * bit.width;

    // trapezoid spectrum times the channel, per side
    std::vector<cplx> spectrum(points);
    for (std::size_t k = 0; k <= points / 2; ++k) {
        const double f = double(k) * df;
        const cplx source = bit.width * sinc(f * bit.width) * sinc(f * ramp) *
                            std::exp(-j * omega(f) * centre);
        const cplx h = voltage_transfer(network(std::max(f, 1e3)), z_source, z_load);
        spectrum[k] = 2.0 * bit.amplitude * h * source;
        if (k > 0 && k < points / 2)
            spectrum[points - k] = std::conj(spectrum[k]);
    }
    spectrum[points / 2] = spectrum[points / 2].real();

    fft(spectrum, true);
    Waveform wave{dt, std::vector<double>(points)};
    for (std::size_t n = 0; n < points; ++n)
        wave.v[n] = spectrum[n].real() / dt;
    return wave;
}

Cursors cursors(const Waveform& wave, double ui, int pre, int post)
{
    const auto peak = std::max_element(wave.v.begin(), wave.v.end());
    double peak_time = double(peak - wave.v.begin()) * wave.dt;
    if (peak != wave.v.begin() && peak + 1 != wave.v.end()) {
        const double left = *(peak - 1), mid = *peak, right = *(peak + 1);
        const double curvature = left - 2.0 * mid + right;
        if (curvature < 0.0)
            peak_time += 0.5 * wave.dt * (left - right) / curvature;
    }

    Cursors c{peak_time, wave.at(peak_time), {}, {}, 0.0};
    for (int k = 1; k <= pre; ++k) {
        c.pre.push_back(wave.at(peak_time - k * ui));
        c.isi += std::abs(c.pre.back());
    }
    for (int k = 1; k <= post; ++k) {
        c.post.push_back(wave.at(peak_time + k * ui));
        c.isi += std::abs(c.post.back());
    }
    return c;
}

}  // namespace snelim
