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

    // The bias block's reference scales every current and charge of the pump
    Parameters weak;
    for (const auto& key : parameters.keys())
        if (key != "iref_cp_a")
            weak.set(key, parameters.values(key));
    weak.set("iref_cp_a", {9e-6});
    Pump scaled(weak);
    CHECK_NEAR(scaled.up(7, 0.575), 0.9 * 220e-6, 1e-12);
    CHECK_NEAR(scaled.down(7, 0.30), 0.9 * 0.98 * 220e-6, 1e-12);
    CHECK_NEAR(scaled.charge(7, 0.575, 105e-12), 0.9 * pump.charge(7, 0.575, 105e-12), 1e-21);
    CHECK_NEAR(scaled.gain_ratio(0.575), pump.gain_ratio(0.575), 1e-12);
    CHECK_THROWS(pump.up(16, 0.5), "no trim 16");

    // The script's table is 1.0·(offset - 5 ps)
    CHECK_NEAR(pump.static_offset_s(0.575), 5e-12, 1e-18);
    CHECK_NEAR(pump.gain_ratio(0.575), 1.0, 1e-9);
    CHECK_NEAR(pump.charge(7, 0.575, 100e-12), 95e-12 * 220e-6, 1e-22);
    CHECK_NEAR(pump.charge(7, 0.575, -17.5e-12), -22.5e-12 * 220e-6, 1e-22);
    CHECK_NEAR(pump.charge(7, 0.575, 1.325e-9), 1.32e-9 * 220e-6, 1e-21);
    CHECK_NEAR(pump.charge(7, 0.30, -5e-9), -5.005e-9 * 0.5 * (1.01 + 0.98) * 220e-6, 1e-21);
    CHECK_THROWS(pump.charge(7, 0.575, 5.1e-9), "offset 5100.0 ps is outside the charge table, which spans "
                                                "-5000.0 ps to 5000.0 ps");
    CHECK_THROWS(pump.charge(7, 0.575, -5.0001e-9), "offset -5000.1 ps");

    Filter filter = filter_from(parameters, 0.4375);
    CHECK_NEAR(filter.c_vctrl, 0.5 * (1.09e-12 + 0.88e-12), 1e-18);
    CHECK_NEAR(filter_from(parameters, 0.9).c_vctrl, 0.70e-12, 1e-18);
}

// CHARGE TABLES
// The typical set with its charge table replaced by one from the lists below, which name their lines in
// table.txt. Offsets are whole picoseconds.

std::vector<double> offsets_ps(int from, int to, int step = 1) {
    std::vector<double> offsets;
    for (int ps = from; ps <= to; ps += step)
        offsets.push_back(ps * 1e-12);
    return offsets;
}

std::vector<double> straight(const std::vector<double>& offsets, double ratio, double static_s, double cubic = 0) {
    std::vector<double> charge;
    for (double offset : offsets) {
        double x = offset - static_s;
        charge.push_back(ratio * x + cubic * x * x * x);
    }
    return charge;
}

Parameters with_charge(const std::vector<double>& grid, const std::vector<double>& offsets,
                       const std::vector<std::vector<double>>& charges) {
    Parameters typical = Parameters::read_folder(input("params_typical"));
    Parameters parameters;
    for (const auto& key : typical.keys())
        if (key.compare(0, 12, "pump_charge_") != 0)
            parameters.set(key, typical.values(key));
    parameters.set("pump_charge_vctrl_v", grid, "table.txt:1");
    parameters.set("pump_charge_offset_s", offsets, "table.txt:2");
    for (std::size_t j = 0; j < charges.size(); ++j)
        parameters.set("pump_charge_s_" + std::to_string(j + 1), charges[j], "table.txt:" + std::to_string(j + 3));
    return parameters;
}

void charge_table() {
    const std::vector<double> offsets = offsets_ps(-60, 60);
    Pump pump(with_charge({0.30, 0.575, 0.85}, offsets,
                          {straight(offsets, 1.6, 3e-12), straight(offsets, 1.5, 5e-12),
                           straight(offsets, 1.7, 8.5e-12)}));
    CHECK_NEAR(pump.static_offset_s(0.30), 3e-12, 1e-20);
    CHECK_NEAR(pump.static_offset_s(0.85), 8.5e-12, 1e-20);
    CHECK_NEAR(pump.static_offset_s(0.7125), 6.75e-12, 1e-20);
    CHECK_NEAR(pump.static_offset_s(0.1), 3e-12, 1e-20);
    CHECK_NEAR(pump.gain_ratio(0.575), 1.5, 1e-9);
    CHECK_NEAR(pump.gain_ratio(0.7125), 1.6, 1e-9);
    CHECK_NEAR(pump.gain_ratio(0.9), 1.7, 1e-9);
    CHECK_NEAR(pump.gain(5, 0.575), 1.5 * 200e-6 / (2 * M_PI), 1e-12);

    // Between offsets and between grid points alike
    const double mean = 0.5 * (pump.up(5, 0.4375) + pump.down(5, 0.4375));
    CHECK_NEAR(mean, 0.5 * (1.005 + 0.99) * 200e-6, 1e-12);
    CHECK_NEAR(pump.charge(5, 0.4375, 20.5e-12), 0.5 * (1.6 * 17.5e-12 + 1.5 * 15.5e-12) * mean, 1e-24);
    CHECK_NEAR(pump.charge(5, 0.95, -30e-12), 1.7 * -38.5e-12 * 0.5 * (0.98 + 1.01) * 200e-6, 1e-24);
    CHECK_THROWS(pump.charge(5, 0.575, 60.5e-12), "offset 60.5 ps is outside the charge table, which spans "
                                                  "-60.0 ps to 60.0 ps");
}

