#include "oscillator.hpp"

#include <algorithm>
#include <cctype>
#include <iterator>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <stdexcept>
#include <string>

namespace timba::model {

namespace {

// Dense Gaussian elimination with partial pivoting; the systems here have a few dozen unknowns at most
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
    int n = static_cast<int>(b.size());
    for (int column = 0; column < n; ++column) {
        int pivot = column;
        for (int row = column + 1; row < n; ++row)
            if (std::abs(a[row][column]) > std::abs(a[pivot][column]))
                pivot = row;
        if (std::abs(a[pivot][column]) < 1e-300)
            throw std::runtime_error("spline: singular system");
        std::swap(a[pivot], a[column]);
        std::swap(b[pivot], b[column]);
        for (int row = column + 1; row < n; ++row) {
            double factor = a[row][column] / a[column][column];
            for (int k = column; k < n; ++k)
                a[row][k] -= factor * a[column][k];
            b[row] -= factor * b[column];
        }
    }
    std::vector<double> x(n);
    for (int row = n - 1; row >= 0; --row) {
        double sum = b[row];
        for (int k = row + 1; k < n; ++k)
            sum -= a[row][k] * x[k];
        x[row] = sum / a[row][row];
    }
    return x;
}

// "tuning_t27_band3" -> 27 and 3; false for any other shape
bool parse_tuning_key(const std::string& key, double& temp_c, int& band) {
    const std::string prefix = "tuning_t";
    if (key.compare(0, prefix.size(), prefix) != 0)
        return false;
    std::size_t at = prefix.size();
    int sign = 1;
    if (at < key.size() && key[at] == 'm') {
        sign = -1;
        ++at;
    }
    std::size_t digits = at;
    while (digits < key.size() && std::isdigit(static_cast<unsigned char>(key[digits])))
        ++digits;
    const std::string middle = "_band";
    if (digits == at || key.compare(digits, middle.size(), middle) != 0)
        return false;
    std::size_t band_at = digits + middle.size();
    std::size_t end = band_at;
    while (end < key.size() && std::isdigit(static_cast<unsigned char>(key[end])))
        ++end;
    if (end == band_at || end != key.size() || end - band_at > 3)
        return false;
    temp_c = sign * std::stod(key.substr(at, digits - at));
    band = std::stoi(key.substr(band_at));
    return true;
}

}  // namespace

// SPLINE

Spline::Spline(const std::vector<double>& x, const std::vector<double>& y) : x_(x), y_(y) {
    int n = static_cast<int>(x.size());
    if (n < 2 || y.size() != x.size())
        throw std::runtime_error("spline: needs at least two points and as many values as abscissas");
    for (int i = 1; i < n; ++i)
        if (!(x[i] > x[i - 1]))
            throw std::runtime_error("spline: abscissas must increase");

    std::vector<double> h(n - 1);
    for (int i = 0; i < n - 1; ++i)
        h[i] = x[i + 1] - x[i];

    // Second derivatives M at the knots
    std::vector<double> m(n, 0.0);
    if (n >= 3) {
        std::vector<std::vector<double>> a(n, std::vector<double>(n, 0.0));
        std::vector<double> b(n, 0.0);
        for (int i = 1; i < n - 1; ++i) {
            a[i][i - 1] = h[i - 1];
            a[i][i] = 2 * (h[i - 1] + h[i]);
            a[i][i + 1] = h[i];
            b[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1]);
        }
        if (n == 3) {
            // Not-a-knot on three points is the parabola through them
            a[0][0] = 1, a[0][1] = -1;
            a[2][1] = 1, a[2][2] = -1;
        } else {
            a[0][0] = h[1], a[0][1] = -(h[0] + h[1]), a[0][2] = h[0];
            a[n - 1][n - 3] = h[n - 2], a[n - 1][n - 2] = -(h[n - 3] + h[n - 2]), a[n - 1][n - 1] = h[n - 3];
        }
        m = solve(a, b);
    }

    b_.resize(n - 1), c_.resize(n - 1), d_.resize(n - 1);
    for (int i = 0; i < n - 1; ++i) {
        b_[i] = (y[i + 1] - y[i]) / h[i] - h[i] * (2 * m[i] + m[i + 1]) / 6;
        c_[i] = m[i] / 2;
        d_[i] = (m[i + 1] - m[i]) / (6 * h[i]);
    }
}

