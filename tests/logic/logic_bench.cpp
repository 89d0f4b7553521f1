#include "logic_checks.hpp"
#include "loop.hpp"
#include "oscillator.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using timba::logic::Status;
using timba::model::Loop;
using timba::model::Oscillator;
using timba::model::Parameters;

namespace {

// REGISTER MAP
constexpr std::uint8_t ctrl_address = 0x00;
constexpr std::uint8_t freq_address = 0x04;
constexpr std::uint8_t manual_address = 0x08;
constexpr std::uint8_t status_address = 0x0C;
constexpr std::uint8_t events_address = 0x10;
constexpr std::uint8_t count_address = 0x14;
constexpr std::uint8_t trim_address = 0x40;

constexpr std::uint32_t enable_bit = 1, manual_bit = 2, autorecal_bit = 4, restart_bit = 8;
constexpr std::uint32_t lock_lost_event = 1, ref_lost_event = 2, fb_stopped_event = 4;

constexpr double room_c = 27;
constexpr double divide_ratio = 32;
constexpr double lock_limit_s = 20e-6;  // specification's lock time
constexpr double poll_s = 0.2e-6;
constexpr double held_loss_s = 2e-6;      // controller's document: loss of lock 200 ppm or more off
constexpr double no_lock_fail_s = 34e-6;  // controller's document: FAIL after three acquisitions without lock
constexpr double bypass_open_s = 4.0e-6;  // controller's document: vvar's filter bypass opens 400 ref/2 cycles after en
constexpr double reference_period_s = 5e-9;

// A failed check ends its case with the reason
struct Miss {
    std::string reason;
};

void require(bool condition, const std::string& reason) {
    if (!condition)
        throw Miss{reason};
}

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

struct Context {
    Parameters parameters;
    Oscillator oscillator;
    std::vector<timba::logic::TrimEntry> trim_table;
    timba::logic::Window window;
    double vcal;
    std::vector<timba::logic::RegisterField> register_map;
};

// One loop around the controller, out of reset with the reference at the target
class Run {
public:
    Run(const Context& context, double target_hz, double temp_c = room_c)
        : loop(std::make_unique<Loop>(context.parameters, temp_c)), target(target_hz) {
        loop->set_pclk(50e6, 3.3e-9);
        loop->set_reference(target_hz / divide_ratio);
        loop->set_reset(true);
        loop->run_for(0.1e-6);
        loop->set_reset(false);
        loop->run_for(0.1e-6);
        loop->set_trace([this](const timba::model::Sample& sample) {
            if (locked_trace.empty() || locked_trace.back().second != sample.controls.locked)
                locked_trace.emplace_back(sample.time, sample.controls.locked);
            if (!sample.controls.cal) {
                vctrl_high = std::max(vctrl_high, sample.vctrl);
                vctrl_low = std::min(vctrl_low, sample.vctrl);
            }
            if (sample.controls.en && !en_level)
                en_rise = sample.time;
            if (!sample.controls.vvar_fast && fast_level)
                bypass_open = sample.time;
            if (sample.controls.vvar_fast && !fast_level && sample.controls.en)
                bypass_closed_again = true;
            if (sample.controls.vvar_fast && (sample.controls.locked || !sample.controls.hold))
                bypass_in_loop = true;
            en_level = sample.controls.en;
            fast_level = sample.controls.vvar_fast;
        });
    }

    void start(std::uint32_t ctrl = 0) {
        loop->apb_write(freq_address, static_cast<std::uint32_t>(std::lround(target / 1e6)));
        loop->apb_write(ctrl_address, enable_bit | ctrl);
        started = loop->time();
    }

    Status status() { return Status{loop->apb_read(status_address)}; }

    // Polls STATUS until the condition holds; every state seen is kept
    bool wait_status(const std::function<bool(const Status&)>& condition, double timeout_s) {
        double limit = loop->time() + timeout_s;
        while (true) {
            Status now = status();
            states_seen |= 1u << now.state();
            if (condition(now))
                return true;
            if (loop->time() >= limit)
                return false;
            loop->run_for(poll_s);
        }
    }

    bool wait_locked(double timeout_s) {
        return loop->run_until([this] { return loop->locked(); }, timeout_s);
    }

    // Waits for locked to fall and notes the time, which the trace at reference edges alone can miss
    bool wait_unlocked(double timeout_s) {
        bool fell = loop->run_until([this] { return !loop->locked(); }, timeout_s);
        if (fell && (locked_trace.empty() || locked_trace.back().second))
            locked_trace.emplace_back(loop->time(), false);
        return fell;
    }

