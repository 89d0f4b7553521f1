#include "measure.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba;

namespace {

// SIGNALS

struct Trace {
    std::vector<double> t;
    std::vector<double> v;
};

template <typename Function>
Trace sample(double start, double step, int count, Function function) {
    Trace trace;
    for (int k = 0; k < count; ++k) {
        double t = start + step * k;
        trace.t.push_back(t);
        trace.v.push_back(function(t));
    }
    return trace;
}

// 100 MHz, 0 to 1.2 V, 0.2 ns ramps starting at 1 ns and 6 ns of every period
double square(double t) {
    double phase = std::fmod(t, 10e-9);
    if (phase < 1e-9)
        return 0.0;
    if (phase < 1.2e-9)
        return 1.2 * (phase - 1e-9) / 0.2e-9;
    if (phase < 6e-9)
        return 1.2;
    if (phase < 6.2e-9)
        return 1.2 * (1.0 - (phase - 6e-9) / 0.2e-9);
    return 0.0;
}

const double pi = 3.14159265358979323846;

// EDGES

void square_edges() {
    Trace wave = sample(0.0, 0.03e-9, 3334, square);
    std::vector<double> rising = crossings(wave.t, wave.v, 0.6, Edge::rising);
    std::vector<double> falling = crossings(wave.t, wave.v, 0.6, Edge::falling);

    CHECK(rising.size() == 10);
    CHECK(falling.size() == 10);
    for (std::size_t k = 0; k < rising.size() && k < falling.size(); ++k) {
        CHECK_NEAR(rising[k], 1.1e-9 + 10e-9 * k, 1e-15);
        CHECK_NEAR(falling[k], 6.1e-9 + 10e-9 * k, 1e-15);
    }
    CHECK_NEAR(frequency(rising, 0.0, 100e-9), 100e6, 1e-6 * 100e6);
    CHECK_NEAR(frequency(falling, 0.0, 100e-9), 100e6, 1e-6 * 100e6);
    CHECK(count_edges(rising, 0.0, 35e-9) == 4);
    CHECK(count_edges(falling, 0.0, 35e-9) == 3);
    CHECK_THROWS(frequency(rising, 0.0, 5e-9), "fewer than 2");
}

void sine_edges() {
    auto sine = [](double t) { return 0.6 + 0.5 * std::sin(2.0 * pi * 1e9 * (t - 0.25e-9)); };
    Trace wave = sample(0.0, 1.3e-12, 15385, sine);
    std::vector<double> rising = crossings(wave.t, wave.v, 0.6, Edge::rising);
    std::vector<double> falling = crossings(wave.t, wave.v, 0.6, Edge::falling);

    CHECK(rising.size() == 20);
    CHECK(falling.size() == 20);
    if (rising.size() < 20 || falling.size() < 20)
        return;
    CHECK_NEAR(rising[0], 0.25e-9, 1e-15);
    CHECK_NEAR(falling[0], 0.75e-9, 1e-15);
    CHECK_NEAR(rising[19], 19.25e-9, 1e-15);
    CHECK_NEAR(frequency(rising, 0.0, 20e-9), 1e9, 1e-6 * 1e9);
    CHECK_NEAR(frequency(falling, 10e-9, 20e-9), 1e9, 1e-6 * 1e9);
}

void crossing_rules() {
    std::vector<double> t{0.0, 1.0, 2.0, 3.0, 4.0};

    // Starting at the level is not a crossing, reaching it from below is
    std::vector<double> from_level = crossings(t, {0.6, 1.0, 0.6, 1.0, 1.0}, 0.6, Edge::rising);
    CHECK(from_level.empty());
    std::vector<double> falling = crossings(t, {0.6, 1.0, 0.6, 1.0, 1.0}, 0.6, Edge::falling);
    CHECK(falling.size() == 1 && falling[0] == 2.0);
    std::vector<double> touching = crossings(t, {0.0, 0.6, 0.0, 0.3, 0.9}, 0.6, Edge::rising);
    CHECK(touching.size() == 2);
    if (touching.size() == 2) {
        CHECK_NEAR(touching[0], 1.0, 1e-12);
        CHECK_NEAR(touching[1], 3.5, 1e-12);
    }

    std::vector<double> inside = within({1.0, 2.0, 3.0, 4.0}, 1.0, 3.0);
    CHECK(inside.size() == 2 && inside[0] == 1.0 && inside[1] == 2.0);
}

// PHASE AND STATISTICS

void phase_sign() {
    std::vector<double> ref, fb;
    for (int k = 0; k < 8; ++k) {
        ref.push_back(5e-9 * k);
        fb.push_back(5e-9 * k + 30e-12);
    }

    std::vector<double> lagging = phase_errors(ref, fb, 5e-9);
    CHECK(lagging.size() == 8);
    for (double error : lagging)
        CHECK_NEAR(error, 30e-12, 1e-18);

    std::vector<double> leading = phase_errors(fb, ref, 5e-9);
    CHECK(leading.size() == 8);
    for (double error : leading)
        CHECK_NEAR(error, -30e-12, 1e-18);
}

void phase_pairing() {
    std::vector<double> once = phase_errors({0.0, 0.4}, {0.2}, 1.0);
    CHECK(once.size() == 1);
    if (once.size() == 1)
        CHECK_NEAR(once[0], 0.2, 1e-12);

    // A missing fb edge leaves its ref edge unpaired
    std::vector<double> missing = phase_errors({0.0, 1.0, 2.0, 3.0}, {0.1, 2.1, 3.1}, 1.0);
    CHECK(missing.size() == 3);

    std::vector<double> errors = phase_errors({0.0, 1.0, 2.0, 3.0}, {0.03, 1.01, 2.04, 3.02}, 1.0);
    CHECK(errors.size() == 4);
    CHECK_NEAR(peak_to_peak(errors), 0.03, 1e-12);
    CHECK_NEAR(mean(errors), 0.025, 1e-12);
    CHECK_THROWS(peak_to_peak({}), "no values");
}

void ppm() {
    CHECK_NEAR(ppm_error(6.4e9 + 6400.0, 6.4e9), 1.0, 1e-9);
    CHECK_NEAR(ppm_error(200e6 - 50.0, 200e6), -0.25, 1e-9);
    CHECK_THROWS(ppm_error(1.0, 0.0), "zero");
}

// LOCK

// Reference at 200 MHz from 0, feedback at fb_hz with each edge moved by shift(k)
template <typename Function>
std::pair<std::vector<double>, std::vector<double>> lock_edges(double fb_hz, int count, Function shift) {
    std::vector<double> ref, fb;
    for (int k = 0; k < count; ++k) {
        ref.push_back(5e-9 * k);
        fb.push_back(k / fb_hz + shift(k));
    }
    return {ref, fb};
}

void settle_offset_and_wander() {
    const double pi = std::acos(-1.0);
    auto [ref, fb] = lock_edges(200e6, 400, [&](int k) { return -30e-12 + 1e-12 * std::sin(2 * pi * k / 7.0); });
    SettleFigures lagging = settle_figures(ref, fb, 200e6, 1.9e-6, 1e-6, 20);
    CHECK_NEAR(lagging.phase_offset_s, 30e-12, 0.2e-12);
    CHECK_NEAR(lagging.phase_wander_s, 2e-12, 0.1e-12);

    auto [ref_late, fb_early] = lock_edges(200e6, 400, [](int) { return 42e-12; });
    SettleFigures leading = settle_figures(ref_late, fb_early, 200e6, 1.9e-6, 1e-6, 20);
    CHECK_NEAR(leading.phase_offset_s, 42e-12, 1e-15);
    CHECK_NEAR(leading.phase_wander_s, 0.0, 1e-15);
}

void settle_frequency() {
    auto [ref, fb] = lock_edges(200e6 * (1 + 10e-6), 400, [](int) { return 0.0; });
    CHECK_NEAR(settle_figures(ref, fb, 200e6, 1.9e-6, 1e-6, 20).freq_error_ppm, 10.0, 0.01);
    auto [ref_slow, fb_slow] = lock_edges(200e6 * (1 - 4e-6), 400, [](int) { return 0.0; });
    CHECK_NEAR(settle_figures(ref_slow, fb_slow, 200e6, 1.9e-6, 1e-6, 20).freq_error_ppm, 4.0, 0.01);
}

void settle_errors() {
    auto [ref, fb] = lock_edges(200e6, 400, [](int) { return 0.0; });
    std::vector<double> gap = fb;
    gap.erase(gap.begin() + 375);
    CHECK_THROWS(settle_figures(ref, gap, 200e6, 1.9e-6, 1e-6, 20), "feedback edges");
    CHECK_THROWS(settle_figures(ref, fb, 200e6, 0.05e-6, 0.04e-6, 20), "only");
    CHECK_THROWS(settle_figures(ref, {}, 200e6, 1.9e-6, 1e-6, 20), "fewer than 2 edges");
    CHECK_THROWS(settle_figures(ref, fb, 0.0, 1.9e-6, 1e-6, 20), "positive");
}

void model_response() {
    std::vector<double> circuit, model, smaller;
    for (int k = 0; k < 100; ++k) {
        double decay = -100e-12 * std::exp(-k / 10.0);
        circuit.push_back(decay - 30e-12);
        model.push_back(decay);
        smaller.push_back(0.8 * decay + 5e-12);
    }
    CHECK_NEAR(response_difference(circuit, model, 100e-12, 20), 0.0, 1e-9);
    CHECK_NEAR(response_difference(circuit, smaller, 100e-12, 20), 0.2, 1e-3);
    CHECK_NEAR(response_difference(smaller, circuit, -100e-12, 20), 0.2, 1e-3);

    // Only the cycles that both traces hold are compared
    std::vector<double> longer = model;
    longer.resize(150, 0.0);
    CHECK_NEAR(response_difference(circuit, longer, 100e-12, 20), 0.0, 1e-9);

    CHECK_THROWS(response_difference(circuit, model, 0.0, 20), "zero");
    CHECK_THROWS(response_difference(circuit, std::vector<double>(30, 0.0), 100e-12, 20), "common cycles");

    // Cycle by cycle: a model whose gain is 0.8 of the circuit's shows a fifth in every cycle's change
    std::vector<double> start, weaker, offset;
    for (int k = 0; k < 8; ++k) {
        start.push_back(100e-12 * std::pow(0.7, k));
        weaker.push_back(100e-12 * (1.0 - 0.8 * (1.0 - std::pow(0.7, k))));
        offset.push_back(start.back() + 3e-12);
    }
    CHECK_NEAR(cycle_change_difference(start, offset, 5), 0.0, 1e-9);
    double first = 0.8 * 30e-12;
    CHECK_NEAR(cycle_change_difference(start, weaker, 1), std::abs(first - 30e-12) / 30e-12, 1e-9);
    CHECK_NEAR(cycle_change_difference(start, weaker, 5), 0.2, 1e-9);
    CHECK_THROWS(cycle_change_difference(start, weaker, 8), "fewer than 9");
    CHECK_THROWS(cycle_change_difference(std::vector<double>(6, 1e-12), start, 5), "does not change");
}

// A first-order loop corrects a share `gain` of its phase error in every reference cycle. A model whose loop gain
// is 1.2 times the circuit's differs by 20, 17 and 14% in the first three cycles' changes, so the figure reads 20%.
std::vector<double> corrected(double start, double gain, int cycles) {
    std::vector<double> errors;
    for (int k = 0; k <= cycles; ++k)
        errors.push_back(start * std::pow(1.0 - gain, k));
    return errors;
}

void loop_gain_error() {
    const std::vector<double> circuit = corrected(150e-12, 0.15, 3);
    CHECK_NEAR(cycle_change_difference(circuit, corrected(150e-12, 0.18, 3), 3), 0.2, 1e-9);
    CHECK_NEAR(cycle_change_difference(circuit, corrected(150e-12, 0.12, 3), 3), 0.2, 1e-9);
    CHECK_NEAR(cycle_change_difference(circuit, corrected(-150e-12, 0.15, 3), 3), 2.0, 1e-9);
    CHECK_NEAR(cycle_change_difference(corrected(-50e-12, 0.15, 3), corrected(-50e-12, 0.165, 3), 3), 0.1, 1e-9);

    // The whole response about its final mean, as a share of the start
    std::vector<double> slow = corrected(100e-12, 0.1, 60), fast = corrected(100e-12, 0.12, 60);
    double largest = 0.0;
    for (std::size_t k = 0; k < slow.size(); ++k)
        largest = std::max(largest, std::abs((slow[k] - slow.back()) - (fast[k] - fast.back())));
    CHECK_NEAR(response_difference(slow, fast, 100e-12, 1), largest / 100e-12, 1e-9);
    CHECK(response_difference(slow, fast, 100e-12, 1) > 0.03);
}

// PFD INPUT EDGES

void edge_rise_times() {
    std::vector<double> t, v;
    for (int k = 0; k <= 400; ++k) {
        double time = k * 1e-12, phase = std::fmod(time, 200e-12);
        t.push_back(time);
        v.push_back(phase < 100e-12 ? phase / 100e-12 : 1.0 - (phase - 100e-12) / 100e-12);
    }
    std::vector<double> rises = rise_times(t, v, 0.2, 0.8, 0.0);
    CHECK(rises.size() == 2);
    for (double rise : rises)
        CHECK_NEAR(rise, 60e-12, 1e-15);
    CHECK(rise_times(t, v, 0.2, 0.8, 150e-12).size() == 1);
    CHECK_THROWS(rise_times(t, v, 0.8, 0.2, 0.0), "above");
}

void edge_alternation() {
    std::vector<double> trend, alternating, quadratic_only;
    for (int k = 0; k < 10; ++k) {
        double x = k - 4.5;
        trend.push_back(5e-9 + 2e-12 * x - 0.3e-12 * x * x + 0.02e-12 * x * x * x);
        alternating.push_back(trend.back() + (k % 2 == 0 ? 0.4e-12 : -0.4e-12));
    }
    CHECK_NEAR(alternation(trend, 3), 0.0, 1e-18);
    CHECK_NEAR(alternation(alternating, 3), 0.4e-12, 1e-18);
    CHECK_NEAR(alternation(alternating, 4), 0.4e-12, 1e-18);
    CHECK(alternation(trend, 2) > 1e-15);
    CHECK_THROWS(alternation(std::vector<double>(5, 5e-9), 3), "at least 7");
}

// PRE-ROLL

void preroll_step() {
    Polynomial line{{6.4e9 - 0.5e9 * 0.6, 0.5e9}};  // 500 MHz/V through 6.4 GHz at 0.6 V
    PrerollInput slow{6.39e9, 0.62, 0.59, 6.4e9};
    PrerollFigures figures = preroll_figures(slow, line);
    CHECK_NEAR(figures.table_hz, 6.41e9, 1.0);
    CHECK_NEAR(figures.agreement_pct, 100.0 * (1.0 - 6.39 / 6.41), 1e-9);
    CHECK_NEAR(figures.kick_v, 0.03, 1e-12);
    CHECK_NEAR(figures.preset_v, 0.64, 1e-12);

    PrerollInput fast = slow;
    fast.frequency_hz = 6.43e9;
    CHECK_NEAR(preroll_figures(fast, line).agreement_pct, 100.0 * (6.43 / 6.41 - 1.0), 1e-9);
    CHECK_NEAR(preroll_figures(fast, line).preset_v, 0.56, 1e-12);

    PrerollInput dropped = slow;
    dropped.preset = 0.65;
    CHECK_NEAR(preroll_figures(dropped, line).kick_v, -0.03, 1e-12);
    Polynomial falling{{7e9, -0.5e9}};
    CHECK_THROWS(preroll_figures(slow, falling), "does not rise");
    PrerollInput stopped = slow;
    stopped.frequency_hz = 0.0;
    CHECK_THROWS(preroll_figures(stopped, line), "positive");
}

// INTEGRALS AND ENVELOPE

// ngspice gives the supply source's current as negative
double supply_current(double t) {
    return -(1e-3 + 1e-3 * t / 1e-9);
}

void power() {
    Trace wave = sample(0.0, 0.1e-9, 51, supply_current);
    CHECK_NEAR(average_power(wave.t, wave.v, 1.2, 0.0, 5e-9), 1.2 * 3.5e-3, 1e-15);

    // Window ends between samples, mean current at t = 1.535 ns
    CHECK_NEAR(average_power(wave.t, wave.v, 1.2, 0.35e-9, 2.72e-9), 1.2 * 2.535e-3, 1e-15);
    CHECK_NEAR(average_power(wave.t, wave.v, 1.2, 1.23e-9, 1.27e-9), 1.2 * 2.25e-3, 1e-15);

    CHECK_THROWS(average_power(wave.t, wave.v, 1.2, -1e-9, 2e-9), "outside");
    CHECK_THROWS(average_power(wave.t, wave.v, 1.2, 1e-9, 6e-9), "outside");
    CHECK_THROWS(average_power(wave.t, wave.v, 1.2, 2e-9, 2e-9), "empty");
    CHECK_THROWS(average_power(wave.t, wave.v, 1.2, 3e-9, 2e-9), "empty");
}

void time_average() {
    auto sine = [](double t) { return 0.6 + 0.5 * std::sin(2.0 * pi * 1e9 * t); };
    Trace wave = sample(0.0, 1.3e-12, 7693, sine);
    CHECK_NEAR(average(wave.t, wave.v, 0.3e-9, 5.3e-9), 0.6, 1e-6);
    CHECK_NEAR(average(wave.t, wave.v, 0.0, 0.5e-9), 0.6 + 1.0 / pi, 1e-5);
}

void envelope_ramp() {
    auto ramp = [](double t) { return 0.8 * std::min(t / 10e-9, 1.0); };
    Trace rising = sample(0.0, 0.07e-9, 286, ramp);
    CHECK_NEAR(envelope_time(rising.t, rising.v, 0.5, 15e-9), 5e-9, 1e-15);
    CHECK_NEAR(envelope_time(rising.t, rising.v, 0.9, 15e-9), 9e-9, 1e-15);

    Trace negative = sample(0.0, 0.07e-9, 286, [&](double t) { return -ramp(t); });
    CHECK_NEAR(envelope_time(negative.t, negative.v, 0.5, 15e-9), 5e-9, 1e-15);

    Trace small = sample(0.0, 0.07e-9, 286, [&](double t) { return 1e-3 * ramp(t); });
    CHECK_THROWS(envelope_time(small.t, small.v, 0.5, 15e-9), "1 mV");
    CHECK_THROWS(envelope_time(rising.t, rising.v, 0.5, 30e-9), "no samples");
}

void envelope_oscillator() {
    // 5 GHz growing as 1 - exp(-t/4 ns), so 90% at 4 ns ln 10, give or take half a period
    auto oscillator = [](double t) { return 0.4 * (1.0 - std::exp(-t / 4e-9)) * std::sin(2.0 * pi * 5e9 * t); };
    Trace wave = sample(0.0, 2e-12, 30001, oscillator);
    CHECK_NEAR(envelope_time(wave.t, wave.v, 0.9, 50e-9), 4e-9 * std::log(10.0), 0.1e-9);
}

// POLYNOMIAL

void cubic_fit() {
    Polynomial cubic{{5.5e9, 0.9e9, -0.3e9, 0.2e9}};
    std::vector<double> x, y;
    for (int k = 0; k < 7; ++k) {
        x.push_back(0.30 + 0.55 * k / 6.0);
        y.push_back(cubic.eval(x.back()));
    }

    Polynomial fit = fit_polynomial(x, y, 3);
    CHECK(fit.coefficients.size() == 4);
    for (std::size_t k = 0; k < fit.coefficients.size() && k < 4; ++k)
        CHECK_NEAR(fit.coefficients[k], cubic.coefficients[k], 1e-6 * std::abs(cubic.coefficients[k]));
    CHECK_NEAR(fit.slope(0.6), 0.9e9 - 2 * 0.3e9 * 0.6 + 3 * 0.2e9 * 0.36, 1.0);
    CHECK_NEAR(fit.solve(cubic.eval(0.6), 0.30, 0.85), 0.6, 1e-9);
    CHECK_THROWS(fit.solve(cubic.eval(0.9), 0.30, 0.85), "not bracketed");
}

void least_squares_line() {
    Polynomial line = fit_polynomial({-1.0, 0.0, 1.0}, {1.0, 0.0, 1.0}, 1);
    CHECK(line.coefficients.size() == 2);
    if (line.coefficients.size() == 2) {
        CHECK_NEAR(line.coefficients[0], 2.0 / 3.0, 1e-12);
        CHECK_NEAR(line.coefficients[1], 0.0, 1e-12);
    }
    Polynomial falling = fit_polynomial({0.0, 1.0, 2.0}, {4.0, 2.0, 0.0}, 1);
    CHECK_NEAR(falling.slope(0.5), -2.0, 1e-12);
    CHECK_NEAR(falling.solve(1.0, 0.0, 2.0), 1.5, 1e-9);
    CHECK_THROWS(fit_polynomial({0.3, 0.4, 0.5}, {1.0, 2.0, 3.0}, 3), "more points");
}

// TUNING TABLES

void tuning_range() {
    for (const char* name : {"tuning_ascending.txt", "tuning_descending.txt"}) {
        TuningTable table = read_tuning(input(name));
        CHECK(table.bands.size() == 5);

        Range low = covered_range(table, 6.0);
        CHECK_NEAR(low.low, 5.80, 1e-12);
        CHECK_NEAR(low.high, 6.30, 1e-12);
        Range touching = covered_range(table, 6.5);
        CHECK_NEAR(touching.low, 6.40, 1e-12);
        CHECK_NEAR(touching.high, 6.85, 1e-12);
        CHECK_THROWS(covered_range(table, 6.35), "no band");
        CHECK_THROWS(covered_range(table, 5.7), "no band");

        // Overlaps 60%, 50%, a gap of -50% and 0% for touching bands
        CHECK_NEAR(least_overlap_pct(table), -50.0, 1e-9);
    }
}

void tuning_overlap() {
    TuningTable table;
    table.bands[7] = {{0.3, 0.85}, {6.00, 6.30}};
    table.bands[8] = {{0.3, 0.85}, {6.25, 6.50}};
    table.bands[9] = {{0.3, 0.85}, {6.30, 6.60}};
    table.bands[12] = {{0.3, 0.85}, {8.00, 8.20}};  // not adjacent to band 9
    CHECK_NEAR(least_overlap_pct(table), 20.0, 1e-9);

    table.bands[8] = {{0.3, 0.85}, {6.12, 6.36}};
    CHECK_NEAR(least_overlap_pct(table), 25.0, 1e-9);

    TuningTable lonely;
    lonely.bands[3] = {{0.3, 0.85}, {6.0, 6.2}};
    CHECK_THROWS(least_overlap_pct(lonely), "no adjacent");
}

void band_selection() {
    TuningTable table = read_tuning(input("tuning_ascending.txt"));
    CHECK(select_band(table, 6.40, 0.575) == 2);
    CHECK(select_band(table, 6.20, 0.575) == 1);
    CHECK(select_band(table, 7.00, 0.575) == 4);
    CHECK(select_band(table, 5.92, 0.575) == -1);

    // Between table points, band 2 is at 6.15 GHz and band 1 at 5.975 GHz
    CHECK_NEAR(frequency_at(table.bands.at(2), 0.4375), 6.15, 1e-12);
    CHECK(select_band(table, 6.16, 0.4375) == 2);
    CHECK(select_band(table, 6.10, 0.4375) == 1);
    CHECK_THROWS(select_band(table, 6.40, 0.9), "outside");
}

// INPUT ERRORS

void waveform_file() {
    Waveform wave = read_waveform(input("wave_good.txt"));
    CHECK(wave.names.size() == 4);
    CHECK(wave.time().size() == 4);
    CHECK(wave.time()[2] == 1e-10);
    CHECK(wave.column("v(fb)")[3] == 0.0);
    CHECK(wave.column("i(vdd)")[1] == -2e-3);
    CHECK_THROWS(wave.column("v(out)"), "v(out)");
}

void waveform_errors() {
    CHECK_THROWS(read_waveform(input("no_such_wave.txt")), "no_such_wave.txt");
    CHECK_THROWS(read_waveform(input("wave_empty.txt")), "wave_empty.txt: empty");
    CHECK_THROWS(read_waveform(input("wave_short_row.txt")), "wave_short_row.txt:3:");
    CHECK_THROWS(read_waveform(input("wave_long_row.txt")), "wave_long_row.txt:4:");
    CHECK_THROWS(read_waveform(input("wave_not_number.txt")), "wave_not_number.txt:2:");
    CHECK_THROWS(read_waveform(input("wave_decreasing_time.txt")), "wave_decreasing_time.txt:5:");
}

void tuning_errors() {
    CHECK_THROWS(read_tuning(input("no_such_table.txt")), "no_such_table.txt");
    CHECK_THROWS(read_tuning(input("tuning_empty.txt")), "tuning_empty.txt: no tuning points");
    CHECK_THROWS(read_tuning(input("tuning_one_point.txt")), "band 3");
    CHECK_THROWS(read_tuning(input("tuning_not_increasing.txt")), "tuning_not_increasing.txt:3:");
    CHECK_THROWS(read_tuning(input("tuning_bad_band.txt")), "tuning_bad_band.txt:3:");
    CHECK_THROWS(read_tuning(input("tuning_short_line.txt")), "tuning_short_line.txt:2:");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_measure CASES_DIRECTORY\n");
        return 1;
    }
    cases = argv[1];

    const std::vector<TestCase> tests{
        {"square_edges", square_edges},
        {"sine_edges", sine_edges},
        {"crossing_rules", crossing_rules},
        {"phase_sign", phase_sign},
        {"phase_pairing", phase_pairing},
        {"ppm", ppm},
        {"settle_offset_and_wander", settle_offset_and_wander},
        {"settle_frequency", settle_frequency},
        {"settle_errors", settle_errors},
        {"model_response", model_response},
        {"loop_gain_error", loop_gain_error},
        {"edge_rise_times", edge_rise_times},
        {"edge_alternation", edge_alternation},
        {"preroll_step", preroll_step},
        {"power", power},
        {"time_average", time_average},
        {"envelope_ramp", envelope_ramp},
        {"envelope_oscillator", envelope_oscillator},
        {"cubic_fit", cubic_fit},
        {"least_squares_line", least_squares_line},
        {"tuning_range", tuning_range},
        {"tuning_overlap", tuning_overlap},
        {"band_selection", band_selection},
        {"waveform_file", waveform_file},
        {"waveform_errors", waveform_errors},
        {"tuning_errors", tuning_errors},
    };

    return run_tests(tests);
}
