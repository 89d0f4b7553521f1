#pragma once

#include "linear.hpp"
#include "params.hpp"

#include <array>
#include <functional>
#include <string>
#include <vector>

namespace timba::model {

// Output phase noise as single-sideband L(f) in 1/Hz, L = S_phi/2 with S_phi one-sided in rad²/Hz.

enum Source { reference, pump_current, resistor, oscillator_phase, divider, varactor_bias, source_count };

const char* source_name(int source);  // "ref", "pump", "resistor", "vco", "divider", "vvar"

struct NoiseSources {
    double ref_floor_dbc;     // at the reference frequency
    double fref_hz;
    double pump_white_a2hz;   // one-sided at the pump output, over a locked reference cycle
    double pump_corner_hz;
    double vco_1mhz_dbc;      // free running at vco_f0_hz
    double vco_corner_hz;     // 1/f³ corner
    double vco_f0_hz = 6.4e9;
    double divider_s2hz;      // edge-time jitter, one-sided, referred to the PFD input
    double divider_corner_hz;
    double temp_c;            // of the filter resistor
    std::vector<double> vvar_f_hz;  // increasing
    std::vector<double> vvar_v2hz;  // one-sided at vvar, at each of vvar_f_hz
    double vvar_kvco_ratio;         // df/dvvar over df/dvctrl

    // Log-log between the table's points, held at its ends
    double vvar_psd(double f_hz) const;

    static NoiseSources from(const Parameters& parameters, double ref_floor_dbc, double fref_hz, double temp_c);
};

using SourceNoise = std::array<double, source_count>;

// L(f) of each source at the output, at offset f_hz from f0_hz
SourceNoise phase_noise(const LoopPoint& point, const NoiseSources& sources, double f0_hz, double f_hz);

// rms jitter in s of a single-sideband L(f): sqrt(2·∫L df)/(2π·f0), on a log grid
double integrate_jitter(const std::function<double(double)>& ssb, double from_hz, double to_hz, double f0_hz);

// Jitter of each source and the total, 10 kHz to 100 MHz
struct Jitter {
    SourceNoise by_source;  // s rms
    double total;           // s rms, root sum of squares
};
// Index of the largest total, the first one on a tie
std::size_t worst_jitter(const std::vector<Jitter>& jitters);

Jitter loop_jitter(const LoopPoint& point, const NoiseSources& sources, double f0_hz, double from_hz = 1e4,
                   double to_hz = 1e8);

}  // namespace timba::model