    // Locks at the target from enable, or ends the case
    void lock(std::uint32_t ctrl = 0) {
        start(ctrl);
        require(wait_status([](const Status& s) { return s.state() == timba::logic::locked; }, lock_limit_s),
                format("no lock within %.0f us of enable", lock_limit_s * 1e6));
        require(wait_locked(1e-6), "STATUS shows LOCKED but the locked output is low");
    }

    // Time that locked stays high without a break, since the given time
    double longest_lock_since(double since_s) const {
        std::vector<std::pair<double, bool>> window;
        bool level = false;
        for (const auto& [time, high] : locked_trace) {
            if (time <= since_s)
                level = high;
            else
                window.emplace_back(time, high);
        }
        window.insert(window.begin(), {since_s, level});
        return timba::logic::longest_high(window, loop->time());
    }

    bool seen(int state) const { return states_seen & (1u << state); }

    // vvar's filter bypass opens once, at the time that the varactor bias settling deck takes, and stays open
    void check_bypass() const {
        require(en_rise >= 0 && bypass_open >= 0, "en never rose or the bypass never opened");
        double after = bypass_open - en_rise;
        require(std::abs(after - bypass_open_s) <= reference_period_s,
                format("bypass opened %.3f us after en, not %.2f us", after * 1e6, bypass_open_s * 1e6));
        require(!bypass_closed_again, "bypass closed again with en high");
        require(!bypass_in_loop, "bypass closed while the loop runs");
    }

    std::unique_ptr<Loop> loop;
    double target;
    double started = 0;
    unsigned states_seen = 0;
    std::vector<std::pair<double, bool>> locked_trace;
    double vctrl_high = -1e9;  // extremes while cal is released
    double vctrl_low = 1e9;
    bool en_level = false;
    bool fast_level = true;
    double en_rise = -1;
    double bypass_open = -1;
    bool bypass_closed_again = false;
    bool bypass_in_loop = false;
};

// CASES

void normal_lock(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    double lock_time = run.loop->time() - run.started;

    // Stays locked, on frequency, inside the inner window
    require(!run.loop->run_until([&] { return !run.loop->locked(); }, 5e-6), "lock lost within 5 us");
    Status status = run.status();
    double vctrl = run.loop->vctrl();
    double error_ppm = (run.loop->output_frequency() / run.target - 1) * 1e6;
    require(std::abs(error_ppm) < 10, format("output %.1f ppm off the target", error_ppm));
    require(vctrl > context.window.inner_low && vctrl < context.window.inner_high,
            format("locked vctrl %.3f V outside the inner thresholds", vctrl));
    require(!status.fail() && !status.range_edge() && !status.drift(), "fail, range_edge or drift set");
    require(std::abs(run.loop->phase_error()) < 50e-12,
            format("phase error %.1f ps in lock", run.loop->phase_error() * 1e12));

    int entry = timba::logic::nearest_entry(context.trim_table, 6400);
    require(run.loop->trim() == context.trim_table[entry].code,
            format("trim %.0f, the table entry nearest 6400 MHz has %.0f", run.loop->trim(),
                   context.trim_table[entry].code));
    int count = static_cast<int>(run.loop->apb_read(count_address));
    require(std::abs(count - 384) <= 12, format("last search count %.0f, expected 384 +-12", count));
    run.check_bypass();
    std::printf("  lock time %.2f us, band %d, vctrl %.3f V, %.2f ppm\n", lock_time * 1e6, run.loop->band(), vctrl,
                error_ppm);
}

// Calibrated at one temperature and stepped to another as the search ends, so the band found is one off
// Where the typical tables drift too little over temperature to put the search off, a feedback scale after the
// search stands in for the tank's move
void search_one_band_off(const Context& context) {
    timba::logic::BandOffPlacement placement{};
    try {
        placement = timba::logic::one_band_off(context.oscillator, context.vcal, context.window);
    } catch (const std::runtime_error&) {
        placement = timba::logic::one_band_off_by_scale(context.oscillator, context.vcal, context.window, room_c);
    }

    Run run(context, placement.target_hz, placement.search_c);
    run.start();
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::acquire; }, 15e-6),
            "search did not end");
    int searched = run.loop->band();
    run.loop->set_temperature(placement.lock_c);
    run.loop->scale_feedback(placement.scale);
    require(searched == placement.searched,
            format("search found band %.0f, ideal counting %.0f", searched, placement.searched));

    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::locked; }, lock_limit_s),
            "no lock after the band step");
    require(run.loop->band() == placement.locked,
            format("ended in band %.0f, expected %.0f", run.loop->band(), placement.locked));
    double vctrl = run.loop->vctrl();
    require(vctrl > context.window.inner_low && vctrl < context.window.inner_high,
            format("locked vctrl %.3f V outside the inner thresholds", vctrl));
    std::printf("  searched band %d at %g C, locked in band %d at %g C and %.3f V, feedback scale %.3f\n", searched,
                placement.search_c, run.loop->band(), placement.lock_c, vctrl, placement.scale);
}

