#include "linear.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba::model;

namespace {

const double boltzmann = 1.380649e-23;

LoopPoint typical_point() {
    LoopPoint point;
    point.kpd = 220e-6 / (2 * M_PI);
    point.kvco = 450e6;
    point.filter = {11e3, 16e-12, 0, 0.88e-12};
    point.n = 32;
    return point;
}

NoiseSources typical_sources() {
    NoiseSources sources;
    sources.ref_floor_dbc = -150;
    sources.fref_hz = 200e6;
    sources.pump_white_a2hz = 2e-24;
    sources.pump_corner_hz = 1e6;
    sources.vco_1mhz_dbc = -110;
    sources.vco_corner_hz = 200e3;
    sources.divider_s2hz = 8e-34;
    sources.divider_corner_hz = 100e3;
    sources.temp_c = 27;
    sources.vvar_f_hz = {1e3, 1e5, 1e6, 1e7, 1e9};
    sources.vvar_v2hz = {4e-12, 5e-13, 1e-13, 5e-17, 5e-25};
    sources.vvar_kvco_ratio = -0.9;
    return sources;
}

Parameters without(const Parameters& parameters, const std::string& key) {
    Parameters result;
    for (const auto& other : parameters.keys())
        if (other != key)
            result.set(other, parameters.values(other));
    return result;
}

Jitter jitter_of(double total) {
    Jitter jitter{};
    jitter.total = total;
    return jitter;
}

// INTEGRATION

// A flat L0 from f1 to f2 integrates to sqrt(2·L0·(f2 - f1))/(2π·f0)
void flat_spectrum() {
    double level = 1e-10, f0 = 6.4e9;
    double expected = std::sqrt(2 * level * (1e8 - 1e4)) / (2 * M_PI * f0);
    CHECK_NEAR(integrate_jitter([&](double) { return level; }, 1e4, 1e8, f0), expected, 1e-7 * expected);
    CHECK_NEAR(expected * 1e12, 3.5167, 1e-4);
}

void power_law() {
    double a = 100, f0 = 6.4e9;  // L = a/f², -100 dBc/Hz at 1 MHz
    double expected = std::sqrt(2 * a * (1 / 1e4 - 1 / 1e8)) / (2 * M_PI * f0);
    CHECK_NEAR(integrate_jitter([&](double f) { return a / (f * f); }, 1e4, 1e8, f0), expected, 1e-7 * expected);
}

void integration_errors() {
    CHECK_THROWS(integrate_jitter([](double) { return -1e-12; }, 1e4, 1e8, 6.4e9), "negative");
    CHECK_THROWS(integrate_jitter([](double) { return NAN; }, 1e4, 1e8, 6.4e9), "not finite");
    CHECK_THROWS(integrate_jitter([](double) { return 1e-12; }, 1e8, 1e4, 6.4e9), "0 < from < to");
    CHECK_THROWS(integrate_jitter([](double) { return 1e-12; }, 1e4, 1e8, 0), "carrier");
}

// SOURCES THROUGH THE LOOP

// Far inside the loop every input-referred source is multiplied by N²
void inside_the_loop() {
    LoopPoint point = typical_point();
    NoiseSources sources = typical_sources();
    double f = 1e3, n2 = point.n * point.n;
    SourceNoise ssb = phase_noise(point, sources, 6.4e9, f);

    CHECK_NEAR(ssb[reference], 1e-15 * n2, 1e-4 * 1e-15 * n2);

    double pump = 0.5 * 2e-24 * (1 + 1e6 / f) / (point.kpd * point.kpd) * n2;
    CHECK_NEAR(ssb[pump_current], pump, 1e-4 * pump);

    double edge = 0.5 * std::pow(2 * M_PI * 200e6, 2) * 8e-34 * (1 + 1e5 / f) * n2;
    CHECK_NEAR(ssb[divider], edge, 1e-4 * edge);

    // The resistor's noise at vctrl is corrected by the loop: S_phi = 4kTR·(C1·N·w/Kpd)²
    double w = 2 * M_PI * f;
    double resistor_ssb = 0.5 * 4 * boltzmann * 300.15 * 11e3 * std::pow(16e-12 * point.n * w / point.kpd, 2);
    CHECK_NEAR(ssb[resistor], resistor_ssb, 1e-3 * resistor_ssb);

    // The oscillator is suppressed
    double free_running = 1e-11 * std::pow(1e6 / f, 2) * (1 + 2e5 / f) / 1.2;
    CHECK(ssb[oscillator_phase] < 1e-4 * free_running);
}

// Far outside the loop the oscillator runs free and the input sources fall away
void outside_the_loop() {
    LoopPoint point = typical_point();
    NoiseSources sources = typical_sources();
    double f = 1e9;
    SourceNoise ssb = phase_noise(point, sources, 6.4e9, f);
    double free_running = 1e-11 * std::pow(1e6 / f, 2) * (1 + 2e5 / f) / 1.2;
    CHECK_NEAR(ssb[oscillator_phase], free_running, 1e-3 * free_running);
    CHECK(ssb[reference] < 1e-3 * 1e-15 * point.n * point.n);

    // At 1 MHz the free-running level is the parameter itself, and it scales as f0²
    CHECK_NEAR(10 * std::log10(phase_noise(point, sources, 6.4e9, 1e6)[oscillator_phase] /
                               std::norm(1.0 / (1.0 + open_loop(point, 1e6)))),
               -110, 1e-9);
    CHECK_NEAR(phase_noise(point, sources, 3.2e9, f)[oscillator_phase], 0.25 * ssb[oscillator_phase],
               1e-9 * ssb[oscillator_phase]);
}

// VARACTOR BIAS

// A white vvar density tunes like vctrl scaled by the ratio: L = S_v/2·(ratio·Kvco/f)²·|1/(1 + G)|²
void vvar_white() {
    LoopPoint point = typical_point();
    NoiseSources sources = typical_sources();
    sources.vvar_f_hz = {1e3, 1e9};
    sources.vvar_v2hz = {1e-12, 1e-12};
    double tuning = -0.9 * 450e6;
    for (double f : {3e4, 1e6, 8e6, 1e8}) {
        double expected = 0.5 * 1e-12 * std::pow(tuning / f, 2) * std::norm(1.0 / (1.0 + open_loop(point, f)));
        CHECK_NEAR(phase_noise(point, sources, 6.4e9, f)[varactor_bias], expected, 1e-9 * expected);
    }

    // Far inside the loop it is corrected like the resistor's: S_phi = S_v·(ratio·C·N·w/Kpd)², C = C1 + c_vctrl
    double f = 1e3, w = 2 * M_PI * f;
    double inside = 0.5 * 1e-12 * std::pow(0.9 * (16e-12 + 0.88e-12) * point.n * w / point.kpd, 2);
    CHECK_NEAR(phase_noise(point, sources, 6.4e9, f)[varactor_bias], inside, 1e-3 * inside);

    // Far outside it runs free, and the jitter from f1 to f2 is sqrt(S_v·(ratio·Kvco)²·(1/f1 - 1/f2))/(2π·f0)
    double f1 = 2e9, f2 = 2e10, f0 = 6.4e9;
    double expected = std::sqrt(1e-12 * tuning * tuning * (1 / f1 - 1 / f2)) / (2 * M_PI * f0);
    CHECK_NEAR(loop_jitter(point, sources, f0, f1, f2).by_source[varactor_bias], expected, 1e-3 * expected);
    CHECK(std::string(source_name(varactor_bias)) == "vvar");
}

// Between table points the density is a straight line on log axes, and it is held beyond the ends
void vvar_table() {
    NoiseSources sources = typical_sources();
    sources.vvar_f_hz = {1e4, 1e5, 1e7};
    sources.vvar_v2hz = {1e-12, 1e-12, 1e-16};
    CHECK_NEAR(sources.vvar_psd(1e3), 1e-12, 1e-24);
    CHECK_NEAR(sources.vvar_psd(3e4), 1e-12, 1e-24);
    CHECK_NEAR(sources.vvar_psd(1e6), 1e-14, 1e-14 * 1e-9);
    CHECK_NEAR(sources.vvar_psd(1e8), 1e-16, 1e-28);

    // No ratio, no share
    sources.vvar_kvco_ratio = 0;
    CHECK(phase_noise(typical_point(), sources, 6.4e9, 1e6)[varactor_bias] == 0);
}

void resistor_temperature() {
    LoopPoint point = typical_point();
    NoiseSources cold = typical_sources(), hot = typical_sources();
    cold.temp_c = -40;
    hot.temp_c = 125;
    double ratio = phase_noise(point, hot, 6.4e9, 3e6)[resistor] / phase_noise(point, cold, 6.4e9, 3e6)[resistor];
    CHECK_NEAR(ratio, 398.15 / 233.15, 1e-9);
}

void jitter_by_source() {
    LoopPoint point = typical_point();
    NoiseSources sources = typical_sources();
    Jitter jitter = loop_jitter(point, sources, 6.4e9);
    double squares = 0;
    for (double part : jitter.by_source)
        squares += part * part;
    CHECK_NEAR(jitter.total, std::sqrt(squares), 1e-18);
    CHECK(jitter.by_source[reference] > 0.05e-12 && jitter.by_source[reference] < 0.2e-12);
    CHECK(jitter.total < 1.5e-12);

    // A 6 dB higher floor doubles the reference's share
    NoiseSources louder = sources;
    louder.ref_floor_dbc += 20 * std::log10(2.0);
    CHECK_NEAR(loop_jitter(point, louder, 6.4e9).by_source[reference], 2 * jitter.by_source[reference],
               1e-6 * jitter.by_source[reference]);
}

void worst_both_orders() {
    std::vector<Jitter> jitters{jitter_of(0.2e-12), jitter_of(0.5e-12), jitter_of(0.3e-12)};
    CHECK(worst_jitter(jitters) == 1);
    std::vector<Jitter> reversed{jitter_of(0.3e-12), jitter_of(0.5e-12), jitter_of(0.2e-12)};
    CHECK(worst_jitter(reversed) == 1);
    std::vector<Jitter> first{jitter_of(0.6e-12), jitter_of(0.5e-12)};
    CHECK(worst_jitter(first) == 0);
    CHECK_THROWS(worst_jitter({}), "no jitter");
}

void source_parameters() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    NoiseSources sources = NoiseSources::from(parameters, -150, 200e6, 27);
    CHECK_NEAR(sources.vco_1mhz_dbc, -110, 1e-12);
    CHECK_NEAR(sources.pump_white_a2hz, 2e-24, 1e-36);

