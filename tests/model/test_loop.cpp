#include "lock_time.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "pump.hpp"
#include "check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba::model;

namespace {

Parameters synthetic() {
    return Parameters::read_folder(cases + "/model_params");
}

std::vector<std::string> synthetic_files(const std::string& oscillator_file) {
    return {cases + "/model_params/bias.txt", cases + "/" + oscillator_file, cases + "/model_params/pump.txt"};
}

// The synthetic set with the capacitance on vctrl made flat, so that the filter's charge is its capacitance times
// its settled voltage
Parameters flat_capacitance() {
    Parameters synthetic_set = synthetic();
    Parameters parameters;
    for (const auto& key : synthetic_set.keys())
        if (key != "vctrl_cap_f")
            parameters.set(key, synthetic_set.values(key));
    parameters.set("vctrl_cap_f", {0.6e-12, 0.6e-12, 0.6e-12});
    return parameters;
}

Controls running(int band, int trim) {
    Controls controls;
    controls.en = true;
    controls.hold = false;
    controls.cal = false;
    controls.band = band;
    controls.trim = trim;
    return controls;
}

// The PFD held for 2 ns with the filter preset, then released, as the model tool starts its runs
void start_released(Loop& loop, int band, int trim, double vctrl, double phase_error_s) {
    Controls controls = running(band, trim);
    controls.hold = true;
    loop.set_controls(controls);
    loop.preset(vctrl, phase_error_s);
    loop.run_for(2e-9);
    controls.hold = false;
    loop.set_controls(controls);
}

// LINEAR REFERENCE
// Continuous loop linearised at the lock point, by Runge-Kutta at 10 ps: the pump's mean current is -Icp·fref·e for
// a phase error e (reference edge minus feedback edge), and e grows at (f - N·fref)/(N·fref).
struct LinearLoop {
    double icp, r, c1, c2, kvco, f0, fref;
    double t = 0, v = 0, v1 = 0, e = 0;  // departures from the lock point

    void slope(const double x[3], double out[3]) const {
        double through_r = (x[0] - x[1]) / r;
        out[0] = (-icp * fref * x[2] - through_r) / c2;
        out[1] = through_r / c1;
        out[2] = kvco * x[0] / f0;
    }

    double error_at(double seconds) {
        const int count = std::max(1, static_cast<int>(std::lround((seconds - t) / 10e-12)));
        const double h = (seconds - t) / count;
        for (int k = 0; k < count; ++k) {
            double x[3] = {v, v1, e}, k1[3], k2[3], k3[3], k4[3], y[3];
            slope(x, k1);
            for (int i = 0; i < 3; ++i) y[i] = x[i] + h / 2 * k1[i];
            slope(y, k2);
            for (int i = 0; i < 3; ++i) y[i] = x[i] + h / 2 * k2[i];
            slope(y, k3);
            for (int i = 0; i < 3; ++i) y[i] = x[i] + h * k3[i];
            slope(y, k4);
            v += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]);
            v1 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]);
            e += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2]);
        }
        t = seconds;
        return e;
    }
};

// TESTS

// With vctrl clamped, feedback edges come every 32 oscillator cycles: band 7 at 0.575 V is 6.425 GHz
void feedback_count_at_fixed_vctrl() {
    Parameters parameters = synthetic();
    Loop loop(parameters, 27, Control::direct);
    loop.set_controls(running(7, 7));
    loop.clamp_vctrl(0.575);
    loop.run_for(10e-6);
    const double expected = (10e-6 - 4e-9) * 6.425e9 / 32;
    CHECK(std::abs(loop.feedback_edges() - expected) <= 1.0);
    CHECK_NEAR(loop.output_frequency(), 6.425e9, 1.0);
}