int Spline::segment(double x) const {
    auto upper = std::upper_bound(x_.begin(), x_.end(), x);
    int index = static_cast<int>(upper - x_.begin()) - 1;
    return std::clamp(index, 0, static_cast<int>(x_.size()) - 2);
}

double Spline::slope(double x) const {
    if (x_.empty())
        throw std::runtime_error("spline: empty");
    double at = std::clamp(x, x_.front(), x_.back());
    int i = segment(at);
    double h = at - x_[i];
    return b_[i] + 2 * c_[i] * h + 3 * d_[i] * h * h;
}

double Spline::operator()(double x) const {
    if (x_.empty())
        throw std::runtime_error("spline: empty");
    if (x < x_.front())
        return y_.front() + slope(x_.front()) * (x - x_.front());
    if (x > x_.back())
        return y_.back() + slope(x_.back()) * (x - x_.back());
    int i = segment(x);
    double h = x - x_[i];
    return y_[i] + h * (b_[i] + h * (c_[i] + h * d_[i]));
}

// TABLES

Oscillator::Oscillator(const Parameters& parameters) {
    grid_ = parameters.values("tuning_vctrl_v");
    if (grid_.size() < 2)
        throw std::runtime_error(parameters.where("tuning_vctrl_v") + ": tuning_vctrl_v needs two points or more");
    for (std::size_t i = 1; i < grid_.size(); ++i)
        if (!(grid_[i] > grid_[i - 1]))
            throw std::runtime_error(parameters.where("tuning_vctrl_v") + ": tuning_vctrl_v must increase");

    // Measured points by temperature and band
    std::map<double, std::map<int, std::vector<double>>> points;
    for (const auto& key : parameters.keys()) {
        if (key.compare(0, 7, "tuning_") != 0 || key == "tuning_vctrl_v")
            continue;
        double temp_c = 0;
        int band = 0;
        if (!parse_tuning_key(key, temp_c, band))
            throw std::runtime_error(parameters.where(key) + ": unknown tuning key " + key);
        const auto& frequencies = parameters.values(key);
        if (frequencies.size() != grid_.size())
            throw std::runtime_error(parameters.where(key) + ": " + key + " has " +
                                     std::to_string(frequencies.size()) + " points, the grid has " +
                                     std::to_string(grid_.size()));
        for (double f : frequencies)
            if (!(f > 0))
                throw std::runtime_error(parameters.where(key) + ": " + key + " holds a frequency that is not positive");
        points[temp_c][band] = frequencies;
        bands_ = std::max(bands_, band + 1);
    }
    if (points.empty())
        throw std::runtime_error("model parameters hold no tuning table (tuning_t<T>_band<k>)");

    // Reference: the temperature with the most bands, the one nearest 27 C among equals. A band that the reference
    // lacks has no table at any temperature, and asking for it throws.
    bool found = false;
    std::size_t most = 0;
    for (const auto& [temp_c, table] : points) {
        bool nearer = std::abs(temp_c - 27) < std::abs(reference_ - 27);
        if (!found || table.size() > most || (table.size() == most && nearer))
            reference_ = temp_c, most = table.size();
        found = true;
    }
    const auto& reference = points[reference_];
    tabled_.assign(bands_, false);
    for (const auto& entry : reference)
        tabled_[entry.first] = true;

    for (auto& [temp_c, table] : points) {
        Table built;
        built.measured.assign(bands_, false);
        std::vector<int> common;
        for (const auto& entry : table) {
            if (reference.count(entry.first) == 0)
                throw std::runtime_error("tuning table at " + temperature_tag(temp_c) + " holds band " +
                                         std::to_string(entry.first) + ", which the table at " +
                                         temperature_tag(reference_) + " lacks");
            built.measured[entry.first] = true;
            common.push_back(entry.first);
        }

        // Fill the bands that the reference holds and this temperature lacks, point by point in vctrl
        std::vector<std::vector<double>> frequencies(bands_);
        for (const auto& entry : reference) {
            int band = entry.first;
            if (built.measured[band])
                frequencies[band] = table.at(band);
            else
                frequencies[band].resize(grid_.size());
        }
        if (common.size() < reference.size()) {
            for (std::size_t j = 0; j < grid_.size(); ++j) {
                double sx = 0, sy = 0, sxx = 0, sxy = 0;
                int count = static_cast<int>(common.size());
                for (int band : common) {
                    double x = 1 / std::pow(reference.at(band)[j], 2);
                    double y = 1 / std::pow(table.at(band)[j], 2);
                    sx += x, sy += y, sxx += x * x, sxy += x * y;
                }
                double slope = 1, offset = (sy - sx) / count;
                double spread = sxx - sx * sx / count;
                if (count >= 2 && spread > 0) {
                    slope = (sxy - sx * sy / count) / spread;
                    offset = (sy - slope * sx) / count;
                }
                for (const auto& entry : reference) {
                    int band = entry.first;
                    if (built.measured[band])
                        continue;
                    double inverse = offset + slope / std::pow(entry.second[j], 2);
                    if (!(inverse > 0))
                        throw std::runtime_error("tuning fill at " + temperature_tag(temp_c) + " band " +
                                                 std::to_string(band) + " gives no frequency");
                    frequencies[band][j] = 1 / std::sqrt(inverse);
                }
            }
        }
        built.curves.resize(bands_);
        for (int band = 0; band < bands_; ++band)
            if (tabled_[band])
                built.curves[band] = Spline(grid_, frequencies[band]);
        tables_[temp_c] = std::move(built);
    }
}