void range_edge(const Context& context, int end_band) {
    double target = timba::logic::edge_target(context.oscillator, end_band, context.window, room_c);
    Run run(context, target);
    run.start();
    require(run.wait_status([](const Status& s) {
        return s.state() == timba::logic::locked || s.state() == timba::logic::fail;
    }, 30e-6), "neither LOCKED nor FAIL within 30 us");
    Status status = run.status();
    require(status.state() == timba::logic::locked, "ended in FAIL");
    require(status.band() == end_band, format("locked in band %.0f, not %.0f", status.band(), end_band));
    require(status.range_edge(), "range_edge not set");
    require(run.loop->locked() && !run.loop->fail(), "locked output low or fail high");
    std::printf("  target %.4f GHz, band %d, vctrl %.3f V\n", target * 1e-9, status.band(), run.loop->vctrl());
}

void beyond_end(const Context& context, int end_band) {
    double target = timba::logic::beyond_target(context.oscillator, end_band, 20e6, room_c);
    Run run(context, target);
    run.start();
    require(run.wait_status([](const Status& s) {
        return s.state() == timba::logic::locked || s.state() == timba::logic::fail;
    }, 30e-6), "neither LOCKED nor FAIL within 30 us");
    Status status = run.status();
    require(status.state() == timba::logic::fail, "ended in LOCKED");
    require(status.fail() && run.loop->fail() && !run.loop->locked(), "fail flags disagree");
    require(status.band() == end_band, format("failed in band %.0f, not %.0f", status.band(), end_band));
    require(status.fail_reason() == timba::logic::beyond_range,
            format("FAIL reason %.0f, not %.0f (beyond the range)", status.fail_reason(), timba::logic::beyond_range));
    double reached = end_band == 0 ? run.vctrl_low : run.vctrl_high;
    require(end_band == 0 ? reached < context.window.outer_low : reached > context.window.outer_high,
            format("premise: vctrl reached %.3f V only", reached));
    std::printf("  target %.4f GHz, vctrl reached %.3f V\n", target * 1e-9, reached);
}

int searched_band(const Context& context, double target, bool ideal_source) {
    Run run(context, target);
    if (ideal_source)
        run.loop->set_cal_source(0);
    run.start();
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::acquire; }, 15e-6),
            "search did not end");
    return run.loop->band();
}

// The ladder's real source resistance must not move the search away from ideal counting
void cal_source_search(const Context& context) {
    for (int band : {3, 8, 12}) {
        double target = timba::logic::between_bands(context.oscillator, band, context.vcal, room_c);
        int ideal = searched_band(context, target, true);
        int real = searched_band(context, target, false);
        require(ideal == band, format("target %.4f GHz: ideal source found band %.0f, tables say %.0f",
                                      target * 1e-9, ideal, band));
        require(real == ideal, format("target %.4f GHz: real source found band %.0f, ideal %.0f", target * 1e-9,
                                      real, ideal));
    }
    std::printf("  bands 3, 8 and 12 found alike with %g ohm and 0 ohm\n",
                context.parameters.number("cal_path_ohm"));
}

// The loop can't lock, so the sequence must end in FAIL after its acquisitions, without lock ever declared
void pump_off(const Context& context, double target_hz) {
    Run run(context, target_hz);
    run.loop->disable_pump(true);
    run.start();
    bool failed = run.wait_status([](const Status& s) { return s.state() == timba::logic::fail; }, no_lock_fail_s);
    double ended = run.loop->time() - run.started;
    run.loop->run_for(std::max(0.0, 40e-6 - ended));
    double longest = run.longest_lock_since(run.started);
    require(longest == 0, format("locked high for %.3f us with the pump off", longest * 1e6));
    require(failed, format("no FAIL within %.1f us of enable", no_lock_fail_s * 1e6));
    Status status = run.status();
    require(status.state() == timba::logic::fail && run.loop->fail(), "left FAIL");
    require(status.fail_reason() == timba::logic::no_lock,
            format("FAIL reason %.0f, not %.0f (no lock)", status.fail_reason(), timba::logic::no_lock));
    double error_ppm = (run.loop->output_frequency() / target_hz - 1) * 1e6;
    std::printf("  output %.0f ppm off, FAIL (no lock) %.2f us after enable, never locked in %.0f us\n", error_ppm,
                ended * 1e6, std::max(ended, 40e-6) * 1e6);
}