// A small phase step with vctrl off its lock voltage, against the linear loop around the lock point. The
// pump's static offset moves that point to a phase error of minus the offset.
void step_against_linear() {
    Parameters parameters = synthetic();
    const int band = 7, trim = 7;
    const double temp = 27, fref = 200e6, step = 60e-12, dv = 5e-3;
    Oscillator oscillator(parameters);
    Pump pump(parameters);
    const double vlock = oscillator.lock_voltage(band, 32 * fref, temp);
    CHECK_NEAR(vlock, 0.575 - 0.025 / 0.45, 1e-6);
    const double locked_error = -pump.static_offset_s(vlock);
    CHECK_NEAR(locked_error, -5e-12, 1e-18);

    Loop loop(parameters, temp, Control::direct);
    start_released(loop, band, trim, vlock + dv, step);
    std::vector<std::pair<double, double>> errors;  // feedback edge, error
    long seen = 0;
    while (loop.time() < 1.5e-6) {
        loop.run_for(1e-9);
        if (loop.feedback_edges() != seen) {
            seen = loop.feedback_edges();
            errors.emplace_back(loop.time(), loop.phase_error());
        }
    }

    Filter filter = filter_from(parameters, vlock);
    double icp = 0.5 * (pump.up(trim, vlock) + pump.down(trim, vlock)) * pump.gain_ratio(vlock);
    LinearLoop linear{icp, filter.r, filter.c1, filter.c2 + filter.c_vctrl, oscillator.gain(band, vlock, temp),
                      32 * fref, fref};
    linear.v = linear.v1 = dv;
    linear.e = step - locked_error;
    double worst = 0, largest = 0;
    for (const auto& [time, error] : errors) {
        double expected = linear.error_at(time);
        worst = std::max(worst, std::abs(error - locked_error - expected));
        largest = std::max(largest, std::abs(expected));
    }
    CHECK(errors.size() > 250);
    CHECK(largest > 0.9 * (step - locked_error));
    CHECK_NEAR(worst / largest, 0, 0.10);
    CHECK_NEAR(errors.back().second, locked_error, 2e-12);
}

// A locked loop whose reference moves 50 ps earlier sees that error at the next feedback edge. It settles at the
// table's static offset of 5 ps, the feedback edge behind the reference edge.
void reference_shift() {
    Parameters parameters = synthetic();
    Oscillator oscillator(parameters);
    const double vlock = oscillator.lock_voltage(7, 6.4e9, 27);
    Loop loop(parameters, 27, Control::direct);
    start_released(loop, 7, 7, vlock, 0);
    loop.run_for(3e-6);
    double settled = loop.phase_error();
    CHECK_NEAR(settled, -5e-12, 0.5e-12);
    loop.shift_reference(-50e-12);
    long edges = loop.feedback_edges();
    while (loop.feedback_edges() == edges)
        loop.run_for(0.2e-9);
    CHECK_NEAR(loop.phase_error() - settled, -50e-12, 1e-12);
}

// One PFD cycle from a preset offset, then hold while the filter settles: the charge that reached the filter is
// the table's, ratio·(offset - 5 ps) times the mean DC current at the first edge's vctrl. The offsets run with
// either edge first, and one lies between zero and the static offset, where the reset must reverse the charge
// of the first side.
void cycle_delivers_table_charge() {
    Parameters parameters = flat_capacitance();
    Pump pump(parameters);
    Filter filter = filter_from(parameters, 0.5);
    const double capacitance = filter.c1 + filter.c2 + filter.c_vctrl;
    CHECK_NEAR(capacitance, 8e-12 + 0.53e-12 + 0.6e-12, 1e-20);
    const int band = 7, trim = 7;
    const double start = Oscillator(parameters).lock_voltage(band, 6.4e9, 27);  // so the preset offset holds

    for (double preset_error : {100e-12, 40e-12, -2e-12, -80e-12}) {
        Loop loop(parameters, 27, Control::direct);
        start_released(loop, band, trim, start, preset_error);
        const long edges = loop.feedback_edges();
        loop.run_for(6e-9);  // the next edge is at 9.9 ns or later
        CHECK_NEAR(loop.feedback_edges() - edges, 1, 0);
        const double offset = -loop.phase_error();
        CHECK_NEAR(offset, -preset_error, 0.5e-12);

        Controls held = running(band, trim);
        held.hold = true;
        loop.set_controls(held);
        loop.run_for(1e-6);
        const double charge = capacitance * (loop.vctrl() - start);
        const double expected = 1.0 * (offset - 5e-12) * 0.5 * (pump.up(trim, start) + pump.down(trim, start));
        CHECK_NEAR(charge, expected, 1e-8 * std::abs(expected));
    }
}

