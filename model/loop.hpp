#pragma once

#include "params.hpp"

#include <cstdint>
#include <functional>
#include <limits>
#include <memory>

namespace timba::model {

// Controller outputs, as timba_ctrl drives them or as a test sets them directly
struct Controls {
    bool en = false;
    bool vvar_fast = true;
    bool hold = true;
    bool cal = true;
    bool inner = true;
    int band = 0;
    int trim = 0;
    bool locked = false;
    bool fail = false;
};

// One reference cycle of the loop, given to the trace hook at each reference rising edge
struct Sample {
    double time;         // s
    double vctrl;        // V
    double phase_error;  // s, latest, reference edge minus feedback edge
    double frequency;    // Hz, oscillator
    double temp_c;
    Controls controls;
    int state;           // STATUS[3:0] of the latest APB read of STATUS, -1 before one
};

enum class Control {
    logic,   // Verilated timba_ctrl drives the analog side
    direct,  // the caller drives the controller outputs with set_controls
};

// Event-driven loop: reference, PFD and pump, filter in closed form, oscillator and divider, window monitor, phase
// window and the controller. Simulated time starts at 0 with the filter discharged, the controller in reset and the
// reference running at 200 MHz.
class Loop {
public:
    Loop(const Parameters& parameters, double temp_c, Control control = Control::logic);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // STIMULUS
    void set_reference(double freq_hz);  // 0 stops the reference at its low level
    void shift_reference(double seconds);  // later edges move by this much, negative is earlier
    void set_reset(bool asserted);         // presetn, low while asserted
    void apb_write(std::uint8_t address, std::uint32_t data);  // runs the model through the transfer
    std::uint32_t apb_read(std::uint8_t address);
    bool apb_error() const;                // pslverr of the last transfer
    void set_pclk(double freq_hz, double phase_s);
    void run_for(double seconds);
    bool run_until(const std::function<bool()>& condition, double timeout_s);  // false on time-out

    // Direct control only
    void set_controls(const Controls& controls);
    // Filter at vctrl, oscillator running, feedback aligned; C1 at c1_v when it is given, else at vctrl
    void preset(double vctrl, double phase_error_s, double c1_v = std::numeric_limits<double>::quiet_NaN());

    // PROBES
    double time() const;
    double vctrl() const;
    int band() const;
    int trim() const;
    bool en() const;
    bool hold() const;
    bool cal() const;
    bool inner() const;
    bool vvar_fast() const;
    bool locked() const;
    bool fail() const;
    bool window_high() const;
    bool window_low() const;
    bool in_phase_window() const;     // the phase window's output to the controller
    int state() const;                // STATUS[3:0] of the latest APB read of STATUS, -1 before one
    double phase_error() const;       // s, reference edge minus feedback edge, latest feedback edge
    double feedback_time() const;     // s, latest feedback edge
    double output_frequency() const;  // Hz, oscillator, 0 while stopped
    double output_cycles() const;     // oscillator phase in cycles since time 0, held while stopped
    double temperature() const;       // °C
    long feedback_edges() const;

    // OVERRIDES FOR TEST CASES
    void disable_pump(bool disabled);
    void clamp_vctrl(double volts);   // holds vctrl at this voltage until released
    void release_vctrl();
    void stop_feedback(bool stopped);
    void scale_feedback(double factor);        // 1.01 runs the divider input 1% fast
    void set_cal_source(double ohm);           // 0 is an ideal source, the default is the measured cal_path_ohm
    void set_temperature(double temp_c, double rate_c_per_s = 0);  // 0 steps at once, else ramps at this rate

    // TRACE
    void set_trace(std::function<void(const Sample&)> hook);  // at each reference rising edge, empty to stop

private:
    struct Engine;
    std::unique_ptr<Engine> engine_;
};

}  // namespace timba::model
