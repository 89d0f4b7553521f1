#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace timba::model {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.empty() || x.size() != y.size())
        throw std::runtime_error("interpolate: grid and values differ in length or are empty");
    if (x.size() == 1 || at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    double weight = (at - x[i - 1]) / (x[i] - x[i - 1]);
    return (1 - weight) * y[i - 1] + weight * y[i];
}

namespace {

constexpr double gain_window_s = 10e-12;  // either side of the static offset

std::vector<double> on_grid(const Parameters& parameters, const std::string& key, std::size_t size) {
    const auto& list = parameters.values(key);
    if (list.size() != size)
        throw std::runtime_error(parameters.where(key) + ": " + key + " has " + std::to_string(list.size()) +
                                 " values, its grid has " + std::to_string(size));
    return list;
}

std::vector<double> increasing_grid(const Parameters& parameters, const std::string& key) {
    const auto& grid = parameters.values(key);
    for (std::size_t i = 1; i < grid.size(); ++i)
        if (!(grid[i] > grid[i - 1]))
            throw std::runtime_error(parameters.where(key) + ": " + key + " must increase");
    return grid;
}

std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
    return text;
}

double positive(const Parameters& parameters, const std::string& key) {
    double value = parameters.number(key);
    if (!(value > 0))
        throw std::runtime_error(parameters.where(key) + ": " + key + " must be positive");
    return value;
}

}  // namespace

// PUMP

Pump::Pump(const Parameters& parameters) {
    grid_ = increasing_grid(parameters, "pump_vctrl_v");
    for (int trim = 0; parameters.has("pump_up_trim" + std::to_string(trim) + "_a"); ++trim) {
        std::string tag = "trim" + std::to_string(trim) + "_a";
        up_.push_back(on_grid(parameters, "pump_up_" + tag, grid_.size()));
        down_.push_back(on_grid(parameters, "pump_dn_" + tag, grid_.size()));
    }
    if (up_.size() != 16)
        throw std::runtime_error("pump: expected pump_up_trim0_a to pump_up_trim15_a, found " +
                                 std::to_string(up_.size()) + " trims");
    if (parameters.has("pump_dn_trim16_a"))
        throw std::runtime_error(parameters.where("pump_dn_trim16_a") + ": pump_dn_trim16_a has no up current");
    for (int trim = 0; trim < 16; ++trim)
        for (std::size_t j = 0; j < grid_.size(); ++j)
            if (!(up_[trim][j] > 0) || !(down_[trim][j] > 0))
                throw std::runtime_error("pump: trim " + std::to_string(trim) + " has a current that is not positive");
    read_charge(parameters);
    reset_s_ = positive(parameters, "pfd_reset_s");

    // The pump decks run from an ideal reference, and every current of the pump is a multiple of it, so the
    // bias block's iref_cp at the corner scales them
    reference_scale_ = positive(parameters, "iref_cp_a") / positive(parameters, "pump_iref_a");
    cal_path_ohm_ = positive(parameters, "cal_path_ohm");
}

// CHARGE TABLES

ChargeTable read_charge_table(const Parameters& parameters, const std::string& name) {
    const std::string grid_key = "pump_" + name + "_vctrl_v", offset_key = "pump_" + name + "_offset_s",
                      prefix = "pump_" + name + "_s_";
    ChargeTable table;
    table.grid = increasing_grid(parameters, grid_key);
    table.offsets = increasing_grid(parameters, offset_key);
    if (table.offsets.size() < 5)
        throw std::runtime_error(parameters.where(offset_key) + ": " + offset_key + " has " +
                                 std::to_string(table.offsets.size()) + " offsets, at least 5 are needed");

    const std::size_t points = table.grid.size();
    for (std::size_t j = 1; j <= points; ++j) {
        std::string key = prefix + std::to_string(j);
        if (!parameters.has(key))
            throw std::runtime_error(parameters.where(grid_key) + ": " + grid_key + " has " + std::to_string(points) +
                                     " points, but " + key + " is missing");
        table.charge.push_back(on_grid(parameters, key, table.offsets.size()));
    }
    for (const std::string& key : parameters.keys()) {
        if (key.compare(0, prefix.size(), prefix) != 0)
            continue;
        bool known = false;
        for (std::size_t j = 1; j <= points; ++j)
            known = known || key == prefix + std::to_string(j);
        if (!known)
            throw std::runtime_error(parameters.where(key) + ": " + key + " has no point on " + grid_key +
                                     ", which has " + std::to_string(points));
    }
    return table;
}

double ChargeTable::at(double vctrl, double offset_s) const {
    if (!holds(offset_s))
        throw std::runtime_error("pump: offset " + picoseconds(offset_s) + " is outside the charge table, which spans " +
                                 picoseconds(offsets.front()) + " to " + picoseconds(offsets.back()));
    std::vector<double> at_points;
    for (const std::vector<double>& q : charge)
        at_points.push_back(interpolate(offsets, q, offset_s));
    return interpolate(grid, at_points, vctrl);
}