// A cycle whose pump is switched off part way is dropped, so the filter keeps only what the first side gave
void cycle_dropped_with_pump_off() {
    Parameters parameters = flat_capacitance();
    Pump pump(parameters);
    Filter filter = filter_from(parameters, 0.55);
    const double capacitance = filter.c1 + filter.c2 + filter.c_vctrl;
    Loop loop(parameters, 27, Control::direct);
    start_released(loop, 7, 7, 0.55, 100e-12);  // down from 4.9 ns, up at 5 ns
    loop.run_for(2.95e-9);
    loop.disable_pump(true);
    loop.run_for(0.1e-9);
    loop.disable_pump(false);
    loop.run_for(3e-9);
    Controls held = running(7, 7);
    held.hold = true;
    loop.set_controls(held);
    loop.run_for(1e-6);
    const double down = pump.down(7, 0.55) * 50e-12;
    CHECK_NEAR(capacitance * (loop.vctrl() - 0.55), -down, 0.01 * down);
}

// The first cycle after hold takes the rest table, here half the stream's charge, and the next one the stream's
void first_cycle_from_rest() {
    Parameters flat = flat_capacitance(), parameters;
    for (const auto& key : flat.keys()) {
        std::vector<double> values = flat.values(key);
        if (key.compare(0, 12, "pump_rest_s_") == 0)
            for (double& value : values)
                value *= 0.5;
        parameters.set(key, values);
    }
    Pump pump(parameters);
    Filter filter = filter_from(parameters, 0.5);
    const double capacitance = filter.c1 + filter.c2 + filter.c_vctrl;
    const int band = 7, trim = 7;
    const double start = Oscillator(parameters).lock_voltage(band, 6.4e9, 27);

    Loop loop(parameters, 27, Control::direct);
    start_released(loop, band, trim, start, 40e-12);
    loop.run_for(6e-9);
    const double first = -loop.phase_error();
    const double after_first = loop.vctrl();
    loop.run_for(5e-9);
    const double second = -loop.phase_error();
    Controls held = running(band, trim);
    held.hold = true;
    loop.set_controls(held);
    loop.run_for(1e-6);

    const double mean = 0.5 * (pump.up(trim, start) + pump.down(trim, start));
    const double expected = 0.5 * (first - 5e-12) * mean + (second - 5e-12) * mean;
    CHECK(std::abs(after_first - start) > 1e-4);
    CHECK_NEAR(capacitance * (loop.vctrl() - start), expected, 0.005 * std::abs(expected));
}

// Beyond the table's offsets the model stops, and a cycle with the pump off looks nothing up
void offset_beyond_table() {
    Parameters synthetic_set = synthetic();
    Parameters narrow;
    for (const auto& key : synthetic_set.keys())
        if (key.compare(0, 12, "pump_charge_") != 0 && key.compare(0, 10, "pump_rest_") != 0)
            narrow.set(key, synthetic_set.values(key));
    std::vector<double> offsets, charge;
    for (int ps = -50; ps <= 50; ++ps) {
        offsets.push_back(ps * 1e-12);
        charge.push_back((ps - 5) * 1e-12);
    }
    for (const std::string name : {"charge", "rest"}) {
        narrow.set("pump_" + name + "_vctrl_v", {0.575});
        narrow.set("pump_" + name + "_offset_s", offsets);
        narrow.set("pump_" + name + "_s_1", charge);
    }

    Loop loop(narrow, 27, Control::direct);
    start_released(loop, 7, 7, 0.55, 100e-12);
    CHECK_THROWS(loop.run_for(5e-9), "offset -100.0 ps is outside the charge table, which spans -50.0 ps to 50.0 ps");

    Loop off(narrow, 27, Control::direct);
    start_released(off, 7, 7, 0.55, 100e-12);
    off.disable_pump(true);
    off.run_for(5e-9);
    CHECK_NEAR(off.vctrl(), 0.55, 1e-12);

    // A feedback clock stopped for several periods saturates the PFD, whose long up pulse keeps its DC charge. The
    // pull-in after it reaches offsets of nearly a period, which the whole table holds.
    Loop stopped(synthetic_set, 27, Control::direct);
    start_released(stopped, 7, 7, 0.55, 0);
    stopped.run_for(20e-9);
    const double before = stopped.vctrl();
    stopped.stop_feedback(true);
    stopped.run_for(30e-9);
    stopped.stop_feedback(false);
    stopped.run_for(20e-9);
    CHECK(stopped.vctrl() > before + 0.05);
}