// Locked, then vctrl held with the feedback a fraction fast: lock must fall and never return
void held_off_frequency(const Context& context, double fraction) {
    Run run(context, 6.4e9);
    run.lock();
    run.loop->run_for(2e-6);
    run.loop->clamp_vctrl(run.loop->vctrl());
    run.loop->scale_feedback(1 + fraction);
    double since = run.loop->time();
    require(run.wait_unlocked(held_loss_s),
            format("lock held %.1f us with fb/2 %.0f ppm fast", held_loss_s * 1e6, fraction * 1e6));
    double lost = run.loop->time();
    run.loop->run_for(40e-6);
    double longest = run.longest_lock_since(lost);
    require(longest == 0, format("locked again for %.3f us", longest * 1e6));
    Status status = run.status();
    std::printf("  lock lost after %.3f us, no lock in the next 40 us, state %d", (lost - since) * 1e6,
                status.state());
    if (status.state() == timba::logic::fail)
        std::printf(" (reason %d)", status.fail_reason());
    std::printf("\n");
}

void feedback_one_percent(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    run.loop->clamp_vctrl(run.loop->vctrl());
    run.loop->scale_feedback(1.01);
    double since = run.loop->time();
    require(run.wait_unlocked(2e-6), "lock held 2 us with fb/2 1% fast");
    double lost = run.loop->time();
    run.loop->run_for(20e-6);
    double longest = run.longest_lock_since(lost);
    require(longest == 0, format("locked again for %.3f us with fb/2 1%% fast", longest * 1e6));
    std::printf("  lock lost after %.3f us, no lock in the next 20 us\n", (lost - since) * 1e6);
}

void vctrl_clamp_short(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    double clamp = context.oscillator.lock_voltage(run.loop->band(), 6.4e9 - 22e6, room_c);
    require(std::isfinite(clamp), "premise: 22 MHz short is outside the band's table");
    run.loop->clamp_vctrl(clamp);
    double since = run.loop->time();
    require(run.loop->run_until([&] { return !run.loop->locked(); }, 2e-6), "lock held 2 us railed 22 MHz short");
    double lost = run.loop->time() - since;
    run.loop->run_for(0.2e-6);
    require(run.loop->apb_read(events_address) & lock_lost_event, "EVENTS.lock_lost not set");
    std::printf("  clamped at %.3f V, lock lost after %.3f us\n", clamp, lost * 1e6);
}

void feedback_stop(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    int band = run.loop->band();
    run.loop->stop_feedback(true);
    double since = run.loop->time();
    require(run.loop->run_until([&] { return !run.loop->locked(); }, 1e-6), "lock held 1 us with fb/2 stopped");
    double lost = run.loop->time() - since;
    run.loop->run_for(0.2e-6);
    std::uint32_t events = run.loop->apb_read(events_address);
    require((events & lock_lost_event) && (events & fb_stopped_event), "EVENTS.lock_lost or fb_stopped not set");

    // Without autorecal the same band is reacquired, with no search
    run.loop->stop_feedback(false);
    run.states_seen = 0;
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::locked; }, lock_limit_s),
            "no relock after fb/2 resumed");
    require(!run.seen(timba::logic::search), "searched again without autorecal");
    require(run.loop->band() == band, "band changed on reacquisition");
    std::printf("  lock lost after %.3f us, relocked in band %d\n", lost * 1e6, band);
}

void reference_stop(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    run.loop->set_reference(0);
    double since = run.loop->time();
    require(run.loop->run_until([&] { return !run.loop->locked(); }, 1e-6), "lock held 1 us with ref stopped");
    double lost = run.loop->time() - since;
    Status status = run.status();
    require(status.ref_lost() && !status.locked(), "STATUS does not show ref_lost without lock");
    require(run.loop->apb_read(events_address) & ref_lost_event, "EVENTS.ref_lost not set");

    run.loop->set_reference(run.target / divide_ratio);
    require(run.wait_status([](const Status& s) { return !s.ref_lost(); }, 2e-6), "ref_lost stayed set");
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::locked; }, lock_limit_s),
            "no relock after the reference resumed");
    std::printf("  lock lost after %.3f us, relocked\n", lost * 1e6);
}

