#pragma once

#include "params.hpp"

#include <vector>

namespace timba::model {

// Charge of one PFD cycle into the loop filter over the mean DC current, by vctrl and phase offset. An offset is the
// feedback edge less the reference edge, so it is positive when up is the longer pulse.
struct ChargeTable {
    std::vector<double> grid, offsets;        // V, s
    std::vector<std::vector<double>> charge;  // s, by grid point, then offset

    bool holds(double offset_s) const { return offset_s >= offsets.front() && offset_s <= offsets.back(); }
    double at(double vctrl, double offset_s) const;  // throws beyond the offsets
};

// Reads pump_NAME_vctrl_v, pump_NAME_offset_s and pump_NAME_s_1 and on
ChargeTable read_charge_table(const Parameters& parameters, const std::string& name);

// Pump currents over trim and vctrl, and the charge of one PFD cycle as the pump delivers it, in a stream of pulses
// and in the first cycle after hold or calibration. All are interpolated linearly over their own vctrl grids and held
// at the grids' ends.
class Pump {
public:
    explicit Pump(const Parameters& parameters);

    double up(int trim, double vctrl) const;     // A
    double down(int trim, double vctrl) const;   // A
    double charge(int trim, double vctrl, double offset_s) const;       // C a cycle in a stream of pulses
    double rest_charge(int trim, double vctrl, double offset_s) const;  // C, the first cycle after hold or cal
    bool holds(double offset_s) const { return stream_.holds(offset_s); }
    bool holds_rest(double offset_s) const { return rest_.holds(offset_s); }
    double static_offset_s(double vctrl) const;  // s, where the cycle's charge first changes sign
    double gain_ratio(double vctrl) const;       // slope of the charge near the static offset over the DC current
    double gain(int trim, double vctrl) const;   // A/rad: gain ratio times the mean of up and down, over 2π
    double reset_s() const { return reset_s_; }
    double cal_path_ohm() const { return cal_path_ohm_; }
    int trims() const { return static_cast<int>(up_.size()); }

private:
    std::vector<double> grid_;
    std::vector<std::vector<double>> up_, down_;  // by trim, then grid point
    ChargeTable stream_, rest_;
    std::vector<double> static_offsets_, ratios_;  // by stream grid point
    double reset_s_ = 0, cal_path_ohm_ = 0;
    double reference_scale_ = 1;  // the bias block's iref_cp over the pump decks' reference

    void read_charge(const Parameters& parameters);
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
