#pragma once

#include <map>
#include <string>
#include <vector>

namespace timba {

// Whitespace-separated fields of a line
std::vector<std::string> split(const std::string& line);

// WAVEFORMS

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;  // one per name, the scale first

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const;
};

Waveform read_waveform(const std::string& path);

// EDGES AND PHASE

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge);

// Windows are half-open, from <= t < to, so adjacent windows never share an edge.
std::vector<double> within(const std::vector<double>& times, double from, double to);
int count_edges(const std::vector<double>& edges, double from, double to);
double frequency(const std::vector<double>& edges, double from, double to);

std::vector<double> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                 double period);

// The same, with the reference edge of each pair
struct PhasePair {
    double ref;    // s
    double error;  // s, fb - ref
};
std::vector<PhasePair> phase_pairs(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                   double period);

// Rise time of each rising edge from `low` to `high` that passes `high` at or after `from`
std::vector<double> rise_times(const std::vector<double>& t, const std::vector<double>& v, double low, double high,
                               double from);

// Amplitude a of the term a*(-1)^k in a least-squares fit of a polynomial trend of order `trend_order` plus that
// term to a sequence of periods, the half difference of alternate periods once the trend is removed
double alternation(const std::vector<double>& periods, int trend_order);

// LOCK

struct SettleFigures {
    double freq_error_ppm;  // magnitude, feedback against the reference frequency
    double phase_wander_s;  // peak to peak
    double phase_offset_s;  // magnitude of the mean
};

// Feedback frequency over [end - freq_window, end), and the phase errors (fb - ref) of the last
// `cycles` reference edges before end
SettleFigures settle_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, double fref,
                             double end, double freq_window, int cycles);

// Largest difference of two responses to the same step, each taken from its own final mean (the last
// `final_cycles` entries), over the cycles both hold, as a share of the step
double response_difference(const std::vector<double>& circuit, const std::vector<double>& model, double step,
                           int final_cycles);

// Largest difference of the change of phase error in each of the first `cycles` cycles after a start, as a share
// of the circuit's change in that cycle. Both traces begin with the first phase error after the start.
double cycle_change_difference(const std::vector<double>& circuit, const std::vector<double>& model, int cycles);

// STATISTICS

double peak_to_peak(const std::vector<double>& values);
double mean(const std::vector<double>& values);
double ppm_error(double measured, double target);

// INTEGRALS AND ENVELOPE

double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to);
double average_power(const std::vector<double>& t, const std::vector<double>& current, double vdd, double from,
                     double to);
double envelope_time(const std::vector<double>& t, const std::vector<double>& v, double fraction, double final_from);

// TUNING TABLES

struct TuningBand {
    std::vector<double> vctrl;     // V, increasing
    std::vector<double> freq_ghz;
};

struct TuningTable {
    std::map<int, TuningBand> bands;  // by band code
};

struct Range {
    double low;
    double high;
};

TuningTable read_tuning(const std::string& path);
double frequency_at(const TuningBand& band, double vctrl);
Range covered_range(const TuningTable& table, double target_ghz);
double least_overlap_pct(const TuningTable& table);
int select_band(const TuningTable& table, double target_ghz, double vcal);

// POLYNOMIAL FIT

struct Polynomial {
    std::vector<double> coefficients;  // c0 + c1 x + c2 x^2 + ...

    double eval(double x) const;
    double slope(double x) const;
    double solve(double target, double low, double high) const;
};

// Least-squares solution for the coefficients of the basis functions whose values at each point form `rows`
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& y,
                                  const std::string& what);

Polynomial fit_polynomial(const std::vector<double>& x, const std::vector<double>& y, int order);

// PRE-ROLL
// The oscillator late in the hold against its band's fit. The start-up lifts vctrl by a kick of charge
// that then shares itself with C1, so the mean vctrl late in the hold is not the preset.

struct PrerollInput {
    double frequency_hz;  // oscillator over the late window
    double vctrl;         // mean vctrl over the same window
    double preset;        // vctrl at the operating point
    double target_hz;
};

struct PrerollFigures {
    double table_hz;       // the band's fit at the mean vctrl
    double agreement_pct;  // magnitude
    double kick_v;         // mean vctrl late in the hold minus the preset
    double preset_v;       // mean vctrl for the target, one Newton step on the fit
};

PrerollFigures preroll_figures(const PrerollInput& input, const Polynomial& fit);

}  // namespace timba