// Steps of the reference edge move the sampling point toward an fb/2 edge without reaching it
void phase_skew(const Context& context) {
    Run run(context, 6.4e9);
    run.lock();
    for (double step : {1e-9, -1e-9}) {
        run.loop->shift_reference(step);
        run.loop->run_for(10e-9);
        double error = run.loop->phase_error();
        require(std::abs(error) > 0.5e-9, format("premise: phase error %.0f ps after a %.0f ps step", error * 1e12,
                                                 step * 1e12));
        require(!run.loop->run_until([&] { return !run.loop->locked(); }, 5e-6),
                format("lock lost after a %.0f ps step", step * 1e12));
    }
    require(!(run.loop->apb_read(events_address) & lock_lost_event), "EVENTS.lock_lost set");
    std::printf("  +1 ns and -1 ns held\n");
}

// Locked by hand between the inner and outer thresholds at one temperature extreme, then taken to the other
// until vctrl passes the outer threshold. Which way the tank drifts is read from the tables.
// Heating or cooling first. Where the typical tables drift too little for that, a slow ramp of the feedback scale
// (a tank slowing by up to 2% over 10 us) stands in for the drift.
void drift(const Context& context) {
    double start_c = -40, end_c = 125;
    timba::logic::DriftPlacement placement{};
    try {
        placement = timba::logic::drift_target(context.oscillator, context.window, start_c, end_c);
    } catch (const std::runtime_error&) {
        try {
            std::swap(start_c, end_c);
            placement = timba::logic::drift_target(context.oscillator, context.window, start_c, end_c);
        } catch (const std::runtime_error&) {
            start_c = end_c = room_c;
            placement = timba::logic::drift_by_scale(context.oscillator, context.window, room_c);
        }
    }
    int trim = context.trim_table[timba::logic::nearest_entry(context.trim_table,
                                                               static_cast<int>(placement.target_hz / 1e6))].code;
    Run run(context, placement.target_hz, start_c);
    run.loop->apb_write(manual_address, static_cast<std::uint32_t>(trim << 4 | placement.band));
    run.lock(manual_bit);
    run.loop->run_for(1e-6);
    require(!run.status().drift(), "drift set before heating");

    if (placement.scale == 1) {
        run.loop->set_temperature(end_c, 1e7);
        require(!run.loop->run_until([&] { return !run.loop->locked(); }, 20e-6), "lock lost on the way");
    } else {
        const int steps = 100;
        for (int k = 1; k <= steps; ++k) {
            run.loop->scale_feedback(1 + (placement.scale - 1) * k / steps);
            require(!run.loop->run_until([&] { return !run.loop->locked(); }, 0.1e-6), "lock lost on the way");
        }
        require(!run.loop->run_until([&] { return !run.loop->locked(); }, 10e-6), "lock lost after the ramp");
    }
    Status status = run.status();
    require(run.loop->vctrl() > context.window.outer_high,
            format("premise: vctrl %.3f V at %.0f C", run.loop->vctrl(), end_c));
    require(status.drift(), "drift not set past the outer threshold");
    require(status.state() == timba::logic::locked, "left LOCKED");
    require(!(run.loop->apb_read(events_address) & lock_lost_event), "EVENTS.lock_lost set");
    std::printf("  band %d, locked at %.0f C, vctrl %.3f V at %.0f C and feedback scale %.3f, drift set, still locked\n",
                placement.band, start_c, run.loop->vctrl(), end_c, placement.scale);
}

