#include "loop.hpp"

#include "controller.hpp"
#include "filter_time.hpp"
#include "oscillator.hpp"
#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace timba::model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double divide_ratio = 32;
constexpr double quadrature_panel_s = 1e-9;
constexpr double supply_v = 1.2;  // the parameters carry no supply, so the pump is cut at the nominal one
constexpr double rail_tolerance_v = 1e-9;
constexpr int apb_cycle_limit = 64;
constexpr std::uint8_t status_address = 0x0C;

// Five-point Gauss-Legendre on [-1, 1]
constexpr double gauss_node[5] = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831,
                                  0.9061798459386640};
constexpr double gauss_weight[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                                    0.4786286704993665, 0.2369268850561891};

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%02X", value);
    return text;
}

// APB MASTER
// Signals change on the falling edge of pclk and the slave samples them on the rising edge.
struct Transfer {
    enum Phase { idle, requested, setup, setup_sampled, access, finished };
    Phase phase = idle;
    bool write = false;
    std::uint8_t address = 0;
    std::uint32_t data = 0;
    std::uint32_t read = 0;
    bool error = false;
};

}  // namespace

struct Loop::Engine {
    // PARAMETERS
    Oscillator oscillator;
    Pump pump;
    Filter filter;
    std::vector<double> cap_grid, cap_values;  // capacitance on vctrl
    double vcal, in_high, in_low, out_high, out_low, startup_s;

    // CONTROL
    Control control;
    std::unique_ptr<Controller> controller;
    Controls controls;
    int state = -1;

    // TIME AND TEMPERATURE
    double t = 0;
    double temp_c, temp_target, temp_rate = 0, ramp_start_t = 0, ramp_start_c = 0, ramp_end = never;

    // REFERENCE AND REF/2
    double fref = 200e6;
    double reference_origin = 0;
    long reference_index = 0;
    double next_rise = 0, next_fall = never, last_rise = -never;
    bool reference_level = false, ref2 = false, reference_running = true;

    // PCLK
    double pclk_half = 10e-9, next_pclk = 3e-9;
    bool pclk = false;
    Transfer transfer;

    // FILTER, PFD AND PUMP
    FilterState filter_state{0, 0};
    bool up = false, down = false;
    double reset_at = never;
    double up_edge = 0, down_edge = 0;  // the edges that set up and down in this PFD cycle
    double cycle_vctrl = 0;             // at the cycle's first edge
    double delivered = 0;               // C since the cycle's first edge
    double reset_current = 0;           // A, the rest of the table's charge over the reset
    bool pumping = false;               // the pump was on through the cycle so far
    bool from_rest = true;              // no PFD cycle since hold or cal, so the pump starts from rest

    // OSCILLATOR AND DIVIDER
    bool running = false;
    double start_at = never;
    long output_whole = 0;  // oscillator cycles since time 0
    double output_fraction = 0;
    double feedback_phase = 0;  // feedback cycles since the last feedback edge
    bool fb2 = false;
    long feedback_count = 0;
    double last_feedback = -never;
    double phase_error = 0;

    // WINDOW MONITOR
    bool window_high = false, window_low = false;

    // PHASE WINDOW
    // Two flops, one clocked late_s after each reference edge that reads the feedback clock, one clocked early_s
    // after each feedback edge that reads the reference clock. Both are cleared while the PFD is held.
    double window_early_s = 0, window_late_s = 0;
    double window_reference_at = never, window_feedback_at = never;
    bool window_reference_flop = false, window_feedback_flop = false, in_window = false;
    double previous_feedback = -never;

    // OVERRIDES
    bool pump_disabled = false, feedback_stopped = false;
    std::optional<double> clamp;
    double feedback_scale = 1;
    double cal_ohm;

    std::function<void(const Sample&)> trace;

