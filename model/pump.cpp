#include "pump.hpp"

#include <algorithm>
#include <cmath>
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
    ratio_ = on_grid(parameters, "pump_gain_ratio", grid_.size());
    for (double ratio : ratio_)
        if (!(ratio > 0))
            throw std::runtime_error(parameters.where("pump_gain_ratio") + ": pump_gain_ratio must be positive");
    reset_s_ = positive(parameters, "pfd_reset_s");
    cal_path_ohm_ = positive(parameters, "cal_path_ohm");
}

double Pump::up(int trim, double vctrl) const {
    if (trim < 0 || trim >= trims())
        throw std::runtime_error("pump: no trim " + std::to_string(trim));
    return interpolate(grid_, up_[trim], vctrl);
}

double Pump::down(int trim, double vctrl) const {
    if (trim < 0 || trim >= trims())
        throw std::runtime_error("pump: no trim " + std::to_string(trim));
    return interpolate(grid_, down_[trim], vctrl);
}

double Pump::gain_ratio(double vctrl) const {
    return interpolate(grid_, ratio_, vctrl);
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
