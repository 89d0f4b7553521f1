#include "noise.hpp"

#include <algorithm>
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
    static const char* names[source_count] = {"ref", "pump", "resistor", "vco", "divider", "vvar"};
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

    // Varactor bias
    sources.vvar_f_hz = parameters.values("noise_vvar_f_hz");
    sources.vvar_v2hz = parameters.values("noise_vvar_v2hz");
    sources.vvar_kvco_ratio = parameters.number("noise_vvar_kvco_ratio");
    const std::vector<double>& f = sources.vvar_f_hz;
    const std::string where = parameters.where("noise_vvar_v2hz");
    if (f.size() < 2 || sources.vvar_v2hz.size() != f.size())
        throw std::runtime_error(where + ": noise_vvar_v2hz needs one density for each of two or more frequencies");
    for (std::size_t k = 0; k < f.size(); ++k) {
        if (!(f[k] > 0) || (k > 0 && !(f[k] > f[k - 1])))
            throw std::runtime_error(where + ": noise_vvar_f_hz must be positive and increasing");
        if (!(sources.vvar_v2hz[k] > 0))
            throw std::runtime_error(where + ": noise_vvar_v2hz must be positive");
    }
    return sources;
}

double NoiseSources::vvar_psd(double f_hz) const {
    if (f_hz <= vvar_f_hz.front())
        return vvar_v2hz.front();
    if (f_hz >= vvar_f_hz.back())
        return vvar_v2hz.back();
    std::size_t k = std::upper_bound(vvar_f_hz.begin(), vvar_f_hz.end(), f_hz) - vvar_f_hz.begin();
    double weight = std::log(f_hz / vvar_f_hz[k - 1]) / std::log(vvar_f_hz[k] / vvar_f_hz[k - 1]);
    return vvar_v2hz[k - 1] * std::pow(vvar_v2hz[k] / vvar_v2hz[k - 1], weight);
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

    // vvar moves the varactor gates, so it tunes the oscillator like vctrl scaled by the measured ratio
    double vvar_radians_per_volt = std::norm(2 * M_PI * sources.vvar_kvco_ratio * point.kvco / s);
    ssb[varactor_bias] = 0.5 * sources.vvar_psd(f_hz) * vvar_radians_per_volt * through_e;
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
