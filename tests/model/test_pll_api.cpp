#include "timba_pll.hpp"
#include "check.hpp"

#include <cstdint>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

namespace {

constexpr double output_hz = 6.4e9;
constexpr double lock_timeout_s = 40e-6;

std::string corner(const std::string& name) {
    return cases + "/../../model/params/" + name + ".txt";
}

// Reset released, FREQ and CTRL.enable written as the register map gives them
bool lock(timba::Pll& pll) {
    pll.set_reference(output_hz / 32);
    pll.run_for(100e-9);
    pll.set_reset(false);
    pll.run_for(100e-9);
    pll.write(timba::freq_address, 6400);
    pll.write(timba::ctrl_address, 1);
    return pll.run_until([&] { return pll.locked() || pll.fail(); }, lock_timeout_s) && pll.locked();
}

// LOADING

void corner_temperatures() {
    CHECK_NEAR(timba::Pll(corner("tt")).temperature(), 27, 1e-12);
    CHECK_NEAR(timba::Pll(corner("ss")).temperature(), 125, 1e-12);
    CHECK_NEAR(timba::Pll(corner("ff")).temperature(), -40, 1e-12);
    CHECK_NEAR(timba::Pll(corner("tt"), 80).temperature(), 80, 1e-12);
}

void refused_files() {
    CHECK_THROWS(timba::Pll(input("corner_bad_version.txt")),
                 "corner_bad_version.txt:1: first line must be 'timba-params 1'");
    CHECK_THROWS(timba::Pll(input("corner_no_filter.txt")),
                 "corner_no_filter.txt: model parameter filter_r_ohm is missing");
    CHECK_THROWS(timba::Pll(input("no_such_corner.txt")), "no_such_corner.txt: cannot be read");
    CHECK_THROWS(timba::Pll(corner("tt"), 150), "outside the tables");
}

// RESET STATE

void before_enable() {
    timba::Pll pll(corner("tt"));
    pll.run_for(1e-6);
    CHECK(pll.time() >= 1e-6);
    CHECK(pll.output_cycles() == 0);
    CHECK(pll.output_frequency() == 0);
    CHECK(!pll.locked() && !pll.fail());
    CHECK(pll.state() == -1);
    timba::PllControls controls = pll.controls();
    CHECK(!controls.en && controls.hold && controls.cal && controls.inner && controls.vvar_fast);

    pll.set_reset(false);
    pll.run_for(100e-9);
    CHECK(pll.read(timba::freq_address) == 6400);
    CHECK((pll.read(timba::status_address) & 0xF) == 0);
    CHECK(pll.state() == 0);
}

void bus_errors() {
    timba::Pll pll(corner("tt"));
    pll.set_reset(false);
    pll.run_for(100e-9);
    pll.write(timba::manual_address, 0x5A);
    CHECK(!pll.slave_error());
    CHECK(pll.read(timba::manual_address) == 0x5A);
    pll.read(0x20);
    CHECK(pll.slave_error());
    pll.read(timba::count_address);
    CHECK(!pll.slave_error());
    CHECK_THROWS(pll.write(0x100, 0), "APB address 0x100 is beyond the 8-bit bus");
    CHECK_THROWS(pll.run_for(-1e-9), "not negative");
    CHECK_THROWS(pll.run_until([] { return false; }, -1), "not negative");

    double start = pll.time();
    CHECK(!pll.run_until([] { return false; }, 1e-6));
    CHECK_NEAR(pll.time() - start, 1e-6, 1e-12);

    CHECK_THROWS(pll.set_pclk(10e6, -1e-9), "must not be negative");

    // A read that follows another takes three pclk cycles
    pll.read(timba::freq_address);
    start = pll.time();
    pll.read(timba::freq_address);
    CHECK_NEAR(pll.time() - start, 60e-9, 1e-12);
    pll.set_pclk(10e6);
    CHECK(pll.read(timba::freq_address) == 6400);
    start = pll.time();
    CHECK(pll.read(timba::freq_address) == 6400);
    CHECK_NEAR(pll.time() - start, 300e-9, 1e-12);

    timba::Pll moved = std::move(pll);
    CHECK(moved.read(timba::manual_address) == 0x5A);
}

// LOCK AT EACH CORNER

void lock_at(const std::string& name) {
    timba::Pll pll(corner(name));
    CHECK(lock(pll));
    double enabled_s = 0.2e-6;
    CHECK(pll.time() - enabled_s > 12e-6 && pll.time() - enabled_s < 32e-6);

    // Registers
    // STATUS crosses into pclk through two flops, and its state field can show LOCKED one ref/2 cycle before
    // its locked bit, so it is read 100 ns after the pin.
    pll.run_for(100e-9);
    std::uint32_t status = pll.read(timba::status_address);
    CHECK(!pll.slave_error());
    CHECK((status & 0xF) == 6);
    CHECK(pll.state() == 6);
    CHECK(static_cast<int>((status >> 4) & 0xF) == pll.band());
    CHECK(static_cast<int>((status >> 8) & 0xF) == pll.trim());
    CHECK(((status >> 12) & 1) == 1);
    CHECK(((status >> 14) & 1) == 0);
    CHECK(pll.read(timba::freq_address) == 6400);
    CHECK(pll.read(timba::ctrl_address) == 1);

    // Controls and flags
    timba::PllControls controls = pll.controls();
    CHECK(controls.en && !controls.hold && !controls.cal && !controls.inner && !controls.vvar_fast);
    CHECK(pll.locked() && !pll.fail());
    CHECK(pll.vctrl() > 0.33 && pll.vctrl() < 0.82);
    CHECK_NEAR(pll.output_frequency(), output_hz, 1e-3 * output_hz);

    // Output phase against the frequency
    // The pump's pulses move the frequency for a few hundred ps each reference cycle, so the frequency is
    // sampled at 5 ps to integrate it. The mean over 1 µs must be the reference times 32.
    const double step_s = 5e-12;
    const int steps = 4000;
    double start_cycles = pll.output_cycles(), start_s = pll.time();
    double integral = 0, previous = pll.output_frequency();
    for (int k = 0; k < steps; ++k) {
        pll.run_for(step_s);
        double frequency = pll.output_frequency();
        integral += 0.5 * (previous + frequency) * step_s;
        previous = frequency;
    }
    CHECK_NEAR(pll.time() - start_s, steps * step_s, 1e-15);
    CHECK_NEAR(pll.output_cycles() - start_cycles, integral, 1e-5);

    start_cycles = pll.output_cycles();
    start_s = pll.time();
    pll.run_for(1e-6);
    CHECK_NEAR((pll.output_cycles() - start_cycles) / (pll.time() - start_s), output_hz, 10e-6 * output_hz);
    CHECK(pll.locked());
}

void lock_tt() { lock_at("tt"); }
void lock_ss() { lock_at("ss"); }
void lock_ff() { lock_at("ff"); }

// TEMPERATURE AND ENABLE

void temperature_ramp() {
    timba::Pll pll(corner("tt"));
    CHECK(lock(pll));
    pll.set_temperature(60, 8.25e6);
    pll.run_for(4.5e-6);
    CHECK_NEAR(pll.temperature(), 60, 1e-9);
    pll.run_for(1e-6);
    CHECK(pll.locked() && !pll.fail());
}

void enable_cleared() {
    timba::Pll pll(corner("tt"));
    CHECK(lock(pll));
    pll.write(timba::ctrl_address, 0);
    pll.run_for(1e-6);
    CHECK(!pll.controls().en && !pll.locked());
    CHECK(pll.output_frequency() == 0);
    double held = pll.output_cycles();
    CHECK(held > 0);
    pll.run_for(1e-6);
    CHECK(pll.output_cycles() == held);
    CHECK((pll.read(timba::status_address) & 0xF) == 0);
}

// REFERENCE LOST

void reference_stopped() {
    timba::Pll pll(corner("tt"));
    CHECK(lock(pll));
    pll.set_reference(0);
    CHECK(pll.run_until([&] { return !pll.locked(); }, 2e-6));
    CHECK(((pll.read(timba::status_address) >> 16) & 1) == 1);
}

const std::vector<TestCase> tests{
    {"corner_temperatures", corner_temperatures},
    {"refused_files", refused_files},
    {"before_enable", before_enable},
    {"bus_errors", bus_errors},
    {"lock_tt", lock_tt},
    {"lock_ss", lock_ss},
    {"lock_ff", lock_ff},
    {"temperature_ramp", temperature_ramp},
    {"enable_cleared", enable_cleared},
    {"reference_stopped", reference_stopped},
};

}  // namespace

int main(int argc, char** argv) {
    return run_tests_in(argc, argv, tests);
}
