#pragma once

#include "measure.hpp"

#include <string>
#include <vector>

namespace timba {

// WORST CASES AND MARGINS

double largest(const std::vector<double>& values);
double smallest(const std::vector<double>& values);
double divider_margin_pct(double fmax_hz, double highest_hz);

// TUNING PARAMETERS

// "t27", "tm40", "t125"
std::string temperature_tag(double temp_c);

// Codes from "all" (0 to 15) or a comma-separated list such as "0,8,15"
std::vector<int> band_list(const std::string& text);

// The vctrl points that every listed band shares, in V. A listed band that is missing, or a band whose
// points differ from the others by more than 0.1 mV, is an error.
std::vector<double> shared_grid(const TuningTable& table, const std::vector<int>& bands);

// Parameter lines "tuning_tT_bandK = f1 f2 ..." in Hz for every listed band, after shared_grid's checks
std::vector<std::string> tuning_lines(const TuningTable& table, const std::vector<int>& bands, double temp_c);

// Inner points of bands simulated at the grid's two ends only. 1/f^2 is linear in the tank's capacitance
// and the varactor adds the same capacitance in every band, so a band's 1/f^2 moves between its own two
// ends as the bands simulated on the whole grid do. Their shape is interpolated by band code between the
// nearest full bands on either side (or taken from the nearest one). Returns the codes it filled.
std::vector<int> fill_from_ends(TuningTable& table);

// CAPACITANCE ON VCTRL

// Charge into vctrl over the voltage it moved, while a ramp takes vctrl through at_v. The window of a
// pass is the whole oscillator periods (rising crossings of osc through zero) inside at_v +- half_span_v,
// so the current that the tank draws at its own frequency and harmonics cancels. vctrl must be monotonic
// in each pass and pass exactly `passes` times. The result is the mean over the passes, so a ramp up and
// back down cancels the lag of the varactor gates to first order.
double ramp_capacitance(const std::vector<double>& t, const std::vector<double>& vctrl,
                        const std::vector<double>& current, const std::vector<double>& osc, double at_v,
                        double half_span_v, int passes);

}  // namespace timba
