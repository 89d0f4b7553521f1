#include "measure.hpp"
#include "pump.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <utility>
#include <vector>

using namespace timba;

namespace {

const double pi = 3.14159265358979323846;

// PUMP CURRENT OF A SLIDING EDGE

// 200 MHz cycles with a rectangular pulse of `current` for `width` seconds after each edge at 6 ns + k*5 ns,
// on an uneven time grid so that no window boundary falls on a sample
struct Pulses {
    std::vector<double> t, i;
};

Pulses pulses(int cycles, double current, const std::vector<double>& widths) {
    Pulses wave;
    double time = 0.0;
    int k = 0;
    while (time < 6e-9 + (cycles + 1) * 5e-9) {
        double phase = time - 6e-9 - 5e-9 * std::floor((time - 6e-9) / 5e-9 + 1e-12);
        k = static_cast<int>(std::floor((time - 6e-9) / 5e-9 + 1e-12));
        double width = k >= 0 && k < static_cast<int>(widths.size()) ? widths[k] : 0.0;
        wave.t.push_back(time);
        wave.i.push_back(time >= 6e-9 && phase < width ? current : 0.0);
        time += (k % 2 == 0) ? 0.7e-12 : 1.3e-12;
    }
    return wave;
}

// GAIN

void charge_per_cycle() {
    std::vector<double> widths{100e-12, 150e-12, 50e-12};
    Pulses wave = pulses(3, 200e-6, widths);
    std::vector<double> charges = cycle_charges(wave.t, wave.i, 6e-9, 5e-9, 3);
    CHECK(charges.size() == 3);
    if (charges.size() == 3) {
        CHECK_NEAR(charges[0], 200e-6 * 100e-12, 0.2e-15);
        CHECK_NEAR(charges[1], 200e-6 * 150e-12, 0.2e-15);
        CHECK_NEAR(charges[2], 200e-6 * 50e-12, 0.2e-15);
    }
    CHECK_THROWS(cycle_charges(wave.t, wave.i, 6e-9, 5e-9, 5), "does not cover");
    CHECK_THROWS(cycle_charges(wave.t, wave.i, 6e-9, 0.0, 3), "positive period");
}

void slope_and_crossing() {
    std::vector<double> x{-2.0, -1.0, 0.0, 1.0, 2.0};
    std::vector<double> y{-5.0, -3.0, -1.0, 1.0, 3.0};
    CHECK_NEAR(line_slope(x, y), 2.0, 1e-12);
    CHECK_NEAR(zero_crossing(x, y), 0.5, 1e-12);
    std::vector<double> falling{3.0, 1.0, -1.0, -3.0, -5.0};
    CHECK_NEAR(line_slope(x, falling), -2.0, 1e-12);
    CHECK_NEAR(zero_crossing(x, falling), -0.5, 1e-12);
    CHECK_THROWS(line_slope({1.0, 1.0}, {0.0, 1.0}), "every x");
    CHECK_THROWS(zero_crossing(x, {1.0, 2.0, 3.0, 4.0, 5.0}), "never changes sign");
    CHECK_THROWS(line_slope(x, {1.0, 2.0}), "differ in length");
    CHECK_THROWS(line_slope({0.0, NAN}, {0.0, 1.0}), "finite");
}

// A pump of slope I near lock and 1.5 I beyond 20 ps on one side, on either side in turn, so that the least
// and greatest window slopes are told apart whichever side holds the steeper one
void gain_ratios() {
    const double current = 220e-6;
    std::vector<double> offsets, steep_late, steep_early;
    for (int k = -50; k <= 50; ++k) {
        double offset = k * 1e-12;
        offsets.push_back(offset);
        double base = current * (offset - 5e-12);
        steep_late.push_back(offset > 20e-12 ? current * 15e-12 + 1.5 * current * (offset - 20e-12) : base);
        steep_early.push_back(offset < -20e-12 ? -current * 25e-12 + 1.5 * current * (offset + 20e-12) : base);
    }
    GainFigures late = pump_gain(offsets, steep_late, current, 11, 10e-12);
    CHECK_NEAR(late.static_offset_s, 5e-12, 1e-15);
    CHECK_NEAR(late.lock_ratio, 1.0, 1e-9);
    CHECK_NEAR(late.least_ratio, 1.0, 1e-9);
    CHECK_NEAR(late.greatest_ratio, 1.5, 1e-9);
    GainFigures early = pump_gain(offsets, steep_early, current, 11, 10e-12);
    CHECK_NEAR(early.least_ratio, 1.0, 1e-9);
    CHECK_NEAR(early.greatest_ratio, 1.5, 1e-9);

    // Twice the DC current halves every ratio
    GainFigures doubled = pump_gain(offsets, steep_late, 2.0 * current, 11, 10e-12);
    CHECK_NEAR(doubled.lock_ratio, 0.5, 1e-9);

    // A pump of the wrong sign never crosses in the right direction, and its ratio is negative
    std::vector<double> reversed;
    for (double charge : steep_late)
        reversed.push_back(-charge);
    GainFigures wrong = pump_gain(offsets, reversed, current, 11, 10e-12);
    CHECK(wrong.lock_ratio < 0.0);

    CHECK_THROWS(pump_gain(offsets, steep_late, 0.0, 11, 10e-12), "positive");
    CHECK_THROWS(pump_gain({0.0, 1e-12, 1e-12}, {-1.0, 0.0, 1.0}, current, 2, 10e-12), "increase");
    CHECK_THROWS(pump_gain(offsets, steep_late, current, 11, 0.5e-12), "lock window");
}

void pulse_widths() {
    std::vector<double> t{0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0};
    std::vector<double> v{0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 0.0, 0.0};
    CHECK_NEAR(pulse_width(t, v, 0.6, 0.0), 2.0, 1e-12);
    CHECK_NEAR(pulse_width(t, v, 0.6, 3.0), 1.0, 1e-12);
    CHECK_THROWS(pulse_width(t, v, 0.6, 6.0), "no rising edge");
    CHECK_THROWS(pulse_width(t, {0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2}, 0.6, 0.0), "does not end");
}

// CHARGE TABLE

void charge_table() {
    ChargeTable stream = pulse_table(read_pulses(cases + "/pump_stream_good.txt", "stream_charge"));
    CHECK(stream.offsets.size() == 4);
    ChargeTable slide;
    for (int k = -20; k <= 20; ++k) {
        slide.offsets.push_back(k * 1e-12);
        slide.charges.push_back(220e-6 * (k - 5) * 1e-12);
    }

    // The slide holds its span, and the streams at +-30 and +-200 ps stand beyond it in order
    ChargeTable merged = merge_charges(slide, stream);
    CHECK(merged.offsets.size() == 45);
    if (merged.offsets.size() == 45) {
        CHECK_NEAR(merged.offsets.front(), -200e-12, 1e-18);
        CHECK_NEAR(merged.offsets[1], -30e-12, 1e-18);
        CHECK_NEAR(merged.charges[2], 220e-6 * -25e-12, 1e-21);
        CHECK_NEAR(merged.offsets.back(), 200e-12, 1e-18);
        CHECK_NEAR(merged.charges.back(), 2.9e-14, 1e-21);
    }

    // A stream inside the slide's span gives way to the slide
    ChargeTable inside = stream;
    inside.offsets.push_back(10e-12);
    inside.charges.push_back(1.0);
    CHECK(merge_charges(slide, inside).offsets.size() == 45);

    // The saturated PFD closes the table at a whole period with the DC current of each side
    ChargeTable saturated = with_saturation(merged, 5e-9, 230e-6, 210e-6);
    CHECK(saturated.offsets.size() == 47);
    if (saturated.offsets.size() == 47) {
        CHECK_NEAR(saturated.offsets.front(), -5e-9, 1e-18);
        CHECK_NEAR(saturated.charges.front(), -210e-6 * 5e-9, 1e-21);
        CHECK_NEAR(saturated.offsets.back(), 5e-9, 1e-18);
        CHECK_NEAR(saturated.charges.back(), 230e-6 * 5e-9, 1e-21);
    }
    CHECK_THROWS(with_saturation(saturated, 5e-9, 230e-6, 210e-6), "whole period");
    CHECK_THROWS(with_saturation(merged, 5e-9, 0.0, 210e-6), "positive");

    std::vector<PulseCharge> twice = read_pulses(cases + "/pump_rest_twice.txt", "rest_pulse");
    CHECK_THROWS(pulse_table(twice), "share the offset");
    CHECK_THROWS(read_pulses(cases + "/pump_stream_short.txt", "stream_charge"), "needs an offset, a charge and a vctrl");
    CHECK_THROWS(read_pulses(cases + "/pump_stream_garbled.txt", "stream_charge"), "not a number");
    CHECK_THROWS(read_pulses(cases + "/pump_rest_garbled.txt", "rest_pulse"), "not a number");
    CHECK_THROWS(read_pulses(cases + "/pump_stream_good.txt", "rest_pulse"), "no rest_pulse");
    CHECK_THROWS(read_pulses(cases + "/no_such_file.txt", "rest_pulse"), "cannot read");
}

// MEMORY

// A slide from -160 to +160 ps at 2 ps, with 0.8 and 0.7 of a 220 uA pump below and above zero
ChargeTable memory_slide(std::vector<double>& vctrl) {
    ChargeTable slide;
    vctrl.clear();
    for (int k = -80; k <= 80; ++k) {
        double offset = k * 2e-12;
        slide.offsets.push_back(offset);
        slide.charges.push_back(offset < 0 ? 220e-6 * offset * 0.8 : 220e-6 * offset * 0.7);
        vctrl.push_back(0.575 + 1e-5 * k);
    }
    return slide;
}

void memory() {
    std::vector<double> vctrl;
    ChargeTable slide = memory_slide(vctrl);
    std::vector<PulseCharge> rest = read_pulses(cases + "/pump_rest_good.txt", "rest_pulse");
    CHECK(rest.size() == 5);
    if (rest.size() == 5)
        CHECK_NEAR(rest[3].vctrl, 0.5751, 1e-12);

    std::vector<MemoryPoint> points = pump_memory(slide, vctrl, rest, {-50e-12, 50e-12, -150e-12, 150e-12});
    CHECK(points.size() == 4);
    if (points.size() == 4) {
        // -50 ps: slide -8.8 fC, rest -10.2904 fC
        CHECK_NEAR(points[0].slide_charge, -8.8e-15, 1e-21);
        CHECK_NEAR(points[0].difference_pct, 100.0 * (-10.2904 + 8.8) / -8.8, 1e-6);
        CHECK_NEAR(points[0].slide_vctrl, 0.575 - 25e-5, 1e-9);
        CHECK_NEAR(points[0].rest_vctrl, 0.575, 1e-12);
        // +150 ps: slide 23.1 fC, rest 23.7433 fC
        CHECK_NEAR(points[3].difference_pct, 100.0 * (23.7433 - 23.1) / 23.1, 1e-6);
        CHECK_NEAR(points[3].rest_vctrl, 0.5749, 1e-12);
        CHECK_NEAR(memory_pct(points), 100.0 * (10.2904 - 8.8) / 8.8, 1e-6);
    }

    // A point that either side lacks fails, and so does a rest pulse given twice
    CHECK_THROWS(pump_memory(slide, vctrl, rest, {-50e-12, 170e-12}), "slide has no cycle at 170 ps");
    CHECK_THROWS(pump_memory(slide, vctrl, rest, {-50e-12, 100e-12}), "no pulse from rest at 100 ps");
    std::vector<PulseCharge> half = read_pulses(cases + "/pump_rest_half.txt", "rest_pulse");
    CHECK_THROWS(pump_memory(slide, vctrl, half, {-150e-12}), "no pulse from rest at -150 ps");
    std::vector<PulseCharge> twice = read_pulses(cases + "/pump_rest_twice.txt", "rest_pulse");
    CHECK_THROWS(pump_memory(slide, vctrl, twice, {50e-12}), "two pulses from rest");
    CHECK_THROWS(pump_memory(slide, vctrl, rest, {}), "no offset");
    CHECK_THROWS(pump_memory(slide, {0.575}, rest, {50e-12}), "differ in length");
    CHECK_THROWS(memory_pct({}), "no memory point");
}

// VCTRL OF THE SLIDE

void cycle_vctrl() {
    Pulses wave = pulses(3, 1.0, {1e-9, 2.5e-9, 0.5e-9});
    std::vector<double> means = cycle_means(wave.t, wave.i, 6e-9, 5e-9, 3);
    CHECK(means.size() == 3);
    if (means.size() == 3) {
        CHECK_NEAR(means[0], 0.2, 2e-4);
        CHECK_NEAR(means[1], 0.5, 2e-4);
    }
    std::vector<double> windows = window_means({1.0, 2.0, 3.0, 4.0, 5.0}, 3);
    CHECK(windows.size() == 3);
    if (windows.size() == 3) {
        CHECK_NEAR(windows[0], 2.0, 1e-12);
        CHECK_NEAR(windows[2], 4.0, 1e-12);
    }
    CHECK_THROWS(window_means({1.0, 2.0}, 3), "no more than there are");
    CHECK_THROWS(cycle_means(wave.t, wave.i, 6e-9, 5e-9, 5), "does not cover");
}

// SPUR

std::pair<std::vector<double>, std::vector<double>> ripple(double amplitude, double drift_per_s) {
    std::vector<double> t, v;
    for (double time = 0.0; time <= 70e-9; time += (t.size() % 3 == 0) ? 7e-12 : 13e-12) {
        t.push_back(time);
        v.push_back(0.575 + drift_per_s * time + amplitude * std::sin(2.0 * pi * 200e6 * time + 0.3) +
                    0.3 * amplitude * std::cos(2.0 * pi * 600e6 * time));
    }
    return {t, v};
}

void fourier_ripple() {
    auto [t, v] = ripple(2e-3, 0.0);
    CHECK_NEAR(fourier_amplitude(t, v, 200e6, 10e-9, 10), 2e-3, 2e-6);
    CHECK_NEAR(fourier_amplitude(t, v, 600e6, 10e-9, 30), 0.6e-3, 2e-6);

    // A drift of 10 mV over the window would read as about 0.3 mV without the trend taken out
    auto [td, vd] = ripple(2e-3, 10e-3 / 50e-9);
    CHECK_NEAR(fourier_amplitude(td, vd, 200e6, 10e-9, 10), 2e-3, 2e-6);

    CHECK_THROWS(fourier_amplitude(t, v, 200e6, 10e-9, 13), "does not cover");
    CHECK_THROWS(fourier_amplitude(t, v, 0.0, 10e-9, 10), "positive frequency");
    CHECK_THROWS(fourier_amplitude(t, {0.0}, 200e6, 10e-9, 10), "differ in length");
}

void spur_level() {
    // 500 MHz/V and 2 mV give a deviation of 1 MHz, so beta = 1e6/200e6 and the sideband is beta/2
    CHECK_NEAR(spur_dbc(500e6, 2e-3, 200e6), 20.0 * std::log10(0.0025), 1e-9);
    CHECK_NEAR(spur_dbc(500e6, 2e-3, 200e6), -52.04, 0.01);
    // Twice the ripple is 6 dB more
    CHECK_NEAR(spur_dbc(500e6, 4e-3, 200e6) - spur_dbc(500e6, 2e-3, 200e6), 6.0206, 1e-3);
    CHECK_THROWS(spur_dbc(500e6, 0.0, 200e6), "positive");
    CHECK_THROWS(spur_dbc(-500e6, 2e-3, 200e6), "positive");
}

TuningTable linear_table() {
    TuningTable table;
    const double starts[] = {6.30, 6.20, 6.10};  // bands 7, 8, 9 at 0.30 V
    for (int index = 0; index < 3; ++index) {
        TuningBand band;
        for (int k = 0; k < 7; ++k) {
            double vctrl = 0.30 + 0.55 * k / 6.0;
            band.vctrl.push_back(vctrl);
            band.freq_ghz.push_back(starts[index] + 0.5 * (vctrl - 0.30));
        }
        table.bands[7 + index] = band;
    }
    return table;
}

void oscillator_slope() {
    TuningTable table = linear_table();
    // Band 7 holds 6.4 GHz at 0.50 V and band 8 at 0.70 V, band 9 not at all
    OscillatorGain gain = oscillator_gain(table, 6.4, 0.575);
    CHECK(gain.band == 7);
    CHECK_NEAR(gain.vctrl, 0.50, 1e-6);
    CHECK_NEAR(gain.kvco_hz_per_v, 500e6, 1e3);
    CHECK(oscillator_gain(table, 6.4, 0.65).band == 8);
    CHECK_THROWS(oscillator_gain(table, 7.5, 0.575), "no band");
    std::string path = cases + "/tuning_ascending.txt";
    CHECK(read_tuning(path).bands.size() > 0);
}

// FILTER

void filter_fit() {
    const double r = 12e3, c1 = 16e-12, c2 = 0.5e-12;
    std::vector<double> frequency, conductance, susceptance;
    for (double f = 10e3; f < 10e9; f *= 1.2) {
        double w = 2.0 * pi * f, tau = r * c1;
        frequency.push_back(f);
        conductance.push_back(w * w * tau * c1 / (1.0 + w * w * tau * tau));
        susceptance.push_back(w * (c2 + c1 / (1.0 + w * w * tau * tau)));
    }
    FilterValues values = fit_filter(frequency, conductance, susceptance);
    CHECK_NEAR(values.r, r, 1e-3 * r);
    CHECK_NEAR(values.c1, c1, 1e-3 * c1);
    CHECK_NEAR(values.c2, c2, 1e-3 * c2);

    // Conductance and susceptance swapped is no RC network
    CHECK_THROWS(fit_filter(frequency, susceptance, conductance), "");
    CHECK_THROWS(fit_filter({1e6, 2e6}, {1e-6, 2e-6}, {1e-5, 2e-5}), "fewer than 3");
    CHECK_THROWS(fit_filter({0.0, 1e6, 2e6}, {0.0, 1e-6, 2e-6}, {0.0, 1e-5, 2e-5}), "positive");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_pump CASES_DIRECTORY\n");
        return 1;
    }
    cases = argv[1];

    const std::vector<TestCase> tests{
        {"charge_per_cycle", charge_per_cycle},
        {"slope_and_crossing", slope_and_crossing},
        {"gain_ratios", gain_ratios},
        {"pulse_widths", pulse_widths},
        {"charge_table", charge_table},
        {"memory", memory},
        {"cycle_vctrl", cycle_vctrl},
        {"fourier_ripple", fourier_ripple},
        {"spur_level", spur_level},
        {"oscillator_slope", oscillator_slope},
        {"filter_fit", filter_fit},
    };

    return run_tests(tests, "test_pump: ", "unexpected exception: ");
}