    Parameters missing;
    for (const auto& key : parameters.keys())
        if (key != "noise_vco_corner_hz")
            missing.set(key, parameters.values(key));
    CHECK_THROWS(NoiseSources::from(missing, -150, 200e6, 27), "noise_vco_corner_hz is missing");

    Parameters negative;
    for (const auto& key : parameters.keys())
        if (key != "noise_pump_white_a2hz")
            negative.set(key, parameters.values(key));
    negative.set("noise_pump_white_a2hz", {-1e-24});
    CHECK_THROWS(NoiseSources::from(negative, -150, 200e6, 27), "must not be negative");
    CHECK_THROWS(source_name(source_count), "no noise source");

    // A noise file from before the varactor bias source
    for (const char* key : {"noise_vvar_f_hz", "noise_vvar_v2hz", "noise_vvar_kvco_ratio"})
        CHECK_THROWS(NoiseSources::from(without(parameters, key), -150, 200e6, 27), std::string(key) + " is missing");

    std::vector<double> frequencies = parameters.values("noise_vvar_f_hz");
    std::swap(frequencies[1], frequencies[2]);
    Parameters unsorted = without(parameters, "noise_vvar_f_hz");
    unsorted.set("noise_vvar_f_hz", frequencies);
    CHECK_THROWS(NoiseSources::from(unsorted, -150, 200e6, 27), "positive and increasing");
    Parameters short_table = without(parameters, "noise_vvar_v2hz");
    short_table.set("noise_vvar_v2hz", {1e-12});
    CHECK_THROWS(NoiseSources::from(short_table, -150, 200e6, 27), "one density for each");
}

const std::vector<TestCase> tests{
    {"flat_spectrum", flat_spectrum},
    {"power_law", power_law},
    {"integration_errors", integration_errors},
    {"inside_the_loop", inside_the_loop},
    {"outside_the_loop", outside_the_loop},
    {"vvar_white", vvar_white},
    {"vvar_table", vvar_table},
    {"resistor_temperature", resistor_temperature},
    {"jitter_by_source", jitter_by_source},
    {"worst_both_orders", worst_both_orders},
    {"source_parameters", source_parameters},
};

}  // namespace

int main(int argc, char** argv) {
    return run_tests_in(argc, argv, tests);
}