void registers(const Context& context) {
    Run run(context, 6.4e9);
    Loop& loop = *run.loop;

    // Reset values
    require(loop.apb_read(ctrl_address) == 0, "CTRL reset");
    require(loop.apb_read(freq_address) == 6400, "FREQ reset");
    require(loop.apb_read(manual_address) == 0x78, "MANUAL reset");
    require(loop.apb_read(events_address) == 0, "EVENTS reset");
    require(loop.apb_read(count_address) == 0, "COUNT reset");
    Status status = run.status();
    require(status.state() == timba::logic::off && !status.locked() && !status.fail(), "STATUS reset");
    for (int k = 0; k < 16; ++k)
        require(static_cast<int>(loop.apb_read(trim_address + 4 * k)) == context.trim_table[k].code,
                format("TRIM[%.0f] reset", k));
    require(!loop.apb_error(), "pslverr on a mapped address");

    // Read back, restart reads 0, STATUS ignores writes
    loop.apb_write(freq_address, 0xFFFFFFFF);
    require(loop.apb_read(freq_address) == 0x1FFF, "FREQ keeps bits above 12");
    loop.apb_write(manual_address, 0xA5);
    require(loop.apb_read(manual_address) == 0xA5, "MANUAL read back");
    loop.apb_write(ctrl_address, manual_bit | autorecal_bit | restart_bit);
    require(loop.apb_read(ctrl_address) == (manual_bit | autorecal_bit), "CTRL read back or restart not 0");
    loop.apb_write(status_address, 0xFFFFFFFF);
    require(run.status().state() == timba::logic::off, "STATUS took a write");
    for (std::uint8_t address : {0x18, 0x3C, 0x80, 0xFC}) {
        loop.apb_read(address);
        require(loop.apb_error(), format("no pslverr at 0x%02X", address));
    }

    // FREQ selects the nearest entry; each TRIM[k] holds k so the output names the entry
    loop.apb_write(ctrl_address, 0);
    for (int k = 0; k < 16; ++k)
        loop.apb_write(trim_address + 4 * k, k);
    for (int freq : {6400, 6250, 5000, 8000, context.trim_table[11].freq_mhz + 1}) {
        loop.apb_write(freq_address, freq);
        loop.run_for(1e-6);
        int expected = timba::logic::nearest_entry(context.trim_table, freq);
        require(loop.trim() == expected, format("FREQ %.0f gave trim entry %.0f, nearest is %.0f", freq,
                                                loop.trim(), expected));
    }

    // W1C, from a short stop of the reference
    loop.set_reference(0);
    loop.run_for(1e-6);
    loop.set_reference(run.target / divide_ratio);
    loop.run_for(1e-6);
    require(loop.apb_read(events_address) == ref_lost_event, "EVENTS after a reference stop");
    loop.apb_write(events_address, lock_lost_event | fb_stopped_event);
    require(loop.apb_read(events_address) == ref_lost_event, "EVENTS cleared by a 1 in another bit");
    loop.apb_write(events_address, ref_lost_event);
    require(loop.apb_read(events_address) == 0, "EVENTS.ref_lost not cleared by writing 1");
    std::printf("  reset values, read back, pslverr, trim selection and W1C checked\n");
}

