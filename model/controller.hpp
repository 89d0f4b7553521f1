#pragma once

#include "loop.hpp"

#include <cstdint>
#include <memory>

namespace timba::model {

// The Verilated timba_ctrl. Every setter evaluates the logic at once, so that inputs that change at one instant
// are seen in the order that they are set.
class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    void set_reset(bool asserted);  // presetn low
    void set_ref2(bool level);
    void set_fb2(bool level);
    void set_pclk(bool level);
    void set_window(bool high, bool low);
    void set_phase_window(bool inside);
    void set_apb(bool select, bool enable, bool write, std::uint8_t address, std::uint32_t data);

    Controls outputs() const;
    bool pready() const;
    bool pslverr() const;
    std::uint32_t prdata() const;

private:
    struct Logic;
    std::unique_ptr<Logic> logic_;
};

}  // namespace timba::model