    Engine(const Parameters& parameters, double temperature, Control mode)
        : oscillator(parameters), pump(parameters), control(mode), temp_c(temperature), temp_target(temperature) {
        filter = filter_from(parameters, parameters.values("vctrl_cap_vctrl_v").front());
        cap_grid = parameters.values("vctrl_cap_vctrl_v");
        for (double v : cap_grid)
            cap_values.push_back(filter_from(parameters, v).c_vctrl);
        vcal = parameters.number("vcal_v");
        in_high = parameters.number("vth_in_hi_v");
        in_low = parameters.number("vth_in_lo_v");
        out_high = parameters.number("vth_out_hi_v");
        out_low = parameters.number("vth_out_lo_v");
        startup_s = parameters.number("startup_s");
        cal_ohm = pump.cal_path_ohm();
        if (!(startup_s >= 0))
            throw std::runtime_error("loop: startup_s must not be negative");
        oscillator.frequency(oscillator.first_band(), vcal, temperature);  // the tables must cover this temperature

        if (control == Control::logic) {
            window_early_s = parameters.number("phase_window_early_s");
            window_late_s = parameters.number("phase_window_late_s");
            for (double width : {window_early_s, window_late_s})
                if (!(width > 0 && width < 1e-9))
                    throw std::runtime_error("loop: the phase window must be between 0 and 1 ns on either side");
            controller = std::make_unique<Controller>();
            controller->set_reset(true);
            apply(controller->outputs());
        } else {
            apply(controls);
        }
    }

    // QUANTITIES AT AN INSTANT

    double temperature_at(double at) const {
        if (temp_rate == 0 || at >= ramp_end)
            return temp_rate == 0 ? temp_c : temp_target;
        double direction = temp_target > ramp_start_c ? 1 : -1;
        return ramp_start_c + direction * temp_rate * (at - ramp_start_t);
    }

    Filter filter_at(double vctrl) const {
        Filter here = filter;
        here.c_vctrl = interpolate(cap_grid, cap_values, vctrl);
        return here;
    }

    // A clamp takes the pump's charge, so its cycles are dropped as they are with the pump off
    bool pump_on() const { return controls.en && !controls.cal && !pump_disabled && !clamp; }

    // The DC current of the side that is on until the second edge, then whatever the reset must add to make the
    // cycle's charge the table's
    double pump_current() const {
        if (!pumping || !pump_on() || !(up || down))
            return 0;
        double v = filter_state.vctrl;
        double current = reset_at != never ? reset_current
                         : up              ? pump.up(controls.trim, v)
                                           : -pump.down(controls.trim, v);

        // The pump has no compliance beyond the rails, which end an interval where vctrl reaches them
        if ((current > 0 && v >= supply_v - rail_tolerance_v) || (current < 0 && v <= rail_tolerance_v))
            return 0;
        return current;
    }

    FilterInterval interval(double current) const {
        Filter here = filter_at(filter_state.vctrl);
        if (clamp)
            return FilterInterval(here, 0, *clamp, 0);
        if (controls.cal)
            return FilterInterval(here, 0, controls.en ? vcal : 0, cal_ohm);
        return FilterInterval(here, current);
    }

    // The instant in (t, to] at which vctrl reaches the rail that the pump current drives it to, or `to`
    double rail_time(const FilterInterval& span, double current, double to) const {
        if (current == 0 || clamp || controls.cal)
            return to;
        double rail = current > 0 ? supply_v : 0, sign = current > 0 ? 1 : -1;
        if (sign * (span.at(filter_state, to - t).vctrl - rail) < 0)
            return to;
        double low = t, high = to;
        for (int iteration = 0; iteration < 60; ++iteration) {
            double middle = 0.5 * (low + high);
            if (sign * (span.at(filter_state, middle - t).vctrl - rail) < 0)
                low = middle;
            else
                high = middle;
        }
        return high;
    }

    double frequency_at(double vctrl, double at) const {
        return oscillator.frequency(controls.band, vctrl, temperature_at(at));
    }

    // Feedback cycles per second at time `at` in an interval that starts at t
    double feedback_rate(const FilterInterval& span, double at) const {
        return frequency_at(span.at(filter_state, at - t).vctrl, at) * feedback_scale / divide_ratio;
    }

    // Feedback cycles gained from t to `to`, by Gauss-Legendre on panels of at most 1 ns
    double feedback_gain(const FilterInterval& span, double to) const {
        if (to <= t)
            return 0;
        int panels = std::max(1, static_cast<int>(std::ceil((to - t) / quadrature_panel_s)));
        double width = (to - t) / panels, sum = 0;
        for (int panel = 0; panel < panels; ++panel) {
            double middle = t + (panel + 0.5) * width;
            for (int k = 0; k < 5; ++k)
                sum += gauss_weight[k] * feedback_rate(span, middle + 0.5 * width * gauss_node[k]);
        }
        return 0.5 * width * sum;
    }

