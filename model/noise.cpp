#include "noise.hpp"

#include <cmath>
#include <stdexcept>

namespace timba::model {

namespace {

const double boltzmann = 1.380649e-23;

double non_negative(const Parameters& parameters, const std::string& key) {
    double value = parameters.number(key);
    if (!(value >= 0))
        throw std::runtime_error(parameters.where(key) + ": " + key + " must not be negative");
    return value;
}

double from_db(double db) {
    return std::pow(10.0, db / 10);
}

}  // namespace

const char* source_name(int source) {
    static const char* names[source_count] = {"ref", "pump", "resistor", "vco", "divider"};
    if (source < 0 || source >= source_count)
        throw std::runtime_error("no noise source " + std::to_string(source));
    return names[source];
}

NoiseSources NoiseSources::from(const Parameters& parameters, double ref_floor_dbc, double fref_hz, double temp_c) {
    NoiseSources sources;
    sources.ref_floor_dbc = ref_floor_dbc;
    sources.fref_hz = fref_hz;
    sources.pump_white_a2hz = non_negative(parameters, "noise_pump_white_a2hz");
    sources.pump_corner_hz = non_negative(parameters, "noise_pump_corner_hz");
    sources.vco_1mhz_dbc = parameters.number("noise_vco_1mhz_dbc");
    sources.vco_corner_hz = non_negative(parameters, "noise_vco_corner_hz");
    sources.divider_s2hz = non_negative(parameters, "noise_divider_pfd_s2hz");
    sources.divider_corner_hz = non_negative(parameters, "noise_divider_pfd_corner_hz");
    sources.temp_c = temp_c;
    return sources;
}

// OUTPUT PHASE NOISE

SourceNoise phase_noise(const LoopPoint& point, const NoiseSources& sources, double f0_hz, double f_hz) {
    if (!(f_hz > 0))
        throw std::runtime_error("phase noise needs a positive offset");
    std::complex<double> s(0, 2 * M_PI * f_hz);
    std::complex<double> g = open_loop(point, f_hz);
    double through_h = std::norm(point.n * g / (1.0 + g));  // input phase to output phase, N²|H|²
    double through_e = std::norm(1.0 / (1.0 + g));          // oscillator phase to output phase

    SourceNoise ssb{};

    // Reference floor, S_phi = 2·L at the reference
    ssb[reference] = from_db(sources.ref_floor_dbc) * through_h;

    // Pump current over the PFD gain is an input phase
    double pump_a2hz = sources.pump_white_a2hz * (1 + sources.pump_corner_hz / f_hz);
    ssb[pump_current] = 0.5 * pump_a2hz / (point.kpd * point.kpd) * through_h;

    // Resistor noise in series with R reaches vctrl through the divider of R, C1 and C2 beside c_vctrl
    const Filter& filter = point.filter;
    double kelvin = sources.temp_c + 273.15;
    std::complex<double> c2_impedance = 1.0 / (s * (filter.c2 + filter.c_vctrl));
    std::complex<double> to_vctrl = c2_impedance / (filter.r + 1.0 / (s * filter.c1) + c2_impedance);
    double vco_radians_per_volt = std::norm(2 * M_PI * point.kvco / s);
    ssb[resistor] = 0.5 * 4 * boltzmann * kelvin * filter.r * std::norm(to_vctrl) * vco_radians_per_volt * through_e;

    // Free-running oscillator, L(1 MHz) exact at 1 MHz, scaled as f0²
    double shape = std::pow(1e6 / f_hz, 2) * (1 + sources.vco_corner_hz / f_hz) / (1 + sources.vco_corner_hz / 1e6);
    ssb[oscillator_phase] = from_db(sources.vco_1mhz_dbc) * shape * std::pow(f0_hz / sources.vco_f0_hz, 2) * through_e;

    // Edge-time jitter at the PFD input is phase 2π·fref·t
    double edge_s2hz = sources.divider_s2hz * (1 + sources.divider_corner_hz / f_hz);
    ssb[divider] = 0.5 * std::pow(2 * M_PI * sources.fref_hz, 2) * edge_s2hz * through_h;
    return ssb;
}

// JITTER

double integrate_jitter(const std::function<double(double)>& ssb, double from_hz, double to_hz, double f0_hz) {
    if (!(from_hz > 0) || !(to_hz > from_hz) || !(f0_hz > 0))
        throw std::runtime_error("jitter integration needs 0 < from < to and a positive carrier");

    // Simpson's rule in ln f, 400 intervals a decade
    int intervals = 2 * static_cast<int>(std::ceil(200 * std::log10(to_hz / from_hz)));
    double step = std::log(to_hz / from_hz) / intervals;
    double sum = 0;
    for (int k = 0; k <= intervals; ++k) {
        double f = from_hz * std::exp(step * k);
        double value = ssb(f) * f;
        if (!std::isfinite(value) || value < 0)
            throw std::runtime_error("jitter integration met a phase noise that is negative or not finite");
        double weight = (k == 0 || k == intervals) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * value;
    }
    double integral = sum * step / 3;
    return std::sqrt(2 * integral) / (2 * M_PI * f0_hz);
}

Jitter loop_jitter(const LoopPoint& point, const NoiseSources& sources, double f0_hz, double from_hz, double to_hz) {
    Jitter jitter{};
    double squares = 0;
    for (int source = 0; source < source_count; ++source) {
        jitter.by_source[source] = integrate_jitter(
            [&](double f) { return phase_noise(point, sources, f0_hz, f)[source]; }, from_hz, to_hz, f0_hz);
        squares += jitter.by_source[source] * jitter.by_source[source];
    }
    jitter.total = std::sqrt(squares);
    return jitter;
}

}  // namespace timba::model

namespace timba::model {

std::size_t worst_jitter(const std::vector<Jitter>& jitters) {
    if (jitters.empty())
        throw std::runtime_error("no jitter to judge");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < jitters.size(); ++k)
        if (jitters[k].total > jitters[worst].total)
            worst = k;
    return worst;
}

}  // namespace timba::model
