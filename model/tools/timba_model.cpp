#include "lock_time.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace timba::model;

namespace {

const char* usage =
    "usage:\n"
    "  timba_model keys DIR\n"
    "  timba_model lock DIR --temp C [--trace FILE]\n"
    "  timba_model drift DIR --lock-points FILE\n"
    "  timba_model step DIR --temp C --band B --trim K --vlock V --phase-step S --freq-offset-v DV\n"
    "                       --second-step S --second-at T --out FILE\n"
    "  timba_model correction DIR --temp C --band B --trim K --target-ghz F --offset S --cycles N --out FILE\n"
    "                         [--c1-offset-v V]\n";

const char* state_names[8] = {"off", "bias", "vco", "search", "acquire", "check", "locked", "fail"};

constexpr std::uint8_t ctrl_address = 0x00, freq_address = 0x04, status_address = 0x0C;
constexpr double divide_ratio = 32;
constexpr double lock_window_s = 10e-12;   // phase error from its settled value that counts as locked
constexpr int settled_cycles = 64;
constexpr double lock_run_s = 30e-6;       // simulated after enable
constexpr double after_second_s = 1.0e-6;  // step trace beyond the second phase step
constexpr double cold_c = -40, hot_c = 125;

// OPTIONS

struct Options {
    std::string command, folder;
    std::map<std::string, std::string> named;

