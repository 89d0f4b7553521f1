#include "controller.hpp"

#include "Vtimba_ctrl.h"
#include "verilated.h"

namespace timba::model {

struct Controller::Logic {
    VerilatedContext context;
    Vtimba_ctrl top{&context, "timba_ctrl"};
};

Controller::Controller() : logic_(std::make_unique<Logic>()) {
    auto& top = logic_->top;
    top.presetn = 0;
    top.ref2 = 0;
    top.fb2 = 0;
    top.pclk = 0;
    top.win_hi = 0;
    top.win_lo = 0;
    top.inwin = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
}

Controller::~Controller() {
    logic_->top.final();
}

void Controller::set_reset(bool asserted) {
    logic_->top.presetn = asserted ? 0 : 1;
    logic_->top.eval();
}

void Controller::set_ref2(bool level) {
    logic_->top.ref2 = level;
    logic_->top.eval();
}

void Controller::set_fb2(bool level) {
    logic_->top.fb2 = level;
    logic_->top.eval();
}

void Controller::set_pclk(bool level) {
    logic_->top.pclk = level;
    logic_->top.eval();
}

void Controller::set_window(bool high, bool low) {
    logic_->top.win_hi = high;
    logic_->top.win_lo = low;
    logic_->top.eval();
}

void Controller::set_phase_window(bool inside) {
    logic_->top.inwin = inside;
    logic_->top.eval();
}

void Controller::set_apb(bool select, bool enable, bool write, std::uint8_t address, std::uint32_t data) {
    auto& top = logic_->top;
    top.psel = select;
    top.penable = enable;
    top.pwrite = write;
    top.paddr = address;
    top.pwdata = data;
    top.eval();
}

Controls Controller::outputs() const {
    const auto& top = logic_->top;
    Controls controls;
    controls.en = top.en;
    controls.vvar_fast = top.vvar_fast;
    controls.hold = top.hold;
    controls.cal = top.cal;
    controls.inner = top.inner;
    controls.band = top.band & 0xF;
    controls.trim = top.trim & 0xF;
    controls.locked = top.locked;
    controls.fail = top.fail;
    return controls;
}

bool Controller::pready() const { return logic_->top.pready; }
bool Controller::pslverr() const { return logic_->top.pslverr; }
std::uint32_t Controller::prdata() const { return logic_->top.prdata; }

}  // namespace timba::model