// With the feedback stopped the PFD pumps up every cycle, and vctrl must stop at the supply
void pump_stops_at_the_rail() {
    Parameters parameters = synthetic();
    Loop loop(parameters, 27, Control::direct);
    loop.set_controls(running(7, 15));
    loop.stop_feedback(true);
    double highest = 0;
    loop.set_trace([&](const Sample& sample) { highest = std::max(highest, sample.vctrl); });
    loop.run_for(2e-6);
    CHECK(highest <= 1.2 + 1e-6);
    CHECK(loop.vctrl() > 1.1);
    CHECK_NEAR(loop.feedback_edges(), 0, 0);
}

// The cal path pulls vctrl to vcal, and with the pump disabled the filter holds
void cal_and_hold() {
    Parameters parameters = synthetic();
    Loop loop(parameters, 27, Control::direct);
    Controls controls = running(3, 7);
    controls.cal = true;
    controls.hold = true;
    loop.set_controls(controls);
    loop.run_for(2e-6);
    CHECK_NEAR(loop.vctrl(), 0.505, 1e-6);

    loop.clamp_vctrl(0.70);
    loop.run_for(2e-6);
    loop.release_vctrl();
    controls.cal = false;
    controls.hold = false;
    loop.set_controls(controls);
    loop.disable_pump(true);
    loop.run_for(1e-6);
    CHECK_NEAR(loop.vctrl(), 0.70, 1e-6);
    CHECK(loop.window_high());
    CHECK(!loop.window_low());
}

// A temperature ramp reaches its end at the given rate, and the frequency follows the tables
void temperature_ramp() {
    Parameters parameters = synthetic();
    Loop loop(parameters, -40, Control::direct);
    loop.set_controls(running(0, 7));
    loop.clamp_vctrl(0.575);
    loop.run_for(10e-9);
    CHECK_NEAR(loop.output_frequency(), 5.96e9, 1.0);
    loop.set_temperature(125, 165e6);
    loop.run_for(0.5e-6);
    CHECK_NEAR(loop.temperature(), 42.5, 1e-6);
    loop.run_for(1e-6);
    CHECK_NEAR(loop.temperature(), 125, 0);
    CHECK_NEAR(loop.output_frequency(), 5.84e9, 1.0);
}

void missing_and_garbled_parameters() {
    CHECK_THROWS(Loop(Parameters::read_files(synthetic_files("model_no_startup.txt")), 27, Control::direct),
                 "startup_s");
    CHECK_THROWS(Parameters::read_files(synthetic_files("model_garbled.txt")), "model_garbled.txt:2");
    CHECK_THROWS(Parameters::read_folder(cases + "/model_absent"), "model_absent");
    CHECK_THROWS(Loop(synthetic(), 150, Control::direct), "outside");
}

// From enable at 6.4 GHz, the controller's whole sequence ends in LOCKED within its own time
void lock_from_enable() {
    Parameters parameters = synthetic();
    Loop loop(parameters, 27);
    loop.run_for(100e-9);
    loop.set_reset(false);
    loop.run_for(100e-9);
    loop.apb_write(0x04, 6400);
    loop.apb_write(0x00, 1);
    double enabled = loop.time();
    CHECK(loop.run_until([&] { return loop.locked() || loop.fail(); }, 20e-6));
    CHECK(loop.locked());
    CHECK(!loop.fail());
    CHECK(loop.time() - enabled < 17e-6);
    CHECK_NEAR(loop.band(), 7, 0);
    loop.run_for(2e-6);
    CHECK_NEAR(loop.phase_error(), 0, 10e-12);
    std::uint32_t status = loop.apb_read(0x0C);
    CHECK_NEAR(status & 0xF, 6, 0);
    CHECK_NEAR((status >> 4) & 0xF, 7, 0);

    // The synthetic window is 95 ps either side: 70 ps later stays inside, 200 ps more leaves it
    CHECK(loop.in_phase_window());
    loop.shift_reference(70e-12);
    loop.run_for(12e-9);
    CHECK(loop.in_phase_window());
    loop.shift_reference(200e-12);
    loop.run_for(12e-9);
    CHECK(!loop.in_phase_window());
}

