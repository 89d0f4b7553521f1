#pragma once

#include "params.hpp"

#include <map>
#include <vector>

namespace timba::model {

// Cubic spline with not-a-knot ends through increasing x. Beyond the ends it continues along the end tangent.
class Spline {
public:
    Spline() = default;
    Spline(const std::vector<double>& x, const std::vector<double>& y);

    double operator()(double x) const;
    double slope(double x) const;
    double front() const { return x_.front(); }
    double back() const { return x_.back(); }

private:
    std::vector<double> x_, y_, b_, c_, d_;  // y + b·h + c·h² + d·h³ on each interval
    int segment(double x) const;
};

// Tuning tables f(band, vctrl) at each temperature present. The temperature with the most bands is the reference;
// a band it lacks has no table (a loop bench measures one band). Bands missing at another temperature are filled from the
// tank's capacitance: 1/f² = L·(C_fixed + C_bank + C_var) is linear in capacitance, so at each vctrl point the
// missing temperature's 1/f² is fitted as a + b·(1/f² at the reference temperature) over the bands present at both.
class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    double frequency(int band, double vctrl, double temp_c) const;  // Hz
    double gain(int band, double vctrl, double temp_c) const;       // Hz/V
    double lock_voltage(int band, double freq_hz, double temp_c) const;  // V, NaN outside the grid

    int bands() const { return bands_; }                // highest band with a table, plus one
    bool has(int band) const;                           // the band has a table at every temperature
    int first_band() const;                             // the lowest band with a table
    const std::vector<double>& vctrl_grid() const { return grid_; }
    std::vector<double> temperatures() const;          // every temperature with a table, increasing
    double reference_temperature() const { return reference_; }  // the one with the most bands measured
    bool measured(int band, double temp_c) const;      // false where the band was filled

private:
    struct Table {
        std::vector<Spline> curves;     // by band
        std::vector<bool> measured;     // by band
    };
    std::vector<double> grid_;
    std::map<double, Table> tables_;    // by temperature, °C
    std::vector<bool> tabled_;          // by band, held by the reference and so at every temperature
    int bands_ = 0;
    double reference_ = 0;

    void check_band(int band) const;
    template <typename Function>
    double across_temperature(double temp_c, Function function) const;
};

}  // namespace timba::model