bool Oscillator::has(int band) const {
    return band >= 0 && band < bands_ && tabled_[band];
}

int Oscillator::first_band() const {
    for (int band = 0; band < bands_; ++band)
        if (has(band))
            return band;
    throw std::runtime_error("oscillator: no band has a table");
}

std::vector<double> Oscillator::temperatures() const {
    std::vector<double> list;
    for (const auto& entry : tables_)
        list.push_back(entry.first);
    return list;
}

bool Oscillator::measured(int band, double temp_c) const {
    auto found = tables_.find(temp_c);
    if (found == tables_.end() || band < 0 || band >= bands_)
        return false;
    return found->second.measured[band];
}

// Linear in temperature between the two tables around temp_c
template <typename Function>
double Oscillator::across_temperature(double temp_c, Function function) const {
    const double tolerance = 1e-6;
    double low = tables_.begin()->first, high = tables_.rbegin()->first;
    if (temp_c < low - tolerance || temp_c > high + tolerance)
        throw std::runtime_error("oscillator: " + std::to_string(temp_c) + " C is outside the tables (" +
                                 std::to_string(low) + " to " + std::to_string(high) + " C)");
    auto upper = tables_.lower_bound(temp_c - tolerance);
    if (std::abs(upper->first - temp_c) <= tolerance)
        return function(upper->second);
    auto lower = std::prev(upper);
    double weight = (temp_c - lower->first) / (upper->first - lower->first);
    return (1 - weight) * function(lower->second) + weight * function(upper->second);
}

void Oscillator::check_band(int band) const {
    if (band < 0 || band >= bands_)
        throw std::runtime_error("oscillator: no band " + std::to_string(band));
    if (!has(band))
        throw std::runtime_error("oscillator: band " + std::to_string(band) + " has no tuning table");
}

double Oscillator::frequency(int band, double vctrl, double temp_c) const {
    check_band(band);
    return across_temperature(temp_c, [&](const Table& table) { return table.curves[band](vctrl); });
}

double Oscillator::gain(int band, double vctrl, double temp_c) const {
    check_band(band);
    return across_temperature(temp_c, [&](const Table& table) { return table.curves[band].slope(vctrl); });
}

double Oscillator::lock_voltage(int band, double freq_hz, double temp_c) const {
    const double none = std::numeric_limits<double>::quiet_NaN();
    auto error = [&](double v) { return frequency(band, v, temp_c) - freq_hz; };

    // First crossing on a fine scan of the grid, then bisection
    const int steps = 16 * static_cast<int>(grid_.size());
    double left = grid_.front(), left_error = error(left);
    if (left_error == 0)
        return left;
    for (int k = 1; k <= steps; ++k) {
        double right = grid_.front() + (grid_.back() - grid_.front()) * k / steps;
        double right_error = error(right);
        if (right_error == 0)
            return right;
        if ((left_error < 0) != (right_error < 0)) {
            for (int iteration = 0; iteration < 60; ++iteration) {
                double middle = 0.5 * (left + right), middle_error = error(middle);
                if ((middle_error < 0) == (left_error < 0))
                    left = middle, left_error = middle_error;
                else
                    right = middle;
            }
            return 0.5 * (left + right);
        }
        left = right, left_error = right_error;
    }
    return none;
}

}  // namespace timba::model
