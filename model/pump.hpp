#pragma once

#include "params.hpp"

#include <vector>

namespace timba::model {

// Pump currents over trim and vctrl, interpolated linearly over the pump grid and held at its ends.
class Pump {
public:
    explicit Pump(const Parameters& parameters);

    double up(int trim, double vctrl) const;     // A
    double down(int trim, double vctrl) const;   // A
    double gain_ratio(double vctrl) const;       // small-signal PFD and pump gain over the DC current
    double gain(int trim, double vctrl) const;   // A/rad: gain ratio times the mean of up and down, over 2π
    double reset_s() const { return reset_s_; }
    double cal_path_ohm() const { return cal_path_ohm_; }
    int trims() const { return static_cast<int>(up_.size()); }

private:
    std::vector<double> grid_;
    std::vector<std::vector<double>> up_, down_;  // by trim, then grid point
    std::vector<double> ratio_;
    double reset_s_ = 0, cal_path_ohm_ = 0;
};

struct Filter {
    double r;        // ohm, series with c1
    double c1;       // F
    double c2;       // F, the plate across, 0 where there is none
    double c_vctrl;  // F, measured on vctrl beside c2 (tank, pump, window monitor)
};

Filter filter_from(const Parameters& parameters, double vctrl);

// Linear interpolation over increasing x, held at the ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace timba::model
