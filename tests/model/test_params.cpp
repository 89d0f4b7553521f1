#include "oscillator.hpp"
#include "params.hpp"
#include "pump.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <unistd.h>
#include <utility>
#include <vector>

using namespace timba::model;

namespace {

// SYNTHETIC TANK
// 1/f² = L·C with C falling by a bank step a band and by the varactor with vctrl, and a temperature term that
// also moves the bank step, so the fill needs a slope as well as an offset.

const std::vector<double> grid{0.30, 0.391667, 0.483333, 0.575, 0.666667, 0.758333, 0.85};

double tank_capacitance(int band, double v, double temp_c) {
    double d = v - 0.30;
    return 766.2e-15 - 13.32e-15 * band - 97e-15 * d + 18e-15 * d * d + (7e-15 - 0.2e-15 * band) * (temp_c - 27) / 100;
}

double tank_frequency(int band, double v, double temp_c) {
    return 1 / (2 * M_PI * std::sqrt(1e-9 * tank_capacitance(band, v, temp_c)));
}

double tank_gain(int band, double v, double temp_c) {
    double slope = -97e-15 + 36e-15 * (v - 0.30);
    return -0.5 * tank_frequency(band, v, temp_c) * slope / tank_capacitance(band, v, temp_c);
}

Parameters tank(bool every_band_somewhere = true) {
    Parameters parameters;
    parameters.set("tuning_vctrl_v", grid);
    for (double temp_c : {-40.0, 27.0, 125.0}) {
        for (int band = 0; band < 16; ++band) {
            bool full = temp_c == 27 && every_band_somewhere;
            if (!full && band != 0 && band != 8 && band != 15)
                continue;
            std::vector<double> frequencies;
            for (double v : grid)
                frequencies.push_back(tank_frequency(band, v, temp_c));
            parameters.set("tuning_" + temperature_tag(temp_c) + "_band" + std::to_string(band), frequencies);
        }
    }
    return parameters;
}

// PARAMETER FILES

void good_file() {
    Parameters parameters = Parameters::read_files({input("params_good.txt")});
    CHECK_NEAR(parameters.number("vcal_v"), 0.505, 1e-12);
    CHECK_NEAR(parameters.number("filter_r_ohm"), 11e3, 1e-9);
    CHECK(parameters.values("tuning_vctrl_v").size() == 3);
    CHECK_NEAR(parameters.values("tuning_vctrl_v")[2], 0.85, 1e-12);
    CHECK(parameters.has("vcal_v") && !parameters.has("vcal"));
    CHECK(parameters.where("filter_r_ohm") == input("params_good.txt") + ":6");
    CHECK_THROWS(parameters.number("tuning_vctrl_v"), "exactly one value");
    CHECK_THROWS(parameters.values("filter_c1_f"), "filter_c1_f is missing");
}

void folder() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    CHECK(parameters.has("vcal_v") && parameters.has("tuning_t27_band15") && parameters.has("noise_vco_1mhz_dbc"));
    CHECK_THROWS(Parameters::read_folder(input("params_no_such_folder")), "cannot be opened");

    char empty[] = "/tmp/timba_params_XXXXXX";
    CHECK(mkdtemp(empty) != nullptr);
    CHECK_THROWS(Parameters::read_folder(empty), "no parameter files");
    rmdir(empty);
}

void garbled_files() {
    CHECK_THROWS(Parameters::read_files({input("params_bad_version.txt")}), "params_bad_version.txt:1: first line");
    CHECK_THROWS(Parameters::read_files({input("params_no_equals.txt")}), "params_no_equals.txt:2: no '='");
    CHECK_THROWS(Parameters::read_files({input("params_bad_number.txt")}), "'0.5.05' is not a number");
    CHECK_THROWS(Parameters::read_files({input("params_no_value.txt")}), "vcal_v has no value");
    CHECK_THROWS(Parameters::read_files({input("params_empty.txt")}), "empty");
    CHECK_THROWS(Parameters::read_files({input("params_missing.txt")}), "cannot be read");
    CHECK_THROWS(Parameters::read_files({}), "no parameter files");
}

void duplicate_key() {
    CHECK_THROWS(Parameters::read_files({input("params_good.txt"), input("params_duplicate.txt")}),
                 "vcal_v is already set at " + input("params_good.txt") + ":3");
    CHECK_THROWS(Parameters::read_files({input("params_duplicate.txt"), input("params_good.txt")}),
                 "vcal_v is already set at " + input("params_duplicate.txt") + ":2");
}

void temperature_tags() {
    CHECK(temperature_tag(27) == "t27");
    CHECK(temperature_tag(-40) == "tm40");
    CHECK(temperature_tag(125) == "t125");
    CHECK_THROWS(temperature_tag(26.5), "whole degree");
}

// SPLINE

