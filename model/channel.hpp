// Channel model: flex joint and stripline as RLGC lines, with their ladder
#pragma once

#include <complex>
#include <cstddef>
#include <functional>
#include <ostream>
#include <string>
#include <vector>

namespace snelim {

using cplx = std::complex<double>;

constexpr double speed_of_light = 299792458.0;

// One side of the pair, taken as an odd-mode line against vss. The other side
// mirrors it, so every differential figure equals the single-ended one.
struct Line {
    std::string name;
    double length;     // m
    double z0;         // ohm, odd mode at the reference frequency
    double eps_eff;
    double r_dc;       // ohm/m
    double r_skin;     // ohm/(m sqrt(Hz))
    double tan_delta;
};

struct Channel {
    Line flex;
    Line stripline;
    double f_ref = 5e9;        // Hz
    double z_port = 50.0;      // ohm per side
    double c_pad = 200e-15;    // F per pin
};

struct Abcd {
    cplx a{1.0}, b{0.0}, c{0.0}, d{1.0};
};

Abcd operator*(const Abcd& left, const Abcd& right);
Abcd series(cplx z);
Abcd shunt(cplx y);

// Per unit length
cplx series_impedance(const Line& line, double f);
cplx shunt_admittance(const Line& line, double f, double f_ref);
double inductance(const Line& line);
double capacitance(const Line& line);

Abcd line_abcd(const Line& line, double f, double f_ref);
double flight_time(const Line& line);

enum class Ends { bare, source_pad, both_pads };

Abcd with_pads(const Abcd& core, double f, double c_pad, Ends ends);
Abcd channel_abcd(const Channel& channel, double f, Ends ends);

cplx s21(const Abcd& m, double z_port);
cplx s11(const Abcd& m, double z_port);
cplx input_impedance(const Abcd& m, double z_load);
cplx voltage_transfer(const Abcd& m, double z_source, double z_load);
double db(cplx x);

using Network = std::function<Abcd(double)>;
double group_delay(const Network& network, double z_port, double f);

// Loss fit
constexpr double target_loss_db = 4.0;
Channel unfitted_channel();
Channel nominal_channel();
double fit_loss(Channel& channel, double loss_db);
double skin_dielectric_ratio(const Line& line, double f);

// Rational fits for the ladder
struct PoleFit {
    std::vector<double> tau;      // s
    std::vector<double> weight;
    double constant = 0.0;
    double max_error = 0.0;       // relative, over the fit band
};

PoleFit fit_skin(double f_low, double f_high, int poles);
PoleFit fit_dielectric(double tan_delta, double f_ref, double f_low, double f_high, int poles);
cplx skin_fit_value(const PoleFit& fit, double f);
cplx dielectric_fit_value(const PoleFit& fit, double f);

struct LadderLine {
    Line line;
    int sections;
    PoleFit skin;
    PoleFit dielectric;
};

struct Ladder {
    LadderLine flex;
    LadderLine stripline;
    double c_pad;
};

constexpr double fit_low = 100e6;
constexpr double fit_high = 20e9;
constexpr double max_section_delay = 2e-12;

Ladder build_ladder(const Channel& channel, double section_delay = max_section_delay,
                    int skin_poles = 7, int dielectric_poles = 6);
Abcd ladder_line_abcd(const LadderLine& ladder, double f);
Abcd ladder_abcd(const Ladder& ladder, double f, Ends ends);
void write_subckt(std::ostream& out, const Ladder& ladder);

// Bit response
struct Bit {
    double amplitude = 0.04;   // V differential into a matched load
    double width = 100e-12;    // s at 50 %
    double edge = 30e-12;      // s, 10 to 90 %
    double start = 20e-12;     // s, start of the rising ramp
    double ramp() const { return edge / 0.8; }
};

struct Waveform {
    double dt;
    std::vector<double> v;
    double at(double t) const;
};

// Differential far-end voltage for one bit from a source of z_source per side
// into z_load per side.
Waveform pulse_response(const Network& network, double z_source, double z_load,
                        const Bit& bit, double dt = 0.5e-12, std::size_t points = 1u << 15);

struct Cursors {
    double peak_time;
    double main;
    std::vector<double> pre;    // h(-1), h(-2), ...
    std::vector<double> post;   // h(1), h(2), ...
    double isi;                 // sum of |h(k)|, k != 0
    double eye() const { return main - isi; }
};

Cursors cursors(const Waveform& wave, double ui, int pre = 2, int post = 30);

}  // namespace snelim
