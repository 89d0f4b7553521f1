#pragma once

#include "measure.hpp"

#include <vector>

namespace timba {

// GAIN NEAR LOCK

// Charge of each reference cycle k, integrated from first + (k - 1/2) period to first + (k + 1/2) period,
// so that every window is centred on a PFD edge.
std::vector<double> cycle_charges(const std::vector<double>& t, const std::vector<double>& current, double first,
                                  double period, int cycles);

// Mean of v over the same windows
std::vector<double> cycle_means(const std::vector<double>& t, const std::vector<double>& v, double first, double period,
                                int cycles);

double line_slope(const std::vector<double>& x, const std::vector<double>& y);

// Least-squares slope over every run of `points` neighbours
std::vector<double> window_slopes(const std::vector<double>& x, const std::vector<double>& y, int points);

// Mean over every run of `points` neighbours, on the windows of window_slopes
std::vector<double> window_means(const std::vector<double>& y, int points);

// Where y first changes sign, by linear interpolation
double zero_crossing(const std::vector<double>& x, const std::vector<double>& y);

struct GainFigures {
    double lock_ratio;      // slope within the lock window over the DC current
    double least_ratio;     // least and greatest slope of any window over the DC current
    double greatest_ratio;
    double static_offset_s; // offset at which the cycle charge is zero
};

// Width of the first pulse that rises through `level` at or after `from`, up to its falling crossing
double pulse_width(const std::vector<double>& t, const std::vector<double>& v, double level, double from);

GainFigures pump_gain(const std::vector<double>& offsets, const std::vector<double>& charges, double dc_current,
                      int window_points, double lock_half_width);

// CHARGE TABLE ON THE FILTER

struct ChargeTable {
    std::vector<double> offsets;  // s, feedback edge less reference edge
    std::vector<double> charges;  // C
};

struct PulseCharge {
    double offset;  // s
    double charge;  // C
    double vctrl;   // V, as the deck held or started it
};

// The lines "TAG OFFSET CHARGE VCTRL" of a log, in the order written
std::vector<PulseCharge> read_pulses(const std::string& path, const std::string& tag);

// The pulses in increasing offset
ChargeTable pulse_table(const std::vector<PulseCharge>& pulses);

// The slide's cycles where it reaches, and the pulses beyond its span, in increasing offset
ChargeTable merge_charges(const ChargeTable& slide, const ChargeTable& pulses);

// The table with a saturated PFD at an offset of one whole period on either side, where the pump delivers its DC
// current (down below, up above) for the period
ChargeTable with_saturation(const ChargeTable& table, double period, double up, double down);

// MEMORY

struct MemoryPoint {
    double offset;
    double slide_charge, slide_vctrl;  // the slide's cycle at this offset and its mean vctrl
    double rest_charge, rest_vctrl;    // the first pulse after hold and vctrl at its start
    double difference_pct;             // rest less slide, over the slide's charge
};

// Both charges at each of `offsets`. Throws when the slide or the pulses from rest lack one.
std::vector<MemoryPoint> pump_memory(const ChargeTable& slide, const std::vector<double>& slide_vctrl,
                                     const std::vector<PulseCharge>& rest, const std::vector<double>& offsets);

// Largest magnitude of the differences, in percent
double memory_pct(const std::vector<MemoryPoint>& points);

// REFERENCE SPUR

// Amplitude of the component at `frequency` over `cycles` whole periods from `from`, fitted together
// with a straight line, so that a slow drift of vctrl does not leak in.
double fourier_amplitude(const std::vector<double>& t, const std::vector<double>& v, double frequency, double from,
                         int cycles);

// Narrow-band FM: sideband over carrier for a ripple of amplitude `ripple` on vctrl
double spur_dbc(double kvco_hz_per_v, double ripple, double fref);

struct OscillatorGain {
    int band;
    double vctrl;
    double kvco_hz_per_v;
};

// The band that holds the target with its lock voltage nearest `centre`, its cubic fit's lock voltage and slope
OscillatorGain oscillator_gain(const TuningTable& table, double target_ghz, double centre);

// LOOP FILTER

struct FilterValues {
    double r;   // ohm, in series with c1
    double c1;  // F
    double c2;  // F, across
};

// Fits Y = jw c2 + jw c1 / (1 + jw r c1) to admittances measured at the given frequencies.
// With tau = r c1, G/w^2 = tau B/w - tau c2 holds at every frequency, which gives tau and c2 by a
// straight line, then c1 from B.
FilterValues fit_filter(const std::vector<double>& frequency, const std::vector<double>& conductance,
                        const std::vector<double>& susceptance);

}  // namespace timba
