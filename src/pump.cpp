#include "pump.hpp"

#include <algorithm>
#include <fstream>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace timba {

namespace {

[[noreturn]] void fail(const std::string& message) {
    throw std::runtime_error(message);
}

const double pi = 3.14159265358979323846;

void check_pairs(const std::vector<double>& x, const std::vector<double>& y, std::size_t least) {
    if (x.size() != y.size())
        fail("x and y differ in length");
    if (x.size() < least)
        fail("fewer than " + std::to_string(least) + " points");
    for (std::size_t k = 0; k < x.size(); ++k)
        if (!std::isfinite(x[k]) || !std::isfinite(y[k]))
            fail("a point is not a finite number");
}

}  // namespace

// GAIN NEAR LOCK

std::vector<double> cycle_means(const std::vector<double>& t, const std::vector<double>& v, double first, double period,
                                int cycles) {
    if (!(period > 0.0) || cycles < 1)
        fail("cycle windows need a positive period and at least one cycle");
    if (t.size() != v.size() || t.empty())
        fail("time and value differ in length or are empty");
    double start = first - period / 2.0, end = first + (cycles - 0.5) * period;
    if (t.front() > start || t.back() < end)
        fail("the waveform does not cover every cycle");
    std::vector<double> means;
    for (int k = 0; k < cycles; ++k) {
        double from = first + (k - 0.5) * period;
        means.push_back(average(t, v, from, from + period));
    }
    return means;
}

std::vector<double> cycle_charges(const std::vector<double>& t, const std::vector<double>& current, double first,
                                  double period, int cycles) {
    std::vector<double> charges = cycle_means(t, current, first, period, cycles);
    for (double& charge : charges)
        charge *= period;
    return charges;
}

double line_slope(const std::vector<double>& x, const std::vector<double>& y) {
    check_pairs(x, y, 2);
    double x_mean = 0.0, y_mean = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        x_mean += x[k];
        y_mean += y[k];
    }
    x_mean /= x.size();
    y_mean /= y.size();
    double sxy = 0.0, sxx = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxy += (x[k] - x_mean) * (y[k] - y_mean);
        sxx += (x[k] - x_mean) * (x[k] - x_mean);
    }
    if (!(sxx > 0.0))
        fail("every x is the same");
    return sxy / sxx;
}

std::vector<double> window_slopes(const std::vector<double>& x, const std::vector<double>& y, int points) {
    if (points < 2)
        fail("a window needs at least 2 points");
    check_pairs(x, y, static_cast<std::size_t>(points));
    std::vector<double> slopes;
    for (std::size_t k = 0; k + points <= x.size(); ++k)
        slopes.push_back(line_slope(std::vector<double>(x.begin() + k, x.begin() + k + points),
                                    std::vector<double>(y.begin() + k, y.begin() + k + points)));
    return slopes;
}

std::vector<double> window_means(const std::vector<double>& y, int points) {
    if (points < 1 || y.size() < static_cast<std::size_t>(points))
        fail("a window needs at least one point and no more than there are");
    std::vector<double> means;
    for (std::size_t k = 0; k + points <= y.size(); ++k) {
        double sum = 0.0;
        for (std::size_t j = k; j < k + points; ++j)
            sum += y[j];
        means.push_back(sum / points);
    }
    return means;
}

double zero_crossing(const std::vector<double>& x, const std::vector<double>& y) {
    check_pairs(x, y, 2);
    for (std::size_t k = 0; k < x.size(); ++k) {
        if (y[k] == 0.0)
            return x[k];
        if (k > 0 && (y[k - 1] < 0.0) != (y[k] < 0.0))
            return x[k - 1] - y[k - 1] * (x[k] - x[k - 1]) / (y[k] - y[k - 1]);
    }
    fail("y never changes sign");
}

double pulse_width(const std::vector<double>& t, const std::vector<double>& v, double level, double from) {
    std::vector<double> rising = crossings(t, v, level, Edge::rising);
    std::vector<double> falling = crossings(t, v, level, Edge::falling);
    auto start = std::lower_bound(rising.begin(), rising.end(), from);
    if (start == rising.end())
        fail("no rising edge after the start");
    auto end = std::upper_bound(falling.begin(), falling.end(), *start);
    if (end == falling.end())
        fail("the pulse does not end");
    return *end - *start;
}

