#include "timba_pll.hpp"

#include "loop.hpp"
#include "oscillator.hpp"
#include "params.hpp"

#include <cstdio>
#include <stdexcept>
#include <utility>

namespace timba {

namespace {

using model::Loop;
using model::Oscillator;
using model::Parameters;

// Reader errors already name the file and line, and the loop's name only the key
std::runtime_error located(const std::string& path, const std::exception& error) {
    std::string message = error.what();
    if (message.compare(0, path.size(), path) == 0)
        return std::runtime_error(message);
    return std::runtime_error(path + ": " + message);
}

std::uint8_t bus_address(unsigned address) {
    if (address > 0xFF) {
        char text[80];
        std::snprintf(text, sizeof text, "APB address 0x%X is beyond the 8-bit bus", address);
        throw std::runtime_error(text);
    }
    return static_cast<std::uint8_t>(address);
}

Parameters read_corner(const std::string& path) {
    return Parameters::read_files({path});
}

}  // namespace

struct Pll::Model {
    Parameters parameters;
    Loop loop;

    Model(const std::string& path, Parameters read, double temp_c) try
        : parameters(std::move(read)), loop(parameters, temp_c) {
    } catch (const std::exception& error) {
        throw located(path, error);
    }
};

// CONSTRUCTION

Pll::Pll(const std::string& corner_file) {
    Parameters parameters = read_corner(corner_file);
    double temp_c;
    try {
        temp_c = Oscillator(parameters).reference_temperature();
    } catch (const std::exception& error) {
        throw located(corner_file, error);
    }
    model_ = std::make_unique<Model>(corner_file, std::move(parameters), temp_c);
}

Pll::Pll(const std::string& corner_file, double temp_c)
    : model_(std::make_unique<Model>(corner_file, read_corner(corner_file), temp_c)) {}

Pll::~Pll() = default;
Pll::Pll(Pll&&) noexcept = default;
Pll& Pll::operator=(Pll&&) noexcept = default;

// STIMULUS

void Pll::set_temperature(double temp_c, double rate_c_per_s) { model_->loop.set_temperature(temp_c, rate_c_per_s); }
void Pll::set_reference(double freq_hz) { model_->loop.set_reference(freq_hz); }
void Pll::set_reset(bool asserted) { model_->loop.set_reset(asserted); }
void Pll::set_pclk(double freq_hz, double phase_s) { model_->loop.set_pclk(freq_hz, phase_s); }

// APB

void Pll::write(unsigned address, std::uint32_t data) { model_->loop.apb_write(bus_address(address), data); }
std::uint32_t Pll::read(unsigned address) { return model_->loop.apb_read(bus_address(address)); }
bool Pll::slave_error() const { return model_->loop.apb_error(); }

// TIME

void Pll::run_for(double seconds) { model_->loop.run_for(seconds); }

bool Pll::run_until(const std::function<bool()>& condition, double timeout_s) {
    if (!condition)
        throw std::runtime_error("run_until needs a condition");
    if (!(timeout_s >= 0))
        throw std::runtime_error("run_until needs a time-out that is not negative");
    return model_->loop.run_until(condition, timeout_s);
}

double Pll::time() const { return model_->loop.time(); }

// PROBES

double Pll::output_cycles() const { return model_->loop.output_cycles(); }
double Pll::output_frequency() const { return model_->loop.output_frequency(); }
double Pll::vctrl() const { return model_->loop.vctrl(); }
double Pll::temperature() const { return model_->loop.temperature(); }
int Pll::band() const { return model_->loop.band(); }
int Pll::trim() const { return model_->loop.trim(); }
bool Pll::locked() const { return model_->loop.locked(); }
bool Pll::fail() const { return model_->loop.fail(); }
int Pll::state() const { return model_->loop.state(); }

PllControls Pll::controls() const {
    const Loop& loop = model_->loop;
    return {loop.en(), loop.hold(), loop.cal(), loop.inner(), loop.vvar_fast()};
}

}  // namespace timba