    // The instant in (t, to] at which the feedback phase reaches one cycle, by Newton's method kept in its bracket.
    // It stops at 1e-11 cycles (0.05 fs), well above the rounding of the quadrature.
    double feedback_time(const FilterInterval& span, double to) const {
        const double wanted = 1 - feedback_phase;
        double low = t, high = to;
        double guess = std::clamp(t + wanted / feedback_rate(span, t), low, high);
        for (int iteration = 0; iteration < 100; ++iteration) {
            double error = feedback_gain(span, guess) - wanted;
            if (std::abs(error) < 1e-11)
                return guess;
            if (error < 0)
                low = guess;
            else
                high = guess;
            double next = guess - error / feedback_rate(span, guess);
            guess = next > low && next < high ? next : 0.5 * (low + high);
        }
        throw std::runtime_error("loop: no feedback edge found between " + std::to_string(t) + " and " +
                                 std::to_string(to) + " s");
    }

    bool divider_running() const { return running && !feedback_stopped; }

    // The whole cycles are kept apart so that the fraction keeps its resolution over long runs
    void add_output_cycles(double cycles) {
        output_fraction += cycles;
        double whole = std::floor(output_fraction);
        output_whole += static_cast<long>(whole);
        output_fraction -= whole;
    }

    // EVENTS

    double next_event(double limit) const {
        double next = limit;
        if (reference_running)
            next = std::min(next, next_rise);
        next = std::min({next, next_fall, next_pclk, reset_at, start_at, ramp_end, window_reference_at,
                         window_feedback_at});
        return next;
    }

    void advance(double end) {
        while (t < end) {
            double current = pump_current();
            FilterInterval span = interval(current);
            double next = rail_time(span, current, next_event(end));
            bool feedback_edge = false;
            if (running) {
                double gain = feedback_gain(span, next);
                if (divider_running() && feedback_phase + gain >= 1) {
                    next = feedback_time(span, next);
                    gain = 1 - feedback_phase;
                    feedback_edge = true;
                } else if (divider_running()) {
                    feedback_phase += gain;
                }
                add_output_cycles(gain * divide_ratio / feedback_scale);
            }

            if (up || down)
                delivered += current * (next - t);
            filter_state = span.at(filter_state, next - t);
            t = next;
            if (ramp_end != never || temp_rate != 0)
                temp_c = temperature_at(t);

            if (feedback_edge) {
                feedback_phase = 0;
                on_feedback();
            }
            if (t >= ramp_end) {
                temp_c = temp_target;
                temp_rate = 0;
                ramp_end = never;
            }
            if (t >= start_at) {
                start_at = never;
                running = true;
                feedback_phase = 0;
            }
            if (reference_running && t >= next_rise)
                on_reference_rise();
            if (t >= next_fall)
                on_reference_fall();
            if (t >= reset_at)
                on_pfd_reset();
            if (t >= window_reference_at)
                on_window_reference();
            if (t >= window_feedback_at)
                on_window_feedback();
            if (t >= next_pclk)
                on_pclk();
            update_window();
        }
    }

    void on_reference_rise() {
        reference_level = true;
        last_rise = t;
        next_fall = t + 0.5 / fref;
        ++reference_index;
        next_rise = reference_origin + reference_index / fref;
        if (controller)
            window_reference_at = t + window_late_s;
        if (!controls.hold && reset_at == never && !up) {
            up = true;
            up_edge = t;
            if (down)
                start_reset();
            else
                start_cycle();
        }
        if (trace)
            trace(sample());
    }

    void on_reference_fall() {
        reference_level = false;
        next_fall = never;
        ref2 = !ref2;
        if (controller) {
            controller->set_ref2(ref2);
            apply(controller->outputs());
        }
    }

    void on_feedback() {
        ++feedback_count;
        previous_feedback = last_feedback;
        last_feedback = t;
        if (controller)
            window_feedback_at = t + window_early_s;
        double before = last_rise - t, after = reference_running ? next_rise - t : -never;
        phase_error = std::abs(before) <= std::abs(after) ? before : after;

        if (!controls.hold && reset_at == never && !down) {
            down = true;
            down_edge = t;
            if (up)
                start_reset();
            else
                start_cycle();
        }
        fb2 = !fb2;
        if (controller) {
            controller->set_fb2(fb2);
            apply(controller->outputs());
        }
    }