GainFigures pump_gain(const std::vector<double>& offsets, const std::vector<double>& charges, double dc_current,
                      int window_points, double lock_half_width) {
    if (!(dc_current > 0.0))
        fail("the DC pump current must be positive");
    check_pairs(offsets, charges, 2);
    for (std::size_t k = 1; k < offsets.size(); ++k)
        if (!(offsets[k] > offsets[k - 1]))
            fail("offsets must increase");

    GainFigures figures;
    figures.static_offset_s = zero_crossing(offsets, charges);

    std::vector<double> near_x, near_y;
    for (std::size_t k = 0; k < offsets.size(); ++k)
        if (std::abs(offsets[k] - figures.static_offset_s) <= lock_half_width) {
            near_x.push_back(offsets[k]);
            near_y.push_back(charges[k]);
        }
    if (near_x.size() < 3)
        fail("fewer than 3 points within the lock window");
    figures.lock_ratio = line_slope(near_x, near_y) / dc_current;

    std::vector<double> slopes = window_slopes(offsets, charges, window_points);
    auto [least, greatest] = std::minmax_element(slopes.begin(), slopes.end());
    figures.least_ratio = *least / dc_current;
    figures.greatest_ratio = *greatest / dc_current;
    return figures;
}

// CHARGE TABLE ON THE FILTER

std::vector<PulseCharge> read_pulses(const std::string& path, const std::string& tag) {
    std::ifstream file(path);
    if (!file)
        fail("cannot read " + path);
    std::vector<PulseCharge> pulses;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty() || fields[0] != tag)
            continue;
        std::string where = path + ":" + std::to_string(number);
        if (fields.size() != 4)
            fail(where + ": a " + tag + " line needs an offset, a charge and a vctrl");
        double values[3];
        for (int k = 0; k < 3; ++k) {
            char* end = nullptr;
            values[k] = std::strtod(fields[k + 1].c_str(), &end);
            if (end == fields[k + 1].c_str() || *end != '\0' || !std::isfinite(values[k]))
                fail(where + ": '" + fields[k + 1] + "' is not a number");
        }
        pulses.push_back({values[0], values[1], values[2]});
    }
    if (pulses.empty())
        fail(path + " holds no " + tag + " line");
    return pulses;
}

namespace {

// Offset and charge pairs in increasing offset, none twice
ChargeTable sorted_table(std::vector<std::pair<double, double>> points) {
    std::sort(points.begin(), points.end());
    ChargeTable table;
    for (const auto& [offset, charge] : points) {
        if (!table.offsets.empty() && !(offset > table.offsets.back()))
            fail("two pulses share the offset " + std::to_string(offset * 1e12) + " ps");
        table.offsets.push_back(offset);
        table.charges.push_back(charge);
    }
    return table;
}

}  // namespace

ChargeTable pulse_table(const std::vector<PulseCharge>& pulses) {
    std::vector<std::pair<double, double>> points;
    for (const PulseCharge& pulse : pulses)
        points.emplace_back(pulse.offset, pulse.charge);
    return sorted_table(points);
}

ChargeTable merge_charges(const ChargeTable& slide, const ChargeTable& pulses) {
    check_pairs(slide.offsets, slide.charges, 2);
    check_pairs(pulses.offsets, pulses.charges, 1);
    for (std::size_t k = 1; k < slide.offsets.size(); ++k)
        if (!(slide.offsets[k] > slide.offsets[k - 1]))
            fail("the slide's offsets must increase");
    std::vector<std::pair<double, double>> points;
    for (std::size_t k = 0; k < slide.offsets.size(); ++k)
        points.emplace_back(slide.offsets[k], slide.charges[k]);
    for (std::size_t k = 0; k < pulses.offsets.size(); ++k)
        if (pulses.offsets[k] < slide.offsets.front() || pulses.offsets[k] > slide.offsets.back())
            points.emplace_back(pulses.offsets[k], pulses.charges[k]);
    return sorted_table(points);
}