void spline_cubic() {
    auto cubic = [](double x) { return x * x * x - 2 * x * x + 0.5; };
    std::vector<double> x{0, 0.5, 1.2, 2, 3}, y;
    for (double at : x)
        y.push_back(cubic(at));
    Spline spline(x, y);
    CHECK_NEAR(spline(0.77), cubic(0.77), 1e-12);
    CHECK_NEAR(spline(2.5), cubic(2.5), 1e-12);
    CHECK_NEAR(spline.slope(1.7), 3 * 1.7 * 1.7 - 4 * 1.7, 1e-11);

    // Beyond the ends the end tangent carries on
    CHECK_NEAR(spline(3.5), cubic(3) + 0.5 * (27 - 12), 1e-11);
    CHECK_NEAR(spline(-1), cubic(0) - 0.0, 1e-11);

    Spline parabola({0, 1, 3}, {1, 2, 10});  // y = x² + 1
    CHECK_NEAR(parabola(2), 5, 1e-12);
    CHECK_NEAR(parabola.slope(2), 4, 1e-12);

    CHECK_THROWS(Spline({0, 1, 1}, {0, 1, 2}), "increase");
    CHECK_THROWS(Spline({0}, {0}), "two points");
}

// OSCILLATOR

void oscillator_tables() {
    Oscillator oscillator(tank());
    CHECK(oscillator.bands() == 16);
    CHECK(oscillator.reference_temperature() == 27);
    CHECK(oscillator.temperatures() == std::vector<double>({-40, 27, 125}));
    CHECK(oscillator.measured(8, -40) && !oscillator.measured(4, -40) && oscillator.measured(4, 27));

    for (double v : {0.30, 0.44, 0.575, 0.71, 0.85}) {
        double f = tank_frequency(11, v, 27);
        CHECK_NEAR(oscillator.frequency(11, v, 27), f, 2e-6 * f);
        double k = tank_gain(11, v, 27);
        CHECK_NEAR(oscillator.gain(11, v, 27), k, 2e-3 * k);
    }
    CHECK(oscillator.gain(3, 0.575, 27) > 300e6 && oscillator.gain(3, 0.575, 27) < 600e6);
}

void capacitance_fill() {
    Oscillator oscillator(tank());
    for (double temp_c : {-40.0, 125.0}) {
        for (int band : {1, 4, 12, 14}) {
            for (double v : grid) {
                double f = tank_frequency(band, v, temp_c);
                CHECK_NEAR(oscillator.frequency(band, v, temp_c), f, 1e-9 * f);
            }
            double f = tank_frequency(band, 0.52, temp_c);
            CHECK_NEAR(oscillator.frequency(band, 0.52, temp_c), f, 2e-6 * f);
        }
    }
}

void temperature_interpolation() {
    Oscillator oscillator(tank());
    for (int band : {0, 5}) {
        double v = grid[3];
        double middle = 0.5 * (tank_frequency(band, v, 27) + tank_frequency(band, v, 125));
        CHECK_NEAR(oscillator.frequency(band, v, 76), middle, 1e-9 * middle);
        double cold = 0.25 * tank_frequency(band, v, -40) + 0.75 * tank_frequency(band, v, 27);
        CHECK_NEAR(oscillator.frequency(band, v, 10.25), cold, 1e-9 * cold);
    }
    CHECK(oscillator.frequency(8, 0.575, -40) > oscillator.frequency(8, 0.575, 125));
    CHECK_THROWS(oscillator.frequency(8, 0.575, 130), "outside the tables");
    CHECK_THROWS(oscillator.frequency(16, 0.575, 27), "no band 16");
}

void lock_voltage() {
    Oscillator oscillator(tank());
    for (double v : {0.33, 0.6123, 0.84}) {
        double f = oscillator.frequency(9, v, 27);
        CHECK_NEAR(oscillator.lock_voltage(9, f, 27), v, 1e-9);
    }
    double top = oscillator.frequency(9, 0.85, 27), bottom = oscillator.frequency(9, 0.30, 27);
    CHECK(std::isnan(oscillator.lock_voltage(9, top + 1e6, 27)));
    CHECK(std::isnan(oscillator.lock_voltage(9, bottom - 1e6, 27)));
}