// Every field of the datasheet's register map, in OFF after reset
void register_map(const Context& context) {
    using timba::logic::Access;
    using timba::logic::RegisterField;
    constexpr double settle_s = 1e-6;  // configuration to ref/2 and a full trim scan

    // REGISTERS AND RESET WORDS
    struct Register {
        std::string name;
        std::vector<const RegisterField*> fields;
        std::uint32_t reset = 0;
        std::uint32_t used = 0;
        bool configures = false;  // has RW or W fields, which reach ref/2
    };
    const RegisterField* freq = nullptr;
    for (const RegisterField& field : context.register_map)
        if (field.name == "FREQ" && field.field == "freq")
            freq = &field;
    require(freq && !freq->reset_from_table, "the register map has no FREQ.freq with a reset number");
    int selected = timba::logic::nearest_entry(context.trim_table, static_cast<int>(freq->reset));

    std::map<std::uint8_t, Register> registers;
    auto reset_of = [&](const RegisterField& field) -> std::uint32_t {
        if (!field.reset_from_table)
            return field.reset;
        return context.trim_table[field.entry >= 0 ? field.entry : selected].code;
    };
    for (const RegisterField& field : context.register_map) {
        Register& target = registers[field.address];
        target.name = field.name;
        target.fields.push_back(&field);
        target.reset |= (reset_of(field) << field.low) & field.mask();
        target.used |= field.mask();
        target.configures |= field.access == Access::read_write || field.access == Access::write_only;
    }

    // READ AND COMPARE
    Run run(context, 6.4e9);
    Loop& loop = *run.loop;
    loop.run_for(settle_s);
    std::vector<std::string> misses;
    auto miss = [&](const std::string& text) { misses.push_back(text); };
    char text[240];

    // Value a read must return after a write of data, with nothing pending in OFF
    auto expected_after = [&](const Register& target, std::uint32_t data) {
        std::uint32_t word = 0;
        for (const RegisterField* field : target.fields) {
            if (field->access == Access::read_write)
                word |= data & field->mask();
            else if (field->access == Access::read_only)
                word |= target.reset & field->mask();
        }
        return word;
    };

    auto compare = [&](std::uint8_t address, const Register& target, std::uint32_t expected, const std::string& when) {
        std::uint32_t got = loop.apb_read(address);
        if (loop.apb_error())
            miss(target.name + ": pslverr on a read " + when);
        for (const RegisterField* field : target.fields) {
            std::uint32_t value = (got & field->mask()) >> field->low;
            std::uint32_t wanted = (expected & field->mask()) >> field->low;
            if (value != wanted) {
                std::snprintf(text, sizeof text, "%s.%s (bits %d:%d) reads %u %s, the register map gives %u",
                              field->name.c_str(), field->field.c_str(), field->high, field->low, value, when.c_str(),
                              wanted);
                miss(text);
            }
        }
        if (got & ~target.used) {
            std::snprintf(text, sizeof text, "%s unused bits read 0x%08X %s, expected 0", target.name.c_str(),
                          got & ~target.used, when.c_str());
            miss(text);
        }
    };

    auto write_and_compare = [&](std::uint8_t address, const Register& target, std::uint32_t data,
                                 const std::string& what) {
        std::snprintf(text, sizeof text, "after writing 0x%08X (%s)", data, what.c_str());
        std::string when = text;
        loop.apb_write(address, data);
        if (loop.apb_error())
            miss(target.name + ": pslverr on a write " + when);
        compare(address, target, expected_after(target, data), when);
    };

    // RESET VALUES
    for (const auto& [address, target] : registers)
        compare(address, target, target.reset, "at reset");

    // DECODE
    int unmapped = 0;
    for (int address = 0; address <= 0xFC; address += 4) {
        auto found = registers.find(static_cast<std::uint8_t>(address));
        bool mapped = found != registers.end();
        unmapped += !mapped;
        loop.apb_read(static_cast<std::uint8_t>(address));
        bool read_error = loop.apb_error();
        loop.apb_write(static_cast<std::uint8_t>(address), mapped ? found->second.reset : 0xFFFFFFFF);
        bool write_error = loop.apb_error();
        if (read_error != !mapped || write_error != !mapped) {
            std::snprintf(text, sizeof text, "pslverr %s on a read and %s on a write at 0x%02X, %s",
                          read_error ? "set" : "clear", write_error ? "set" : "clear", address,
                          mapped ? "which the register map holds" : "which is outside the register map");
            miss(text);
        }
    }

    // ACCESS
    for (const auto& [address, target] : registers) {
        write_and_compare(address, target, 0xFFFFFFFF, "all ones");
        for (const RegisterField* field : target.fields) {
            std::string name = field->name + "." + field->field;
            switch (field->access) {
            case Access::read_write:
                write_and_compare(address, target, target.reset | field->mask(), "ones in " + name);
                write_and_compare(address, target, target.reset & ~field->mask(), "zero in " + name);
                break;
            case Access::write_only:
            case Access::write_one_clear:
                write_and_compare(address, target, target.reset | field->mask(), "ones in " + name);
                break;
            case Access::read_only:
                write_and_compare(address, target, target.reset ^ field->mask(), "the reset inverted in " + name);
                break;
            }
        }
        write_and_compare(address, target, target.reset, "the reset word");
        if (target.configures)
            loop.run_for(settle_s);
    }

    // NOTHING LEFT CHANGED
    loop.run_for(settle_s);
    for (const auto& [address, target] : registers)
        compare(address, target, target.reset, "at the end");

    for (const std::string& line : misses)
        std::printf("  %s\n", line.c_str());
    require(misses.empty(), format(misses.size() == 1 ? "%.0f disagreement with the register map"
                                                      : "%.0f disagreements with the register map",
                                   misses.size()));
    std::printf("  %zu registers, %zu fields, %d unmapped addresses checked\n", registers.size(),
                context.register_map.size(), unmapped);
}

void autorecal(const Context& context) {
    Run run(context, 6.4e9);
    run.lock(autorecal_bit);
    int band = run.loop->band();
    run.loop->stop_feedback(true);
    run.loop->run_for(0.3e-6);
    run.loop->stop_feedback(false);
    run.states_seen = 0;
    double since = run.loop->time();
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::search; }, 2e-6),
            "no search after loss of lock");
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::locked; }, lock_limit_s),
            "no relock after recalibration");
    require(run.loop->band() == band, format("relocked in band %.0f, first in %.0f", run.loop->band(), band));
    run.check_bypass();
    std::printf("  recalibrated and relocked in band %d after %.2f us\n", band, (run.loop->time() - since) * 1e6);
}

void manual_mode(const Context& context) {
    int band = timba::logic::centre_band(context.oscillator, 6.4e9, context.window, room_c);
    // One code off the table's own, so that the trim seen can only have come from MANUAL
    int table_trim = context.trim_table[timba::logic::nearest_entry(context.trim_table, 6400)].code;
    int trim = table_trim == 15 ? 14 : table_trim + 1;
    Run run(context, 6.4e9);
    run.loop->apb_write(manual_address, static_cast<std::uint32_t>(trim << 4 | band));
    run.lock(manual_bit);
    require(!run.seen(timba::logic::search), "SEARCH in manual mode");
    require(run.loop->band() == band && run.loop->trim() == trim, "band or trim not from MANUAL");
    run.check_bypass();
    std::printf("  locked in band %d, trim %d, no search\n", band, trim);
}

