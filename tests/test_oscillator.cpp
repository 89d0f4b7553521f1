#include "measure.hpp"
#include "oscillator.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <limits>
#include <string>
#include <utility>
#include <vector>

using namespace timba;

namespace {

const double pi = 3.14159265358979323846;

// WORST CASES AND MARGINS

void worst_startup() {
    CHECK_NEAR(largest({3.8, 6.1}), 6.1, 1e-12);
    CHECK_NEAR(largest({6.1, 3.8}), 6.1, 1e-12);
    CHECK_NEAR(largest({-2.0, -5.0}), -2.0, 1e-12);
    CHECK_NEAR(smallest({1.15, 0.98}), 0.98, 1e-12);
    CHECK_NEAR(smallest({0.98, 1.15}), 0.98, 1e-12);
    CHECK_THROWS(smallest({}), "no values");
    CHECK_THROWS(largest({}), "no values");
    CHECK_THROWS(largest({1.0, std::numeric_limits<double>::quiet_NaN()}), "not finite");
}

void divider_margin() {
    CHECK_NEAR(divider_margin_pct(7.0e9, 6.5e9), 7.6923076923, 1e-8);
    CHECK_NEAR(divider_margin_pct(6.5e9, 7.0e9), -7.1428571429, 1e-8);
    CHECK_THROWS(divider_margin_pct(0.0, 6.5e9), "positive");
    CHECK_THROWS(divider_margin_pct(7.0e9, -1.0), "positive");
}

// TUNING PARAMETERS

TuningTable three_bands() {
    TuningTable table;
    table.bands[0] = {{0.30, 0.575, 0.85}, {5.80, 5.92, 6.05}};
    table.bands[8] = {{0.30, 0.575, 0.85}, {6.20, 6.35, 6.48}};
    table.bands[15] = {{0.30, 0.575, 0.85}, {6.70, 6.86, 7.01}};
    return table;
}

void tags_and_lists() {
    CHECK(temperature_tag(27.0) == "t27");
    CHECK(temperature_tag(-40.0) == "tm40");
    CHECK(temperature_tag(125.0) == "t125");
    CHECK_THROWS(temperature_tag(27.5), "whole number");

    CHECK(band_list("all").size() == 16);
    CHECK(band_list("15,0,8") == (std::vector<int>{0, 8, 15}));
    CHECK_THROWS(band_list("0,16"), "0 to 15");
    CHECK_THROWS(band_list("0,,8"), "0 to 15");
    CHECK_THROWS(band_list("eight"), "0 to 15");
    CHECK_THROWS(band_list("8,8"), "twice");
    CHECK_THROWS(band_list(""), "no bands");
}

void tuning_keys() {
    TuningTable table = three_bands();
    std::vector<double> grid = shared_grid(table, {0, 8, 15});
    CHECK(grid.size() == 3);
    CHECK_NEAR(grid[1], 0.575, 1e-12);

    std::vector<std::string> lines = tuning_lines(table, {0, 15}, -40.0);
    CHECK(lines.size() == 2);
    if (lines.size() == 2) {
        CHECK(lines[0] == "tuning_tm40_band0 = 5.8e+09 5.92e+09 6.05e+09");
        CHECK(lines[1] == "tuning_tm40_band15 = 6.7e+09 6.86e+09 7.01e+09");
    }

    CHECK_THROWS(shared_grid(table, {0, 7}), "no band 7");
    CHECK_THROWS(tuning_lines(table, band_list("all"), 27.0), "no band 1");
    table.bands[8].vctrl[1] = 0.58;
    CHECK_THROWS(shared_grid(table, {0, 8}), "other vctrl points");
    table.bands[8].vctrl.pop_back();
    table.bands[8].freq_ghz.pop_back();
    CHECK_THROWS(shared_grid(table, {8, 15}), "other vctrl points");
    table = three_bands();
    table.bands[15].freq_ghz[2] = 0.0;
    CHECK_THROWS(tuning_lines(table, {15}, 27.0), "not positive");
}

void tuning_file() {
    TuningTable table = read_tuning(cases + "/tuning_uneven_grid.txt");
    CHECK_NEAR(shared_grid(table, {0})[2], 0.85, 1e-12);
    CHECK_THROWS(shared_grid(table, {0, 1}), "band 1 has other vctrl points");
}

// A tank of 1 nH with 0.28 pF of bank steps, whose varactor falls from 0.30 to 0.85 V
double tank_ghz(int band, double vctrl) {
    double varactor = 0.35e-12 * std::exp(-2.0 * (vctrl - 0.30));
    double capacitance = 0.08e-12 * (15 - band) + 0.25e-12 + varactor;
    return 1.0 / (2.0 * pi * std::sqrt(1e-9 * capacitance)) / 1e9;
}

void fill_inner_points() {
    const std::vector<double> grid{0.30, 0.4375, 0.575, 0.7125, 0.85};
    TuningTable table;
    for (int band = 0; band <= 15; ++band) {
        bool full = band == 0 || band == 8 || band == 15;
        for (double vctrl : grid)
            if (full || vctrl == grid.front() || vctrl == grid.back()) {
                table.bands[band].vctrl.push_back(vctrl);
                table.bands[band].freq_ghz.push_back(tank_ghz(band, vctrl));
            }
    }
    std::vector<int> filled = fill_from_ends(table);
    CHECK(filled.size() == 13);
    CHECK(filled.front() == 1 && filled.back() == 14);
    for (int band : {1, 7, 9, 14})
        for (std::size_t k = 0; k < grid.size(); ++k)
            CHECK_NEAR(table.bands[band].freq_ghz[k], tank_ghz(band, grid[k]), 1e-9);
    CHECK(shared_grid(table, band_list("all")).size() == 5);

    // Shapes that differ between the full bands are blended by band code
    TuningTable blend;
    blend.bands[0] = {grid, {1.0 / std::sqrt(1.0), 1.0 / std::sqrt(0.9), 1.0 / std::sqrt(0.8), 1.0 / std::sqrt(0.7),
                             1.0 / std::sqrt(0.6)}};
    blend.bands[4] = {grid, {1.0 / std::sqrt(1.0), 1.0 / std::sqrt(0.7), 1.0 / std::sqrt(0.65),
                             1.0 / std::sqrt(0.62), 1.0 / std::sqrt(0.6)}};
    blend.bands[1] = {{0.30, 0.85}, {1.0 / std::sqrt(2.0), 1.0 / std::sqrt(1.0)}};
    fill_from_ends(blend);
    // Shapes 0.5 and 0.875 at the centre point, blended 3:1, over a 1/f^2 span of 2.0 to 1.0
    CHECK_NEAR(blend.bands[1].freq_ghz[2], 1.0 / std::sqrt(2.0 - 0.59375), 1e-12);

    TuningTable ends_only;
    ends_only.bands[3] = {{0.30, 0.85}, {6.0, 6.2}};
    CHECK_THROWS(fill_from_ends(ends_only), "no band is simulated on the whole grid");
    table.bands[2] = {{0.30, 0.80}, {6.0, 6.2}};
    CHECK_THROWS(fill_from_ends(table), "not simulated at the ends");
    table.bands[2] = {{0.30, 0.85}, {6.0, 6.2}};
    table.bands[8].freq_ghz.assign(5, 6.3);
    CHECK_THROWS(fill_from_ends(table), "does not tune");
}

// CAPACITANCE ON VCTRL

// A ramp of vctrl at slope volts a second from 5 ns, into a capacitance that falls 0.7 pF/V from 0.82 pF at
// 0.30 V, with a 1 mA ripple at twice a 6.4 GHz oscillator. Sampled every 2 ps for 40 ns.
struct Ramp {
    std::vector<double> t, vctrl, current, osc;
};

double ramp_model_capacitance(double v) {
    return 0.82e-12 - 0.7e-12 * (v - 0.30);
}

Ramp ramp(double start_v, double slope, double sign) {
    Ramp wave;
    const double frequency = 6.4e9;
    for (int k = 0; k <= 20000; ++k) {
        double t = 2e-12 * k;
        double moving = t > 5e-9 ? slope : 0.0;
        double v = start_v + (t > 5e-9 ? slope * (t - 5e-9) : 0.0);
        wave.t.push_back(t);
        wave.vctrl.push_back(v);
        wave.current.push_back(sign * ramp_model_capacitance(v) * moving +
                               1e-3 * std::sin(2.0 * pi * 2.0 * frequency * t + 0.7));
        wave.osc.push_back(0.5 * std::sin(2.0 * pi * frequency * t));
    }
    return wave;
}

void capacitance_ramp() {
    Ramp up = ramp(0.22, 25e6, 1.0);
    for (double at : {0.30, 0.575, 0.85})
        CHECK_NEAR(ramp_capacitance(up.t, up.vctrl, up.current, up.osc, at, 0.01, 1), ramp_model_capacitance(at),
                   0.005e-12);

    Ramp down = ramp(0.93, -25e6, 1.0);
    for (double at : {0.30, 0.575, 0.85})
        CHECK_NEAR(ramp_capacitance(down.t, down.vctrl, down.current, down.osc, at, 0.01, 1),
                   ramp_model_capacitance(at), 0.005e-12);
}

// Up from 0.22 V and back down at 50 mV/ns, with the varactor's capacitance read 40 mV behind the ramp
Ramp triangle() {
    Ramp wave;
    const double frequency = 6.4e9, slope = 50e6, turn = 5e-9 + 0.71 / slope;
    for (int k = 0; k <= 17000; ++k) {
        double t = 2e-12 * k;
        double rate = t < 5e-9 ? 0.0 : t < turn ? slope : -slope;
        double v = t < 5e-9 ? 0.22 : t < turn ? 0.22 + slope * (t - 5e-9) : 0.93 - slope * (t - turn);
        double lagging = v - 0.04 * (rate > 0.0 ? 1.0 : rate < 0.0 ? -1.0 : 0.0);
        wave.t.push_back(t);
        wave.vctrl.push_back(v);
        wave.current.push_back(ramp_model_capacitance(lagging) * rate +
                               1e-3 * std::sin(2.0 * pi * 2.0 * frequency * t + 0.7));
        wave.osc.push_back(0.5 * std::sin(2.0 * pi * frequency * t));
    }
    return wave;
}

void capacitance_triangle() {
    Ramp wave = triangle();
    for (double at : {0.30, 0.575, 0.85})
        CHECK_NEAR(ramp_capacitance(wave.t, wave.vctrl, wave.current, wave.osc, at, 0.02, 2),
                   ramp_model_capacitance(at), 0.005e-12);
    CHECK_THROWS(ramp_capacitance(wave.t, wave.vctrl, wave.current, wave.osc, 0.575, 0.02, 1), "2 times, not 1");
}

void capacitance_errors() {
    Ramp up = ramp(0.22, 25e6, 1.0);
    CHECK_THROWS(ramp_capacitance(up.t, up.vctrl, up.current, up.osc, 1.3, 0.01, 1), "never comes within");
    CHECK_THROWS(ramp_capacitance(up.t, up.vctrl, up.current, up.osc, 0.22, 0.01, 1), "at an end of the run");
    CHECK_THROWS(ramp_capacitance(up.t, up.vctrl, up.current, up.osc, 0.575, 0.0, 1), "must be positive");

    Ramp flipped = ramp(0.22, 25e6, -1.0);
    CHECK_THROWS(ramp_capacitance(flipped.t, flipped.vctrl, flipped.current, flipped.osc, 0.575, 0.01, 1),
                 "wrong sign");

    Ramp dead = ramp(0.22, 25e6, 1.0);
    for (double& value : dead.osc)
        value = -0.1;
    CHECK_THROWS(ramp_capacitance(dead.t, dead.vctrl, dead.current, dead.osc, 0.575, 0.01, 1), "fewer than two");

    Ramp shortened = ramp(0.22, 25e6, 1.0);
    shortened.current.pop_back();
    CHECK_THROWS(ramp_capacitance(shortened.t, shortened.vctrl, shortened.current, shortened.osc, 0.575, 0.01, 1),
                 "differ in length");

    // A ramp that steps back 3 mV inside the window, and one that turns round there
    Ramp wiggle = ramp(0.22, 25e6, 1.0);
    for (double& value : wiggle.vctrl)
        if (value > 0.570 && value < 0.572)
            value -= 0.003;
    CHECK_THROWS(ramp_capacitance(wiggle.t, wiggle.vctrl, wiggle.current, wiggle.osc, 0.575, 0.01, 1), "not monotonic");

    Ramp turning = ramp(0.22, 25e6, 1.0);
    for (double& value : turning.vctrl)
        if (value > 0.58)
            value = 0.58 - (value - 0.58) * 0.1;
    CHECK_THROWS(ramp_capacitance(turning.t, turning.vctrl, turning.current, turning.osc, 0.575, 0.01, 1),
                 "same side");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_oscillator CASES_DIR\n");
        return 2;
    }
    cases = argv[1];

    const std::vector<TestCase> tests{
        {"worst_startup", worst_startup},       {"divider_margin", divider_margin},
        {"tags_and_lists", tags_and_lists},     {"tuning_keys", tuning_keys},
        {"tuning_file", tuning_file},           {"fill_inner_points", fill_inner_points},
        {"capacitance_ramp", capacitance_ramp},     {"capacitance_triangle", capacitance_triangle},
        {"capacitance_errors", capacitance_errors},
    };

    return run_tests(tests);
}