ChargeTable with_saturation(const ChargeTable& table, double period, double up, double down) {
    check_pairs(table.offsets, table.charges, 1);
    if (!(period > 0.0) || !(up > 0.0) || !(down > 0.0))
        fail("saturation needs a positive period and positive DC currents");
    if (table.offsets.front() <= -period || table.offsets.back() >= period)
        fail("the table already reaches a whole period");
    ChargeTable saturated{{-period}, {-down * period}};
    saturated.offsets.insert(saturated.offsets.end(), table.offsets.begin(), table.offsets.end());
    saturated.charges.insert(saturated.charges.end(), table.charges.begin(), table.charges.end());
    saturated.offsets.push_back(period);
    saturated.charges.push_back(up * period);
    return saturated;
}

// MEMORY

namespace {

// Offsets printed by ngspice carry six digits, so a match is within a millionth or a femtosecond
bool same_offset(double a, double b) {
    return std::abs(a - b) <= 1e-15 + 1e-6 * std::max(std::abs(a), std::abs(b));
}

std::string picoseconds(double offset) {
    char text[40];
    std::snprintf(text, sizeof text, "%g ps", offset * 1e12);
    return text;
}

}  // namespace

std::vector<MemoryPoint> pump_memory(const ChargeTable& slide, const std::vector<double>& slide_vctrl,
                                     const std::vector<PulseCharge>& rest, const std::vector<double>& offsets) {
    check_pairs(slide.offsets, slide.charges, 1);
    check_pairs(slide.offsets, slide_vctrl, 1);
    if (offsets.empty())
        fail("no offset to judge the memory at");
    std::vector<MemoryPoint> points;
    for (double offset : offsets) {
        MemoryPoint point{offset, 0.0, 0.0, 0.0, 0.0, 0.0};
        int found = 0;
        for (std::size_t k = 0; k < slide.offsets.size(); ++k)
            if (same_offset(slide.offsets[k], offset)) {
                point.slide_charge = slide.charges[k];
                point.slide_vctrl = slide_vctrl[k];
                ++found;
            }
        if (found != 1)
            fail("the slide has no cycle at " + picoseconds(offset));
        found = 0;
        for (const PulseCharge& pulse : rest)
            if (same_offset(pulse.offset, offset)) {
                point.rest_charge = pulse.charge;
                point.rest_vctrl = pulse.vctrl;
                ++found;
            }
        if (found == 0)
            fail("no pulse from rest at " + picoseconds(offset));
        if (found > 1)
            fail("two pulses from rest at " + picoseconds(offset));
        if (point.slide_charge == 0.0)
            fail("the slide's charge at " + picoseconds(offset) + " is zero");
        point.difference_pct = 100.0 * (point.rest_charge - point.slide_charge) / point.slide_charge;
        points.push_back(point);
    }
    return points;
}

double memory_pct(const std::vector<MemoryPoint>& points) {
    if (points.empty())
        fail("no memory point");
    double largest = 0.0;
    for (const MemoryPoint& point : points)
        largest = std::max(largest, std::abs(point.difference_pct));
    return largest;
}

// REFERENCE SPUR