    // PFD CYCLE

    void start_cycle() {
        cycle_vctrl = filter_state.vctrl;
        delivered = 0;
        pumping = pump_on();
    }

    // A cycle whose pump was off at any time is dropped, so that only whole cycles look up the table
    void start_reset() {
        reset_at = t + pump.reset_s();
        reset_current = 0;
        // A side that stayed on for a whole reference period or more had an edge of the other clock missing (a
        // stopped clock or a slip). The PFD was saturated and the pump delivered its DC current, which stands.
        const double offset = down_edge - up_edge;
        // The first cycle after hold or cal finds the pump's nodes at rest and delivers that table's charge
        const bool first = from_rest;
        from_rest = false;
        const bool tabled = first ? pump.holds_rest(offset) : pump.holds(offset);
        if (pumping && pump_on() && (tabled || std::abs(offset) < 1 / fref)) {
            double target = first ? pump.rest_charge(controls.trim, cycle_vctrl, offset)
                                  : pump.charge(controls.trim, cycle_vctrl, offset);
            reset_current = (target - delivered) / pump.reset_s();
        }
    }

    void on_pfd_reset() {
        up = down = false;
        reset_at = never;
        reset_current = 0;
        pumping = false;
    }

    // PHASE WINDOW

    // The feedback clock is high for half its last period after each rising edge
    bool feedback_high() const {
        double half = previous_feedback > -never ? 0.5 * (last_feedback - previous_feedback) : 0.5 / fref;
        return t - last_feedback < half;
    }

    void on_window_reference() {
        window_reference_at = never;
        window_reference_flop = feedback_high();
        update_phase_window();
    }

    void on_window_feedback() {
        window_feedback_at = never;
        window_feedback_flop = reference_running && reference_level;
        update_phase_window();
    }

    void update_phase_window() {
        if (controls.hold)
            window_reference_flop = window_feedback_flop = false;
        bool inside = window_reference_flop && window_feedback_flop;
        if (inside == in_window)
            return;
        in_window = inside;
        if (controller) {
            controller->set_phase_window(inside);
            apply(controller->outputs());
        }
    }

    void on_pclk() {
        next_pclk = t + pclk_half;
        pclk = !pclk;
        if (pclk) {
            // The slave's pready and prdata for the cycle that this edge ends
            if (transfer.phase == Transfer::access && controller && controller->pready()) {
                transfer.read = controller->prdata();
                transfer.error = controller->pslverr();
                transfer.phase = Transfer::finished;
            } else if (transfer.phase == Transfer::setup) {
                transfer.phase = Transfer::setup_sampled;
            }
            if (controller)
                controller->set_pclk(true);
        } else {
            if (controller) {
                controller->set_pclk(false);
                switch (transfer.phase) {
                case Transfer::requested:
                    controller->set_apb(true, false, transfer.write, transfer.address, transfer.data);
                    transfer.phase = Transfer::setup;
                    break;
                case Transfer::setup_sampled:
                    controller->set_apb(true, true, transfer.write, transfer.address, transfer.data);
                    transfer.phase = Transfer::access;
                    break;
                case Transfer::finished:
                    controller->set_apb(false, false, false, 0, 0);
                    transfer.phase = Transfer::idle;
                    break;
                default:
                    break;
                }
            }
        }
        if (controller)
            apply(controller->outputs());
    }

    void update_window() {
        double v = filter_state.vctrl;
        bool high = v > (controls.inner ? in_high : out_high);
        bool low = v < (controls.inner ? in_low : out_low);
        if (high == window_high && low == window_low)
            return;
        window_high = high;
        window_low = low;
        if (controller) {
            controller->set_window(high, low);
            apply(controller->outputs());
        }
    }

    // CONTROLLER OUTPUTS

    void apply(const Controls& next) {
        if (next.band < 0 || next.band > 15 || next.trim < 0 || next.trim > 15)
            throw std::runtime_error("loop: band and trim must be 0 to 15");
        bool enable = next.en && !controls.en, disable = !next.en && controls.en;
        controls = next;
        if (!pump_on())
            pumping = false;
        if (controls.hold || controls.cal)
            from_rest = true;
        if (enable) {
            start_at = t + startup_s;
        } else if (disable) {
            running = false;
            start_at = never;
            feedback_phase = 0;
        }
        if (controls.hold) {
            on_pfd_reset();
            update_phase_window();
        }
    }

