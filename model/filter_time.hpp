#pragma once

#include "pump.hpp"

namespace timba::model {

// Voltages of the loop filter: vctrl on C2 (the plate with the measured capacitance on vctrl beside it), and the
// node between R and C1.
struct FilterState {
    double vctrl;  // V
    double v1;     // V, across C1
};

// The filter over an interval of constant input, in closed form. The pump drives current into vctrl, and a
// source (the cal gate and the ladder, or a clamp) may tie vctrl to a voltage through a resistance.
//   C2·dvctrl/dt = current - (vctrl - v1)/R - (vctrl - source)/resistance
//   C1·dv1/dt    = (vctrl - v1)/R
class FilterInterval {
public:
    FilterInterval(const Filter& filter, double current);                             // no source
    FilterInterval(const Filter& filter, double current, double source, double ohm);  // ohm 0 is an ideal source

    FilterState at(const FilterState& start, double seconds) const;

private:
    bool ideal_ = false;
    double source_ = 0;
    double tau_c1_ = 0;                      // R·C1, with an ideal source
    double a_[2][2] = {}, b_[2] = {};        // dx/dt = A·x + b
    double lambda_[2] = {};                  // eigenvalues of A, both real and distinct
    double projector_[2][2][2] = {};         // A = Σ λ_k·P_k
};

}  // namespace timba::model