// The gain is the least-squares slope over ±10 ps of the static offset, not the slope at it
void charge_gain_window() {
    const std::vector<double> offsets = offsets_ps(-60, 60);
    const double cubic = 1e21;
    Pump pump(with_charge({0.575}, offsets, {straight(offsets, 1.2, 5e-12, cubic)}));
    double fourth = 0, second = 0;
    for (int j = -10; j <= 10; ++j) {
        fourth += std::pow(j * 1e-12, 4);
        second += std::pow(j * 1e-12, 2);
    }
    CHECK_NEAR(pump.static_offset_s(0.575), 5e-12, 1e-20);
    CHECK_NEAR(pump.gain_ratio(0.575), 1.2 + cubic * fourth / second, 1e-9);
    CHECK(pump.gain_ratio(0.575) > 1.25);

    // A static offset off the offsets' steps, and a second crossing that is not taken
    std::vector<double> twice = straight(offsets, 1.0, -20.4e-12);
    twice.back() = -1e-12;
    Pump crossing(with_charge({0.575}, offsets, {twice}));
    CHECK_NEAR(crossing.static_offset_s(0.575), -20.4e-12, 1e-20);
    CHECK_NEAR(crossing.gain_ratio(0.575), 1.0, 1e-9);
}

void charge_table_errors() {
    const std::vector<double> offsets = offsets_ps(-60, 60);
    const std::vector<double> good = straight(offsets, 1.0, 5e-12);

    CHECK_THROWS(Pump(with_charge({0.30, 0.575, 0.85}, offsets, {good, good})),
                 "table.txt:1: pump_charge_vctrl_v has 3 points, but pump_charge_s_3 is missing");
    CHECK_THROWS(Pump(with_charge({0.30, 0.575}, offsets, {good, good, good})),
                 "table.txt:5: pump_charge_s_3 has no point on pump_charge_vctrl_v, which has 2");
    Parameters zero = with_charge({0.575}, offsets, {good});
    zero.set("pump_charge_s_0", good, "table.txt:9");
    CHECK_THROWS(Pump(zero), "table.txt:9: pump_charge_s_0 has no point");
    std::vector<double> short_list(good.begin(), good.end() - 1);
    CHECK_THROWS(Pump(with_charge({0.30, 0.575}, offsets, {good, short_list})),
                 "table.txt:4: pump_charge_s_2 has 120 values, its grid has 121");
    CHECK_THROWS(Pump(with_charge({0.575}, offsets_ps(-2, 1), {{-7e-12, -6e-12, -5e-12, -4e-12}})),
                 "table.txt:2: pump_charge_offset_s has 4 offsets, at least 5");
    CHECK_THROWS(Pump(with_charge({0.575, 0.30}, offsets, {good, good})), "pump_charge_vctrl_v must increase");
    std::vector<double> back = offsets;
    std::swap(back[3], back[4]);
    CHECK_THROWS(Pump(with_charge({0.575}, back, {good})), "pump_charge_offset_s must increase");

    // Tables that give no gain
    CHECK_THROWS(Pump(with_charge({0.575}, offsets, {straight(offsets, 1.0, 80e-12)})),
                 "table.txt:3: the charge never changes sign");
    CHECK_THROWS(Pump(with_charge({0.575}, offsets, {straight(offsets, -1.0, 5e-12)})),
                 "table.txt:3: the charge does not rise with the offset");
    const std::vector<double> coarse = offsets_ps(-100, 100, 20);
    CHECK_THROWS(Pump(with_charge({0.575}, coarse, {straight(coarse, 1.0, 5e-12)})),
                 "table.txt:3: the gain needs 3 offsets within 10.0 ps of the static offset at 5.0 ps, the table has 1");

    // The ratio that the table replaces is refused
    Parameters obsolete = with_charge({0.575}, offsets, {good});
    obsolete.set("pump_gain_ratio", {1.0, 1.0, 1.0}, "pump.txt:36");
    CHECK_THROWS(Pump(obsolete), "pump.txt:36: pump_gain_ratio is obsolete");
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

    Parameters no_table;
    for (const auto& key : parameters.keys())
        if (key != "pump_charge_offset_s")
            no_table.set(key, parameters.values(key));
    CHECK_THROWS(Pump(no_table), "pump_charge_offset_s is missing");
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
    {"charge_table", charge_table},
    {"charge_gain_window", charge_gain_window},
    {"charge_table_errors", charge_table_errors},
    {"pump_errors", pump_errors},
};

}  // namespace

int main(int argc, char** argv) {
    return run_tests_in(argc, argv, tests);
}
