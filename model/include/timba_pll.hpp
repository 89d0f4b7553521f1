#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <string>

namespace timba {

// APB REGISTERS
constexpr unsigned ctrl_address = 0x00;
constexpr unsigned freq_address = 0x04;
constexpr unsigned manual_address = 0x08;
constexpr unsigned status_address = 0x0C;
constexpr unsigned events_address = 0x10;
constexpr unsigned count_address = 0x14;

// Controller outputs to the analog side, besides band and trim
struct PllControls {
    bool en;
    bool hold;
    bool cal;
    bool inner;
    bool vvar_fast;
};

// The Timba loop model at one corner with the Verilated timba_ctrl. Time starts at 0 with presetn asserted, the
// reference at 200 MHz and pclk at 50 MHz. Every error throws std::runtime_error.
class Pll {
public:
    explicit Pll(const std::string& corner_file);  // at the corner's own temperature
    Pll(const std::string& corner_file, double temp_c);
    ~Pll();
    Pll(Pll&&) noexcept;
    Pll& operator=(Pll&&) noexcept;

    // STIMULUS
    void set_temperature(double temp_c, double rate_c_per_s = 0);  // 0 steps at once, else ramps at this rate
    void set_reference(double freq_hz);      // 0 stops the reference at its low level
    void set_reset(bool asserted);           // presetn, low while asserted
    void set_pclk(double freq_hz, double phase_s = 0);  // the next edge falls phase_s from now

    // APB
    // A transfer runs the model through its pclk cycles, so time moves on by two cycles or more
    void write(unsigned address, std::uint32_t data);
    std::uint32_t read(unsigned address);
    bool slave_error() const;                // pslverr of the last transfer

    // TIME
    void run_for(double seconds);
    bool run_until(const std::function<bool()>& condition, double timeout_s);  // false on time-out
    double time() const;                     // s

    // PROBES
    double output_cycles() const;            // oscillator phase in cycles (not radians) since time 0
    double output_frequency() const;         // Hz, 0 while the oscillator is stopped
    double vctrl() const;                    // V
    double temperature() const;              // °C
    int band() const;
    int trim() const;
    PllControls controls() const;
    bool locked() const;
    bool fail() const;
    int state() const;                       // STATUS[3:0] of the latest read of STATUS, -1 before one

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace timba