    // APB

    // An edge that set_pclk placed at this very instant would leave advance(next_pclk) with nothing to do, so the
    // run then goes on to the edge after it
    void advance_to_pclk() { advance(next_pclk > t ? next_pclk : t + pclk_half); }

    std::uint32_t transfer_now(bool write, std::uint8_t address, std::uint32_t data) {
        if (!controller)
            throw std::runtime_error("loop: APB needs the controller");
        double limit = t + 2 * apb_cycle_limit * pclk_half;
        while (transfer.phase != Transfer::idle) {
            if (t > limit)
                throw std::runtime_error("loop: APB bus still busy after " + std::to_string(apb_cycle_limit) +
                                         " pclk cycles");
            advance_to_pclk();
        }
        transfer = Transfer{};
        transfer.phase = Transfer::requested;
        transfer.write = write;
        transfer.address = address;
        transfer.data = data;
        limit = t + 2 * apb_cycle_limit * pclk_half;
        while (transfer.phase != Transfer::finished) {
            if (t > limit)
                throw std::runtime_error("loop: APB transfer to " + hex(address) + " got no pready in " +
                                         std::to_string(apb_cycle_limit) + " pclk cycles");
            advance_to_pclk();
        }
        if (!write && address == status_address)
            state = static_cast<int>(transfer.read & 0xF);
        return transfer.read;
    }

    Sample sample() const {
        return {t, filter_state.vctrl, phase_error, running ? frequency_at(filter_state.vctrl, t) : 0, temp_c,
                controls, state};
    }
};

// CONSTRUCTION

Loop::Loop(const Parameters& parameters, double temp_c, Control control)
    : engine_(std::make_unique<Engine>(parameters, temp_c, control)) {}

Loop::~Loop() = default;

// STIMULUS

void Loop::set_reference(double freq_hz) {
    Engine& e = *engine_;
    if (!(freq_hz >= 0))
        throw std::runtime_error("loop: the reference frequency must not be negative");
    if (freq_hz == 0) {
        e.reference_running = false;
        return;
    }
    e.reference_origin = e.reference_running ? e.next_rise : e.t;
    e.reference_index = 0;
    e.next_rise = e.reference_origin;
    e.fref = freq_hz;
    e.reference_running = true;
}

void Loop::shift_reference(double seconds) {
    Engine& e = *engine_;
    e.reference_origin += seconds;
    e.next_rise = e.reference_origin + e.reference_index / e.fref;
    while (e.next_rise < e.t)
        e.next_rise = e.reference_origin + ++e.reference_index / e.fref;
}

void Loop::set_reset(bool asserted) {
    Engine& e = *engine_;
    if (e.controller) {
        e.controller->set_reset(asserted);
        e.apply(e.controller->outputs());
    }
}

void Loop::apb_write(std::uint8_t address, std::uint32_t data) { engine_->transfer_now(true, address, data); }

std::uint32_t Loop::apb_read(std::uint8_t address) { return engine_->transfer_now(false, address, 0); }

bool Loop::apb_error() const { return engine_->transfer.error; }

void Loop::set_pclk(double freq_hz, double phase_s) {
    if (!(freq_hz > 0))
        throw std::runtime_error("loop: pclk must have a positive frequency");
    if (!(phase_s >= 0))
        throw std::runtime_error("loop: the pclk phase must not be negative");
    engine_->pclk_half = 0.5 / freq_hz;
    engine_->next_pclk = engine_->t + phase_s;
}

void Loop::run_for(double seconds) {
    if (!(seconds >= 0))
        throw std::runtime_error("loop: run_for needs a time that is not negative");
    engine_->advance(engine_->t + seconds);
}

bool Loop::run_until(const std::function<bool()>& condition, double timeout_s) {
    Engine& e = *engine_;
    double limit = e.t + timeout_s;
    while (!condition()) {
        if (e.t >= limit)
            return false;
        e.advance(std::min(limit, e.t + 2 * e.pclk_half));
    }
    return true;
}

void Loop::set_controls(const Controls& controls) {
    if (engine_->controller)
        throw std::runtime_error("loop: the controller drives its own outputs");
    engine_->apply(controls);
}