void Pump::read_charge(const Parameters& parameters) {
    if (parameters.has("pump_gain_ratio"))
        throw std::runtime_error(parameters.where("pump_gain_ratio") +
                                 ": pump_gain_ratio is obsolete, the pump now takes its charge table "
                                 "(pump_charge_vctrl_v, pump_charge_offset_s, pump_charge_s_1 and on)");
    stream_ = read_charge_table(parameters, "charge");
    rest_ = read_charge_table(parameters, "rest");

    // Static offset and gain
    for (std::size_t j = 0; j < stream_.grid.size(); ++j) {
        const std::vector<double>& q = stream_.charge[j];
        const std::vector<double>& offsets = stream_.offsets;
        const std::string where = parameters.where("pump_charge_s_" + std::to_string(j + 1));
        double zero = NAN;
        for (std::size_t i = 0; i < q.size() && std::isnan(zero); ++i) {
            if (q[i] == 0)
                zero = offsets[i];
            else if (i > 0 && (q[i - 1] < 0) != (q[i] < 0))
                zero = offsets[i - 1] + (offsets[i] - offsets[i - 1]) * q[i - 1] / (q[i - 1] - q[i]);
        }
        if (std::isnan(zero))
            throw std::runtime_error(where + ": the charge never changes sign, so the pump has no static offset");

        // A femtosecond of slack keeps the points at exactly 10 ps, which rounding can put just outside
        double sum_x = 0, sum_y = 0;
        std::vector<std::size_t> near;
        for (std::size_t i = 0; i < q.size(); ++i) {
            if (std::abs(offsets[i] - zero) <= gain_window_s + 1e-15) {
                near.push_back(i);
                sum_x += offsets[i];
                sum_y += q[i];
            }
        }
        if (near.size() < 3)
            throw std::runtime_error(where + ": the gain needs 3 offsets within " + picoseconds(gain_window_s) +
                                     " of the static offset at " + picoseconds(zero) + ", the table has " +
                                     std::to_string(near.size()));
        double mean_x = sum_x / near.size(), mean_y = sum_y / near.size(), sxy = 0, sxx = 0;
        for (std::size_t i : near) {
            sxy += (offsets[i] - mean_x) * (q[i] - mean_y);
            sxx += (offsets[i] - mean_x) * (offsets[i] - mean_x);
        }
        double ratio = sxy / sxx;
        if (!(ratio > 0))
            throw std::runtime_error(where + ": the charge does not rise with the offset near the static offset at " +
                                     picoseconds(zero));
        static_offsets_.push_back(zero);
        ratios_.push_back(ratio);
    }
}

double Pump::charge(int trim, double vctrl, double offset_s) const {
    return stream_.at(vctrl, offset_s) * 0.5 * (up(trim, vctrl) + down(trim, vctrl));
}

double Pump::rest_charge(int trim, double vctrl, double offset_s) const {
    return rest_.at(vctrl, offset_s) * 0.5 * (up(trim, vctrl) + down(trim, vctrl));
}

double Pump::static_offset_s(double vctrl) const {
    return interpolate(stream_.grid, static_offsets_, vctrl);
}

double Pump::up(int trim, double vctrl) const {
    if (trim < 0 || trim >= trims())
        throw std::runtime_error("pump: no trim " + std::to_string(trim));
    return reference_scale_ * interpolate(grid_, up_[trim], vctrl);
}

double Pump::down(int trim, double vctrl) const {
    if (trim < 0 || trim >= trims())
        throw std::runtime_error("pump: no trim " + std::to_string(trim));
    return reference_scale_ * interpolate(grid_, down_[trim], vctrl);
}

double Pump::gain_ratio(double vctrl) const {
    return interpolate(stream_.grid, ratios_, vctrl);
}

double Pump::gain(int trim, double vctrl) const {
    return gain_ratio(vctrl) * 0.5 * (up(trim, vctrl) + down(trim, vctrl)) / (2 * M_PI);
}

// FILTER

Filter filter_from(const Parameters& parameters, double vctrl) {
    Filter filter;
    filter.r = positive(parameters, "filter_r_ohm");
    filter.c1 = positive(parameters, "filter_c1_f");
    filter.c2 = parameters.number("filter_c2_f");
    if (!(filter.c2 >= 0))
        throw std::runtime_error(parameters.where("filter_c2_f") + ": filter_c2_f must not be negative");
    auto grid = increasing_grid(parameters, "vctrl_cap_vctrl_v");
    auto capacitance = on_grid(parameters, "vctrl_cap_f", grid.size());
    for (double c : capacitance)
        if (c < 0)
            throw std::runtime_error(parameters.where("vctrl_cap_f") + ": vctrl_cap_f must not be negative");
    filter.c_vctrl = interpolate(grid, capacitance, vctrl);
    return filter;
}

}  // namespace timba::model