    const std::string& get(const std::string& name) const {
        auto found = named.find(name);
        if (found == named.end())
            throw std::runtime_error("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const {
        const std::string& text = get(name);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("--" + name + " needs a number, found '" + text + "'");
        return value;
    }

    int code(const std::string& name) const {
        double value = number(name);
        if (value != std::floor(value) || value < 0 || value > 15)
            throw std::runtime_error("--" + name + " must be a whole number from 0 to 15");
        return static_cast<int>(value);
    }
};

Options parse(int argc, char** argv, const std::vector<std::string>& allowed) {
    Options options;
    options.command = argv[1];
    options.folder = argv[2];
    for (int k = 3; k < argc; k += 2) {
        std::string name = argv[k];
        if (name.compare(0, 2, "--") != 0 || k + 1 >= argc)
            throw std::runtime_error("expected --NAME VALUE at '" + name + "'");
        name = name.substr(2);
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
            throw std::runtime_error("unknown option --" + name);
        options.named[name] = argv[k + 1];
    }
    return options;
}

void figure(const char* name, double value) {
    std::printf("%s = %.6g\n", name, value);
}

// KEYS
// Every key that the loop model and the small-signal tools need from the block benches, and those that they no
// longer read

const char* obsolete_keys[] = {"pump_gain_ratio"};

std::vector<std::string> needed_keys(const Parameters& parameters) {
    std::vector<std::string> keys{"vcal_v",          "vth_in_hi_v",        "vth_in_lo_v",
                                  "vth_out_hi_v",    "vth_out_lo_v",       "iref_cp_a",
                                  "tuning_vctrl_v",  "vctrl_cap_vctrl_v",  "vctrl_cap_f",
                                  "startup_s",       "pump_vctrl_v",       "pump_charge_vctrl_v",
                                  "pump_charge_offset_s", "pfd_reset_s",   "filter_r_ohm",   "pump_iref_a",
                                  "filter_c1_f",     "filter_c2_f",        "cal_path_ohm",
                                  "noise_pump_white_a2hz", "noise_pump_corner_hz", "noise_vco_1mhz_dbc",
                                  "noise_vco_corner_hz", "noise_divider_pfd_s2hz", "noise_divider_pfd_corner_hz",
                                  "noise_vvar_f_hz", "noise_vvar_v2hz", "noise_vvar_kvco_ratio",
                                  "phase_window_early_s", "phase_window_late_s"};
    for (const char* temperature : {"tm40", "t27", "t125"})
        keys.push_back(std::string("vvar_") + temperature + "_v");
    std::size_t points = 1;
    if (parameters.has("pump_charge_vctrl_v"))
        points = parameters.values("pump_charge_vctrl_v").size();
    for (std::size_t j = 1; j <= points; ++j)
        keys.push_back("pump_charge_s_" + std::to_string(j));
    for (int trim = 0; trim < 16; ++trim) {
        keys.push_back("pump_up_trim" + std::to_string(trim) + "_a");
        keys.push_back("pump_dn_trim" + std::to_string(trim) + "_a");
    }
    for (const char* temperature : {"tm40", "t125"})
        for (int band : {0, 8, 15})
            keys.push_back(std::string("tuning_") + temperature + "_band" + std::to_string(band));
    return keys;
}

int run_keys(const Options& options) {
    Parameters parameters = Parameters::read_folder(options.folder);
    const std::vector<std::string> needed = needed_keys(parameters);
    int missing = 0, obsolete = 0;
    for (const std::string& key : needed) {
        if (!parameters.has(key)) {
            std::fprintf(stderr, "timba_model: %s holds no %s\n", options.folder.c_str(), key.c_str());
            ++missing;
        }
    }
    for (const char* key : obsolete_keys) {
        if (parameters.has(key)) {
            std::fprintf(stderr, "timba_model: %s: %s is obsolete\n", parameters.where(key).c_str(), key);
            ++obsolete;
        }
    }

    // All sixteen bands at one temperature at least, the corner's own
    bool whole = false;
    for (const char* temperature : {"tm40", "t27", "t125"}) {
        bool every = true;
        for (int band = 0; band < 16; ++band)
            every = every && parameters.has(std::string("tuning_") + temperature + "_band" + std::to_string(band));
        whole = whole || every;
    }
    if (!whole) {
        std::fprintf(stderr, "timba_model: %s has no temperature with all 16 tuning bands\n", options.folder.c_str());
        ++missing;
    }
    Oscillator oscillator(parameters);
    if (missing > 0 || obsolete > 0)
        throw std::runtime_error(std::to_string(missing) + " model parameters missing, " + std::to_string(obsolete) +
                                 " obsolete");
    Pump pump(parameters);
    std::printf("model_keys = %zu\n", needed.size());
    return 0;
}

// SEQUENCE FROM ENABLE

// Reset, program FREQ and the reference, then enable. Returns the instant the CTRL write completes.
double enable(Loop& loop, double freq_hz) {
    loop.set_reference(freq_hz / divide_ratio);
    loop.run_for(100e-9);
    loop.set_reset(false);
    loop.run_for(100e-9);
    loop.apb_write(freq_address, static_cast<std::uint32_t>(std::lround(freq_hz / 1e6)));
    loop.apb_write(ctrl_address, 1);
    return loop.time();
}

// LOCK TIME
// Lock time is taken from the end of the APB write that sets CTRL enable to the later of two instants: the LOCKED
// flag rising for the last time, and the phase error at the PFD coming within 10 ps of its settled value (the mean
// of the last 64 reference cycles) for good. Both must hold to the end of a 30 µs run.

int run_lock(const Options& options) {
    Parameters parameters = Parameters::read_folder(options.folder);
    const double temp = options.number("temp");
    Loop loop(parameters, temp);

    struct Row {
        double time, vctrl, error;
        int band, state;
        bool locked;
    };
    std::vector<Row> rows;
    loop.set_trace([&](const Sample& sample) {
        rows.push_back({sample.time, sample.vctrl, sample.phase_error, sample.controls.band, sample.state,
                        sample.controls.locked});
    });

    const double start = enable(loop, 6.4e9);
    std::vector<double> entered(8, NAN);
    while (loop.time() < start + lock_run_s) {
        int state = static_cast<int>(loop.apb_read(status_address) & 0xF);
        if (std::isnan(entered[state]))
            entered[state] = loop.time() - start;
    }

    std::vector<LockSample> samples;
    for (const Row& row : rows)
        samples.push_back({row.time, row.error, row.locked});
    LockTime lock = lock_time(samples, start, lock_window_s, settled_cycles);

    if (options.named.count("trace")) {
        std::ofstream trace(options.get("trace"));
        if (!trace)
            throw std::runtime_error("cannot write " + options.get("trace"));
        trace << "# time_us band vctrl_v phase_error_ps locked state\n";
        char line[160];
        for (const Row& row : rows) {
            if (row.time < start)
                continue;
            std::snprintf(line, sizeof line, "%.5f %d %.6f %.4f %d %d\n", (row.time - start) * 1e6, row.band,
                          row.vctrl, row.error * 1e12, row.locked ? 1 : 0, row.state);
            trace << line;
        }
        if (!trace)
            throw std::runtime_error("cannot write " + options.get("trace"));
    }

    for (int state = 0; state < 8; ++state)
        if (!std::isnan(entered[state]))
            std::fprintf(stderr, "timba_model: %s at %.3f us\n", state_names[state], entered[state] * 1e6);
    if (loop.fail() || std::isnan(lock.lock_s))
        throw std::runtime_error("no lock within " + std::to_string(lock_run_s * 1e6) + " us of enable (band " +
                                 std::to_string(loop.band()) + ", vctrl " + std::to_string(loop.vctrl()) +
                                 " V, fail " + std::to_string(loop.fail()) + ")");

    figure("lock_us", lock.lock_s * 1e6);
    figure("lock_flag_us", lock.flag_s * 1e6);
    figure("lock_phase_us", lock.phase_s * 1e6);
    figure("lock_static_error_ps", lock.settled_error_s * 1e12);
    for (int state = 1; state < 7; ++state)
        if (!std::isnan(entered[state]))
            std::printf("lock_state_%s_us = %.4g\n", state_names[state], entered[state] * 1e6);
    figure("lock_band", loop.band());
    figure("lock_vctrl_v", loop.vctrl());
    return 0;
}

// DRIFT
// Calibrate at one temperature extreme, ramp to the other at 8.25 °C/µs (20 µs end to end, against a loop that
// settles in about 1 µs), and take the locked vctrl there as its mean over 64 reference cycles.

struct DriftRun {
    double freq_hz, from_c, to_c;
    int band_from = -1, band_to = -1;
    double vctrl_from = NAN, vctrl_to = NAN;
    double vctrl_static = NAN;  // the tables' lock voltage in the final band, as a cross-check
    bool locked = false, lost = false;
};

// Mean over whole reference cycles at 16 points a cycle. A sample at the reference edge alone would catch the
// pump pulse and read low or high by its step on C2.
double mean_vctrl(Loop& loop, double fref, int cycles) {
    const int points = 16;
    double sum = 0;
    for (int k = 0; k < cycles * points; ++k) {
        loop.run_for(1 / (fref * points));
        sum += loop.vctrl();
    }
    return sum / (cycles * points);
}

DriftRun drift_run(const Parameters& parameters, double freq_hz, double from_c, double to_c) {
    const double rate = 8.25e6;  // °C/s
    DriftRun run{freq_hz, from_c, to_c};
    Loop loop(parameters, from_c);
    enable(loop, freq_hz);
    if (!loop.run_until([&] { return loop.locked() || loop.fail(); }, lock_run_s) || loop.fail())
        return run;
    loop.run_for(2e-6);
    run.band_from = loop.band();
    run.vctrl_from = mean_vctrl(loop, freq_hz / divide_ratio, 64);

    loop.set_temperature(to_c, rate);
    double end = loop.time() + std::abs(to_c - from_c) / rate + 3e-6;
    while (loop.time() < end) {
        loop.run_for(20e-9);
        run.lost = run.lost || !loop.locked();
    }
    run.band_to = loop.band();
    run.vctrl_to = mean_vctrl(loop, freq_hz / divide_ratio, 64);
    run.vctrl_static = Oscillator(parameters).lock_voltage(run.band_to, freq_hz, to_c);
    run.locked = loop.locked() && !loop.fail();
    return run;
}

int run_drift(const Options& options) {
    Parameters parameters = Parameters::read_folder(options.folder);
    std::ofstream points(options.get("lock-points"));
    if (!points)
        throw std::runtime_error("cannot write " + options.get("lock-points"));
    points << "# band vctrl temp_c freq_hz\n";

    double low = INFINITY, high = -INFINITY;
    int unlocked = 0, lost = 0;
    char line[200];
    for (int mhz = 6200; mhz <= 6500; mhz += 10) {
        for (auto [from, to] : {std::pair{cold_c, hot_c}, std::pair{hot_c, cold_c}}) {
            DriftRun run = drift_run(parameters, mhz * 1e6, from, to);
            std::fprintf(stderr,
                         "timba_model: %d MHz, %g to %g C: band %d vctrl %.4f V, then band %d vctrl %.4f V "
                         "(tables %.4f V)%s%s\n",
                         mhz, from, to, run.band_from, run.vctrl_from, run.band_to, run.vctrl_to, run.vctrl_static,
                         run.locked ? "" : ", not locked", run.lost ? ", lock lost on the way" : "");
            if (!run.locked) {
                ++unlocked;
                continue;
            }
            lost += run.lost ? 1 : 0;
            low = std::min(low, run.vctrl_to);
            high = std::max(high, run.vctrl_to);
            std::snprintf(line, sizeof line, "%d %.6f %g %.6e\n%d %.6f %g %.6e\n", run.band_from, run.vctrl_from,
                          from, run.freq_hz, run.band_to, run.vctrl_to, to, run.freq_hz);
            points << line;
        }
    }
    if (!points)
        throw std::runtime_error("cannot write " + options.get("lock-points"));
    if (unlocked > 0)
        throw std::runtime_error(std::to_string(unlocked) + " drift runs were not locked at their end");

    figure("drift_vctrl_min_v", low);
    figure("drift_vctrl_max_v", high);
    figure("drift_lock_lost", lost);
    return 0;
}

// START FROM A PRESET
// As the settling and ten-cycle runs: the filter preset and the PFD held for 2 ns, then released. Returns the held
// vctrl.
double start_released(Loop& loop, double fref, int band, int trim, double vctrl, double phase_error_s,
                      double c1_offset_v = 0) {
    loop.set_reference(fref);
    Controls controls;
    controls.en = true;
    controls.hold = true;
    controls.cal = false;
    controls.band = band;
    controls.trim = trim;
    loop.set_controls(controls);
    loop.preset(vctrl, phase_error_s, vctrl - c1_offset_v);
    loop.run_for(2e-9);
    const double held = loop.vctrl();
    controls.hold = false;
    loop.set_controls(controls);
    return held;
}

// EDGE TRACE
// One line a feedback edge: the reference edge it pairs with, the phase error, and vctrl at the end of the step
// that holds the edge

struct EdgeTrace {
    std::string path;
    std::ofstream out;
    long seen;