void Loop::preset(double vctrl, double phase_error_s, double c1_v) {
    Engine& e = *engine_;
    if (e.controller)
        throw std::runtime_error("loop: preset needs direct control");
    if (!e.controls.en)
        throw std::runtime_error("loop: preset needs en");
    double period = 1 / e.fref;
    if (std::abs(phase_error_s) >= 0.5 * period)
        throw std::runtime_error("loop: a preset phase error must be within half a reference period");

    e.filter_state = {vctrl, std::isnan(c1_v) ? vctrl : c1_v};
    e.running = true;
    e.start_at = never;

    // The feedback edge that falls phase_error_s before a reference edge, the first one after now
    double edge = e.next_rise - phase_error_s;
    while (edge <= e.t)
        edge += period;
    double rate = e.frequency_at(vctrl, e.t) * e.feedback_scale / divide_ratio;
    e.feedback_phase = 1 - (edge - e.t) * rate;
    e.update_window();
}

// PROBES

double Loop::time() const { return engine_->t; }
double Loop::vctrl() const { return engine_->filter_state.vctrl; }
int Loop::band() const { return engine_->controls.band; }
int Loop::trim() const { return engine_->controls.trim; }
bool Loop::en() const { return engine_->controls.en; }
bool Loop::hold() const { return engine_->controls.hold; }
bool Loop::cal() const { return engine_->controls.cal; }
bool Loop::inner() const { return engine_->controls.inner; }
bool Loop::vvar_fast() const { return engine_->controls.vvar_fast; }
bool Loop::locked() const { return engine_->controls.locked; }
bool Loop::fail() const { return engine_->controls.fail; }
bool Loop::window_high() const { return engine_->window_high; }
bool Loop::window_low() const { return engine_->window_low; }
bool Loop::in_phase_window() const { return engine_->in_window; }
int Loop::state() const { return engine_->state; }
double Loop::phase_error() const { return engine_->phase_error; }
double Loop::feedback_time() const { return engine_->last_feedback; }
double Loop::temperature() const { return engine_->temp_c; }
long Loop::feedback_edges() const { return engine_->feedback_count; }

double Loop::output_cycles() const { return engine_->output_whole + engine_->output_fraction; }

double Loop::output_frequency() const {
    const Engine& e = *engine_;
    return e.running ? e.frequency_at(e.filter_state.vctrl, e.t) : 0;
}

// OVERRIDES

void Loop::disable_pump(bool disabled) {
    engine_->pump_disabled = disabled;
    if (disabled)
        engine_->pumping = false;
}

void Loop::clamp_vctrl(double volts) {
    engine_->clamp = volts;
    engine_->filter_state.vctrl = volts;
    engine_->pumping = false;
}

void Loop::release_vctrl() { engine_->clamp.reset(); }

void Loop::stop_feedback(bool stopped) { engine_->feedback_stopped = stopped; }

void Loop::scale_feedback(double factor) {
    if (!(factor > 0))
        throw std::runtime_error("loop: the feedback scale must be positive");
    engine_->feedback_scale = factor;
}

void Loop::set_cal_source(double ohm) {
    if (!(ohm >= 0))
        throw std::runtime_error("loop: the calibration source resistance must not be negative");
    engine_->cal_ohm = ohm;
}

void Loop::set_temperature(double temp_c, double rate_c_per_s) {
    Engine& e = *engine_;
    if (!(rate_c_per_s >= 0))
        throw std::runtime_error("loop: the temperature rate must not be negative");
    e.oscillator.frequency(0, e.filter_state.vctrl, temp_c);  // the tables must cover it
    e.temp_c = e.temperature_at(e.t);
    if (rate_c_per_s == 0 || temp_c == e.temp_c) {
        e.temp_c = e.temp_target = temp_c;
        e.temp_rate = 0;
        e.ramp_end = never;
        return;
    }
    e.temp_target = temp_c;
    e.temp_rate = rate_c_per_s;
    e.ramp_start_t = e.t;
    e.ramp_start_c = e.temp_c;
    e.ramp_end = e.t + std::abs(temp_c - e.temp_c) / rate_c_per_s;
}

// TRACE

void Loop::set_trace(std::function<void(const Sample&)> hook) { engine_->trace = std::move(hook); }

}  // namespace timba::model