double fourier_amplitude(const std::vector<double>& t, const std::vector<double>& v, double frequency, double from,
                         int cycles) {
    if (!(frequency > 0.0) || cycles < 1)
        fail("the Fourier amplitude needs a positive frequency and at least one cycle");
    if (t.size() != v.size() || t.size() < 2)
        fail("time and value differ in length or have under 2 samples");
    double to = from + cycles / frequency;
    if (t.front() > from || t.back() < to)
        fail("the waveform does not cover the window");

    // Samples inside the window, with both ends interpolated
    std::vector<double> times{from}, values;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] > from && t[k] < to)
            times.push_back(t[k]);
    times.push_back(to);
    for (double time : times) {
        auto upper = std::lower_bound(t.begin(), t.end(), time);
        std::size_t k = static_cast<std::size_t>(upper - t.begin());
        if (k == 0 || t[k] == time)
            values.push_back(v[k]);
        else
            values.push_back(v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]));
    }

    // Least squares of v on 1, t, cos and sin together, each sample weighted by its share of the
    // window, because a straight line fitted alone would take part of the sine with it.
    const int size = 4;
    double normal[size][size + 1] = {};
    for (std::size_t k = 0; k < times.size(); ++k) {
        double before = k > 0 ? times[k] - times[k - 1] : 0.0;
        double after = k + 1 < times.size() ? times[k + 1] - times[k] : 0.0;
        double weight = (before + after) / 2.0;
        double angle = 2.0 * pi * frequency * (times[k] - from);
        double basis[size] = {1.0, (times[k] - from) / (to - from), std::cos(angle), std::sin(angle)};
        for (int row = 0; row < size; ++row) {
            for (int column = 0; column < size; ++column)
                normal[row][column] += weight * basis[row] * basis[column];
            normal[row][size] += weight * basis[row] * values[k];
        }
    }
    for (int pivot = 0; pivot < size; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < size; ++row)
            if (std::abs(normal[row][pivot]) > std::abs(normal[best][pivot]))
                best = row;
        if (!(std::abs(normal[best][pivot]) > 0.0))
            fail("the window has too few samples for the Fourier fit");
        for (int column = 0; column <= size; ++column)
            std::swap(normal[pivot][column], normal[best][column]);
        for (int row = 0; row < size; ++row) {
            if (row == pivot)
                continue;
            double factor = normal[row][pivot] / normal[pivot][pivot];
            for (int column = pivot; column <= size; ++column)
                normal[row][column] -= factor * normal[pivot][column];
        }
    }
    double in_phase = normal[2][size] / normal[2][2], quadrature = normal[3][size] / normal[3][3];
    return std::hypot(in_phase, quadrature);
}

double spur_dbc(double kvco_hz_per_v, double ripple, double fref) {
    if (!(kvco_hz_per_v > 0.0) || !(ripple > 0.0) || !(fref > 0.0))
        fail("the spur needs a positive oscillator gain, ripple and reference frequency");
    return 20.0 * std::log10(kvco_hz_per_v * ripple / (2.0 * fref));
}

OscillatorGain oscillator_gain(const TuningTable& table, double target_ghz, double centre) {
    bool found = false;
    OscillatorGain best{0, 0.0, 0.0};
    for (const auto& [band, entry] : table.bands) {
        if (entry.vctrl.size() < 4)
            fail("band " + std::to_string(band) + " has fewer than 4 points for a cubic");
        double low = std::min(entry.freq_ghz.front(), entry.freq_ghz.back());
        double high = std::max(entry.freq_ghz.front(), entry.freq_ghz.back());
        if (target_ghz < low || target_ghz > high)
            continue;
        std::vector<double> freq_hz;
        for (double value : entry.freq_ghz)
            freq_hz.push_back(value * 1e9);
        Polynomial fit = fit_polynomial(entry.vctrl, freq_hz, 3);
        double vlock = fit.solve(target_ghz * 1e9, entry.vctrl.front(), entry.vctrl.back());
        if (!found || std::abs(vlock - centre) < std::abs(best.vctrl - centre)) {
            best = {band, vlock, std::abs(fit.slope(vlock))};
            found = true;
        }
    }
    if (!found)
        fail("no band holds the target");
    return best;
}

// LOOP FILTER

FilterValues fit_filter(const std::vector<double>& frequency, const std::vector<double>& conductance,
                        const std::vector<double>& susceptance) {
    check_pairs(frequency, conductance, 3);
    check_pairs(frequency, susceptance, 3);
    std::vector<double> capacitance, loss;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        double w = 2.0 * pi * frequency[k];
        if (!(w > 0.0))
            fail("frequencies must be positive");
        capacitance.push_back(susceptance[k] / w);
        loss.push_back(conductance[k] / (w * w));
    }
    double tau = line_slope(capacitance, loss);
    if (!(tau > 0.0))
        fail("the admittance has no series RC branch");
    double intercept = 0.0;
    for (std::size_t k = 0; k < frequency.size(); ++k)
        intercept += loss[k] - tau * capacitance[k];
    intercept /= frequency.size();

    FilterValues values;
    values.c2 = -intercept / tau;
    double c1 = 0.0;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        double w = 2.0 * pi * frequency[k];
        c1 += (capacitance[k] - values.c2) * (1.0 + w * w * tau * tau);
    }
    values.c1 = c1 / frequency.size();
    if (!(values.c1 > 0.0) || !(values.c2 > 0.0))
        fail("the fit gives a capacitance that is not positive");
    values.r = tau / values.c1;
    return values;
}

}  // namespace timba