    EdgeTrace(const std::string& file, const Loop& loop) : path(file), out(file), seen(loop.feedback_edges()) {
        if (!out)
            throw std::runtime_error("cannot write " + path);
        out << "reference_edge_s phase_error_s vctrl_v\n";
    }

    void take(const Loop& loop) {
        if (loop.feedback_edges() == seen)
            return;
        if (loop.feedback_edges() > seen + 1)
            throw std::runtime_error("two feedback edges in one step of the trace");
        seen = loop.feedback_edges();
        char line[80];
        std::snprintf(line, sizeof line, "%.6e %.6e %.6f\n", loop.feedback_time() + loop.phase_error(),
                      loop.phase_error(), loop.vctrl());
        out << line;
    }

    void close() {
        out.close();
        if (!out)
            throw std::runtime_error("cannot write " + path);
    }
};

// PHASE STEP
// Without the controller: hold for 2 ns with the filter preset, as in the settling run, then release. At model time
// --second-at the reference moves later by --second-step, so the phase error rises by that much, and the trace
// runs to 1 us after it.

int run_step(const Options& options) {
    Parameters parameters = Parameters::read_folder(options.folder);
    const double temp = options.number("temp"), fref = 200e6;
    const double vlock = options.number("vlock"), step = options.number("phase-step");
    const double offset = options.number("freq-offset-v");
    const double second_step = options.number("second-step"), second_at = options.number("second-at");
    if (!(std::abs(second_step) < 0.5 / fref))
        throw std::runtime_error("--second-step must be within half a reference period");

    Loop loop(parameters, temp, Control::direct);
    start_released(loop, fref, options.code("band"), options.code("trim"), vlock + offset, step);
    if (!(second_at >= loop.time()))
        throw std::runtime_error("--second-at must not come before the release at " +
                                 std::to_string(loop.time() * 1e9) + " ns");
    const double end = second_at + after_second_s;

    // Quarter-cycle steps, the last one before each stop cut short to land on it
    EdgeTrace trace(options.get("out"), loop);
    bool shifted = false;
    while (true) {
        const double stop = shifted ? end : second_at, quarter = 0.25 / fref;
        const bool reached = loop.time() + quarter >= stop;
        loop.run_for(reached ? std::max(0.0, stop - loop.time()) : quarter);
        trace.take(loop);
        if (!reached)
            continue;
        if (shifted)
            break;
        if (second_step != 0)
            loop.shift_reference(second_step);
        shifted = true;
    }
    trace.close();
    figure("step_final_error_ps", loop.phase_error() * 1e12);
    return 0;
}

// TEN-CYCLE CORRECTION
// As the ten-cycle run on transistors: the filter preset where the band runs at the target, so that the oscillator
// starts on frequency; hold released with the reference edge --offset ahead of the feedback edge (negative: behind);
// vctrl averaged over N feedback cycles from the first feedback edge after the release, less the held vctrl, in
// the direction that the offset asks for. The trace holds every feedback edge from the release to the end of the
// average.

int run_correction(const Options& options) {
    Parameters parameters = Parameters::read_folder(options.folder);
    const double temp = options.number("temp"), fref = 200e6, offset = options.number("offset");
    const int band = options.code("band");
    const double cycles = options.number("cycles");
    if (offset == 0)
        throw std::runtime_error("--offset must not be zero");
    if (!(cycles >= 1) || cycles != std::floor(cycles))
        throw std::runtime_error("--cycles must be a whole number from 1");

    const double preset = Oscillator(parameters).lock_voltage(band, options.number("target-ghz") * 1e9, temp);
    if (std::isnan(preset))
        throw std::runtime_error("band " + std::to_string(band) + " does not reach the target on its grid");
    Loop loop(parameters, temp, Control::direct);
    // The model's phase error is the reference edge less the feedback edge
    // The transistors' start holds vctrl above C1 by the oscillator's start-up kick, which relaxes through R over
    // the first cycles, so the model starts with the same difference when it is given
    const double c1_offset = options.named.count("c1-offset-v") ? options.number("c1-offset-v") : 0;
    const double before = start_released(loop, fref, band, options.code("trim"), preset, -offset, c1_offset);

    // The mean as a sum over 1 ps steps, which leaves under 1e-4 of a 5 ns cycle to either end
    const double step = 1e-12;
    EdgeTrace trace(options.get("out"), loop);
    const long seen = loop.feedback_edges();
    const double release = loop.time();
    while (loop.feedback_edges() == seen) {
        if (loop.time() > release + 2 / fref)
            throw std::runtime_error("no feedback edge within two reference cycles of the release");
        loop.run_for(step);
    }
    trace.take(loop);
    const double end = loop.feedback_time() + cycles / fref;
    double sum = 0;
    long samples = 0;
    while (loop.time() < end) {
        loop.run_for(step);
        trace.take(loop);
        sum += loop.vctrl();
        ++samples;
    }
    trace.close();
    const double after = sum / static_cast<double>(samples);
    figure("model_held_vctrl_v", before);
    figure("model_correction_mv", (offset > 0 ? 1 : -1) * (after - before) * 1e3);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        std::string command = argv[1];
        if (command == "keys")
            return run_keys(parse(argc, argv, {}));
        if (command == "lock")
            return run_lock(parse(argc, argv, {"temp", "trace"}));
        if (command == "drift")
            return run_drift(parse(argc, argv, {"lock-points"}));
        if (command == "step")
            return run_step(parse(argc, argv,
                                  {"temp", "band", "trim", "vlock", "phase-step", "freq-offset-v", "second-step",
                                   "second-at", "out"}));
        if (command == "correction")
            return run_correction(
                parse(argc, argv, {"temp", "band", "trim", "target-ghz", "offset", "cycles", "out", "c1-offset-v"}));
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "timba_model: %s\n", error.what());
        return 1;
    }
}