// LOCK TIME FROM SAMPLES
// One sample a microsecond from 0 to 20 us; the flag and the phase settle at given times.
std::vector<LockSample> samples(int flag_us, int phase_us) {
    std::vector<LockSample> list;
    for (int k = 0; k <= 20; ++k)
        list.push_back({k * 1e-6, k >= phase_us ? 3e-12 : -40e-12, k >= flag_us});
    return list;
}

void lock_time_takes_the_later() {
    LockTime flag_later = lock_time(samples(9, 5), 1e-6, 10e-12, 4);
    CHECK_NEAR(flag_later.flag_s, 8e-6, 1e-15);
    CHECK_NEAR(flag_later.phase_s, 4e-6, 1e-15);
    CHECK_NEAR(flag_later.lock_s, 8e-6, 1e-15);

    LockTime phase_later = lock_time(samples(5, 9), 1e-6, 10e-12, 4);
    CHECK_NEAR(phase_later.lock_s, 8e-6, 1e-15);
    CHECK_NEAR(phase_later.flag_s, 4e-6, 1e-15);
}

void lock_time_needs_it_to_hold() {
    std::vector<LockSample> list = samples(5, 5);
    list[12].phase_error = 14e-12;  // 11 ps from the settled 3 ps, just outside the window
    CHECK_NEAR(lock_time(list, 0, 10e-12, 4).phase_s, 13e-6, 1e-15);
    list[12].phase_error = -6e-12;
    CHECK_NEAR(lock_time(list, 0, 10e-12, 4).phase_s, 5e-6, 1e-15);
    CHECK_NEAR(lock_time(list, 0, 10e-12, 4).settled_error_s, 3e-12, 1e-18);

    // A static error far outside the window around zero still settles
    for (LockSample& sample : list)
        sample.phase_error += 30e-12;
    CHECK_NEAR(lock_time(list, 0, 10e-12, 4).phase_s, 5e-6, 1e-15);

    list.back().locked = false;
    LockTime lost = lock_time(list, 0, 10e-12, 4);
    CHECK(std::isnan(lost.flag_s));
    CHECK(std::isnan(lost.lock_s));
}

void lock_time_rejects_bad_samples() {
    CHECK_THROWS(lock_time({}, 0, 10e-12, 4), "no samples");
    CHECK_THROWS(lock_time(samples(5, 5), 30e-6, 10e-12, 4), "no samples");
    CHECK_THROWS(lock_time(samples(5, 5), 18e-6, 10e-12, 4), "fewer samples");
    std::vector<LockSample> list = samples(5, 5);
    std::swap(list[3], list[4]);
    CHECK_THROWS(lock_time(list, 0, 10e-12, 4), "go back");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_loop CASES_DIRECTORY\n");
        return 1;
    }
    cases = argv[1];

    const std::vector<TestCase> tests{
        {"feedback_count_at_fixed_vctrl", feedback_count_at_fixed_vctrl},
        {"step_against_linear", step_against_linear},
        {"reference_shift", reference_shift},
        {"cycle_delivers_table_charge", cycle_delivers_table_charge},
        {"cycle_dropped_with_pump_off", cycle_dropped_with_pump_off},
        {"offset_beyond_table", offset_beyond_table},
        {"first_cycle_from_rest", first_cycle_from_rest},
        {"pump_stops_at_the_rail", pump_stops_at_the_rail},
        {"cal_and_hold", cal_and_hold},
        {"temperature_ramp", temperature_ramp},
        {"missing_and_garbled_parameters", missing_and_garbled_parameters},
        {"lock_from_enable", lock_from_enable},
        {"lock_time_takes_the_later", lock_time_takes_the_later},
        {"lock_time_needs_it_to_hold", lock_time_needs_it_to_hold},
        {"lock_time_rejects_bad_samples", lock_time_rejects_bad_samples},
    };

    return run_tests(tests);
}