void oscillator_errors() {
    // Bands that no table holds are refused when asked for, as a loop bench's single band is
    Oscillator some(tank(false));
    CHECK(some.has(8) && !some.has(4) && some.first_band() == 0 && some.bands() == 16);
    CHECK_THROWS(some.frequency(4, 0.5, 27), "band 4 has no tuning table");
    CHECK_THROWS(some.gain(4, 0.5, 27), "band 4 has no tuning table");
    Parameters single;
    single.set("tuning_vctrl_v", grid);
    std::vector<double> band9;
    for (double v : grid)
        band9.push_back(tank_frequency(9, v, 125));
    single.set("tuning_t125_band9", band9);
    Oscillator one(single);
    CHECK(one.has(9) && !one.has(8) && one.first_band() == 9 && one.reference_temperature() == 125);
    CHECK_NEAR(one.frequency(9, grid[2], 125), band9[2], 1e-9 * band9[2]);
    CHECK_THROWS(one.frequency(9, grid[2], 27), "outside the tables");
    Parameters stray = tank(false);
    stray.set("tuning_tm40_band3", band9);
    stray.set("tuning_t125_band5", band9);
    CHECK_THROWS(Oscillator(stray), "tuning table at t125 holds band 5, which the table at tm40 lacks");
    CHECK_THROWS(Oscillator(Parameters::read_files({input("params_bad_tuning_key.txt")})),
                 "unknown tuning key tuning_t27_bandX");
    Parameters short_table;
    short_table.set("tuning_vctrl_v", grid);
    short_table.set("tuning_t27_band0", {6e9, 6.1e9});
    CHECK_THROWS(Oscillator(short_table), "has 2 points");
    Parameters none;
    none.set("tuning_vctrl_v", grid);
    CHECK_THROWS(Oscillator(none), "no tuning table");
    CHECK_THROWS(Oscillator(Parameters()), "tuning_vctrl_v is missing");
}

// PUMP AND FILTER

void pump_tables() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    Pump pump(parameters);
    CHECK(pump.trims() == 16);
    CHECK_NEAR(pump.up(7, 0.575), 220e-6, 1e-12);
    CHECK_NEAR(pump.up(7, 0.30), 1.01 * 220e-6, 1e-12);
    CHECK_NEAR(pump.down(7, 0.30), 0.98 * 220e-6, 1e-12);
    CHECK_NEAR(pump.up(7, 0.4375), 1.005 * 220e-6, 1e-12);
    CHECK_NEAR(pump.up(7, 0.1), pump.up(7, 0.30), 1e-15);
    CHECK_NEAR(pump.gain(0, 0.575), 150e-6 / (2 * M_PI), 1e-12);
    CHECK_NEAR(pump.gain(15, 0.85), 0.5 * (0.98 + 1.01) * 300e-6 / (2 * M_PI), 1e-12);
    CHECK_NEAR(pump.reset_s(), 146e-12, 1e-18);
    CHECK_NEAR(pump.cal_path_ohm(), 3e3, 1e-9);
    CHECK_THROWS(pump.up(16, 0.5), "no trim 16");

    Filter filter = filter_from(parameters, 0.4375);
    CHECK_NEAR(filter.c_vctrl, 0.5 * (1.09e-12 + 0.88e-12), 1e-18);
    CHECK_NEAR(filter_from(parameters, 0.9).c_vctrl, 0.70e-12, 1e-18);
}

void pump_gain_ratio() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    Parameters scaled;
    for (const auto& key : parameters.keys())
        if (key != "pump_gain_ratio")
            scaled.set(key, parameters.values(key));
    scaled.set("pump_gain_ratio", {1.6, 1.5, 1.7});
    Pump pump(scaled);
    CHECK_NEAR(pump.gain(5, 0.575), 1.5 * 200e-6 / (2 * M_PI), 1e-12);
    CHECK_NEAR(pump.gain_ratio(0.7125), 1.6, 1e-12);
}

void pump_errors() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    Parameters missing;
    for (const auto& key : parameters.keys())
        if (key != "pump_dn_trim9_a")
            missing.set(key, parameters.values(key));
    CHECK_THROWS(Pump(missing), "pump_dn_trim9_a is missing");

    Parameters few;
    for (const auto& key : parameters.keys())
        if (key.find("trim15") == std::string::npos)
            few.set(key, parameters.values(key));
    CHECK_THROWS(Pump(few), "found 15 trims");

    Parameters wrong;
    for (const auto& key : parameters.keys())
        if (key != "pump_gain_ratio")
            wrong.set(key, parameters.values(key));
    wrong.set("pump_gain_ratio", {1.0, 1.0});
    CHECK_THROWS(Pump(wrong), "pump_gain_ratio has 2 values");
}

const std::vector<TestCase> tests{
    {"good_file", good_file},
    {"folder", folder},
    {"garbled_files", garbled_files},
    {"duplicate_key", duplicate_key},
    {"temperature_tags", temperature_tags},
    {"spline_cubic", spline_cubic},
    {"oscillator_tables", oscillator_tables},
    {"capacitance_fill", capacitance_fill},
    {"temperature_interpolation", temperature_interpolation},
    {"lock_voltage", lock_voltage},
    {"oscillator_errors", oscillator_errors},
    {"pump_tables", pump_tables},
    {"pump_gain_ratio", pump_gain_ratio},
    {"pump_errors", pump_errors},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s CASES_DIRECTORY\n", argv[0]);
        return 1;
    }
    cases = argv[1];

    return run_tests(tests, std::string(argv[0]) + ": ");
}