void oscillator_dead(const Context& context) {
    Run run(context, 6.4e9);
    run.loop->stop_feedback(true);
    run.start();
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::fail; }, 6e-6),
            "no FAIL within 6 us with fb/2 dead");
    require(!run.seen(timba::logic::search), "searched with fb/2 dead");
    require(run.loop->fail(), "fail output low");
    require(run.status().fail_reason() == timba::logic::oscillator,
            format("FAIL reason %.0f, not %.0f (oscillator)", run.status().fail_reason(), timba::logic::oscillator));
}

// Manual mode with the pump off: the acquisitions are bounded there too
void manual_no_lock(const Context& context) {
    int band = timba::logic::centre_band(context.oscillator, 6.4e9, context.window, room_c);
    int trim = context.trim_table[timba::logic::nearest_entry(context.trim_table, 6400)].code;
    Run run(context, 6.4e9);
    run.loop->disable_pump(true);
    run.loop->apb_write(manual_address, static_cast<std::uint32_t>(trim << 4 | band));
    run.start(manual_bit);
    require(run.wait_status([](const Status& s) { return s.state() == timba::logic::fail; }, no_lock_fail_s),
            format("no FAIL within %.1f us of enable", no_lock_fail_s * 1e6));
    double ended = run.loop->time() - run.started;
    require(run.longest_lock_since(run.started) == 0, "locked high with the pump off");
    require(run.status().fail_reason() == timba::logic::no_lock, "FAIL reason is not no lock");
    std::printf("  FAIL (no lock) %.2f us after enable\n", ended * 1e6);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: %s PARAMS_DIR TRIM_TABLE DATASHEET\n", argv[0]);
        return 2;
    }

    std::unique_ptr<Context> loaded;
    try {
        Parameters parameters = Parameters::read_folder(argv[1]);
        Oscillator oscillator(parameters);
        timba::logic::Window window{parameters.number("vth_in_lo_v"), parameters.number("vth_in_hi_v"),
                                    parameters.number("vth_out_lo_v"), parameters.number("vth_out_hi_v")};
        double vcal = parameters.number("vcal_v");
        loaded.reset(new Context{parameters, oscillator, timba::logic::read_trim_table(argv[2]), window, vcal,
                                 timba::logic::read_register_map(argv[3])});
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench: %s\n", error.what());
        return 2;
    }
    const Context& context = *loaded;

    const std::vector<std::pair<std::string, std::function<void(const Context&)>>> cases = {
        {"normal_lock", normal_lock},
        {"search_one_band_off", search_one_band_off},
        {"range_edge_top", [](const Context& c) { range_edge(c, 15); }},
        {"range_edge_bottom", [](const Context& c) { range_edge(c, 0); }},
        {"beyond_top", [](const Context& c) { beyond_end(c, 15); }},
        {"beyond_bottom", [](const Context& c) { beyond_end(c, 0); }},
        {"cal_source_search", cal_source_search},
        {"pump_off_6400", [](const Context& c) { pump_off(c, 6.40e9); }},
        {"pump_off_6250", [](const Context& c) { pump_off(c, 6.25e9); }},
        {"pump_off_6450", [](const Context& c) { pump_off(c, 6.45e9); }},
        {"held_200ppm", [](const Context& c) { held_off_frequency(c, 200e-6); }},
        {"held_0p1_percent", [](const Context& c) { held_off_frequency(c, 1e-3); }},
        {"held_0p3_percent", [](const Context& c) { held_off_frequency(c, 3e-3); }},
        {"feedback_one_percent", feedback_one_percent},
        {"vctrl_clamp_short", vctrl_clamp_short},
        {"feedback_stop", feedback_stop},
        {"reference_stop", reference_stop},
        {"phase_skew", phase_skew},
        {"drift", drift},
        {"registers", registers},
        {"register_map", register_map},
        {"autorecal", autorecal},
        {"manual_mode", manual_mode},
        {"oscillator_dead", oscillator_dead},
        {"manual_no_lock", manual_no_lock},
    };

    int failures = 0;
    for (const auto& [name, run] : cases) {
        std::printf("case %s\n", name.c_str());
        std::fflush(stdout);
        try {
            run(context);
            std::printf("  pass\n");
        } catch (const Miss& miss) {
            ++failures;
            std::printf("  MISS %s: %s\n", name.c_str(), miss.reason.c_str());
        } catch (const std::exception& error) {
            ++failures;
            std::printf("  MISS %s: error: %s\n", name.c_str(), error.what());
        }
        std::fflush(stdout);
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
