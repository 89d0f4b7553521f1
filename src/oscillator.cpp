#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>

namespace timba {

namespace {

[[noreturn]] void fail(const std::string& message) {
    throw std::runtime_error(message);
}

// Value at a time inside the samples, by linear interpolation
double value_at(const std::vector<double>& t, const std::vector<double>& v, double at) {
    auto upper = std::lower_bound(t.begin(), t.end(), at);
    if (upper == t.end())
        fail("time outside the samples");
    std::size_t k = static_cast<std::size_t>(upper - t.begin());
    if (k == 0 || t[k] == at)
        return v[k];
    return v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1]);
}

}  // namespace

// WORST CASES AND MARGINS

double largest(const std::vector<double>& values) {
    if (values.empty())
        fail("no values to compare");
    for (double value : values)
        if (!std::isfinite(value))
            fail("a value is not finite");
    return *std::max_element(values.begin(), values.end());
}

double smallest(const std::vector<double>& values) {
    std::vector<double> negated;
    for (double value : values)
        negated.push_back(-value);
    return -largest(negated);
}

double divider_margin_pct(double fmax_hz, double highest_hz) {
    if (!(fmax_hz > 0.0) || !(highest_hz > 0.0))
        fail("the divider's highest input and the oscillator's highest frequency must be positive");
    return (fmax_hz / highest_hz - 1.0) * 100.0;
}

// TUNING PARAMETERS

std::string temperature_tag(double temp_c) {
    long rounded = std::lround(temp_c);
    if (std::abs(temp_c - static_cast<double>(rounded)) > 1e-6)
        fail("temperature " + std::to_string(temp_c) + " C is not a whole number");
    return rounded < 0 ? "tm" + std::to_string(-rounded) : "t" + std::to_string(rounded);
}

std::vector<int> band_list(const std::string& text) {
    std::vector<int> bands;
    if (text == "all") {
        for (int band = 0; band <= 15; ++band)
            bands.push_back(band);
        return bands;
    }
    std::stringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ',')) {
        char* end = nullptr;
        long band = std::strtol(field.c_str(), &end, 10);
        if (field.empty() || *end != '\0' || band < 0 || band > 15)
            fail("not a band code from 0 to 15: '" + field + "'");
        if (std::find(bands.begin(), bands.end(), band) != bands.end())
            fail("band " + field + " is listed twice");
        bands.push_back(static_cast<int>(band));
    }
    if (bands.empty())
        fail("no bands listed");
    std::sort(bands.begin(), bands.end());
    return bands;
}

std::vector<double> shared_grid(const TuningTable& table, const std::vector<int>& bands) {
    if (bands.empty())
        fail("no bands listed");
    std::vector<double> grid;
    for (int band : bands) {
        auto found = table.bands.find(band);
        if (found == table.bands.end())
            fail("the table has no band " + std::to_string(band));
        const std::vector<double>& points = found->second.vctrl;
        if (grid.empty()) {
            grid = points;
            continue;
        }
        bool same = points.size() == grid.size();
        for (std::size_t k = 0; same && k < grid.size(); ++k)
            same = std::abs(points[k] - grid[k]) <= 1e-4;
        if (!same)
            fail("band " + std::to_string(band) + " has other vctrl points than band " + std::to_string(bands.front()));
    }
    return grid;
}

std::vector<std::string> tuning_lines(const TuningTable& table, const std::vector<int>& bands, double temp_c) {
    shared_grid(table, bands);
    std::string tag = temperature_tag(temp_c);
    std::vector<std::string> lines;
    for (int band : bands) {
        std::string line = "tuning_" + tag + "_band" + std::to_string(band) + " =";
        for (double freq_ghz : table.bands.at(band).freq_ghz) {
            if (!(freq_ghz > 0.0))
                fail("band " + std::to_string(band) + " has a frequency that is not positive");
            char text[32];
            std::snprintf(text, sizeof text, " %.9g", freq_ghz * 1e9);
            line += text;
        }
        lines.push_back(line);
    }
    return lines;
}

std::vector<int> fill_from_ends(TuningTable& table) {
    // Full bands: more than two points, all on one grid
    std::vector<int> full;
    for (const auto& [band, entry] : table.bands)
        if (entry.vctrl.size() > 2)
            full.push_back(band);
    if (full.empty())
        fail("no band is simulated on the whole grid");
    const std::vector<double> grid = shared_grid(table, full);

    // Each full band's shape: the share of its 1/f^2 change reached at each grid point
    auto inverse_square = [](double freq_ghz) { return 1.0 / (freq_ghz * freq_ghz); };
    std::map<int, std::vector<double>> shapes;
    for (int band : full) {
        const std::vector<double>& freq = table.bands.at(band).freq_ghz;
        double first = inverse_square(freq.front()), span = inverse_square(freq.back()) - first;
        if (!(std::abs(span) > 0.0))
            fail("band " + std::to_string(band) + " does not tune");
        std::vector<double> shape;
        for (double value : freq)
            shape.push_back((inverse_square(value) - first) / span);
        shapes[band] = shape;
    }

    std::vector<int> filled;
    for (auto& [band, entry] : table.bands) {
        if (entry.vctrl.size() > 2)
            continue;
        if (std::abs(entry.vctrl.front() - grid.front()) > 1e-4 || std::abs(entry.vctrl.back() - grid.back()) > 1e-4)
            fail("band " + std::to_string(band) + " is not simulated at the ends of the grid");

        // Shape between the nearest full bands below and above
        auto above = shapes.lower_bound(band);
        std::vector<double> shape;
        if (above == shapes.end()) {
            shape = std::prev(above)->second;
        } else if (above == shapes.begin()) {
            shape = above->second;
        } else {
            auto below = std::prev(above);
            double weight = static_cast<double>(band - below->first) / static_cast<double>(above->first - below->first);
            for (std::size_t k = 0; k < grid.size(); ++k)
                shape.push_back(below->second[k] * (1.0 - weight) + above->second[k] * weight);
        }

        double first = inverse_square(entry.freq_ghz.front());
        double span = inverse_square(entry.freq_ghz.back()) - first;
        TuningBand complete;
        for (std::size_t k = 0; k < grid.size(); ++k) {
            complete.vctrl.push_back(grid[k]);
            complete.freq_ghz.push_back(1.0 / std::sqrt(first + shape[k] * span));
        }
        entry = complete;
        filled.push_back(band);
    }
    return filled;
}

// CAPACITANCE ON VCTRL

namespace {

// Charge over voltage for one pass of vctrl through the span, samples first to last
double pass_capacitance(const std::vector<double>& t, const std::vector<double>& vctrl,
                        const std::vector<double>& current, const std::vector<double>& osc, double at_v,
                        std::size_t first, std::size_t last) {
    if (!((vctrl[first] - at_v) * (vctrl[last] - at_v) < 0.0))
        fail("vctrl enters and leaves the span on the same side of " + std::to_string(at_v) + " V");
    const double direction = vctrl[last] - vctrl[first];
    for (std::size_t k = first + 1; k <= last; ++k)
        if ((vctrl[k] - vctrl[k - 1]) * direction < 0.0)
            fail("vctrl is not monotonic near " + std::to_string(at_v) + " V");

    // Whole oscillator periods inside the pass
    std::vector<double> edges = within(crossings(t, osc, 0.0, Edge::rising), t[first], t[last]);
    if (edges.size() < 3)
        fail("fewer than two oscillator periods near " + std::to_string(at_v) + " V");
    const double from = edges.front(), to = edges.back();

    double charge = average(t, current, from, to) * (to - from);
    double moved = value_at(t, vctrl, to) - value_at(t, vctrl, from);
    if (std::abs(moved) < 1e-6)
        fail("vctrl moves by less than 1 uV across the window");
    double capacitance = charge / moved;
    if (!(capacitance > 0.0))
        fail("the capacitance on vctrl is not positive, so the current is taken with the wrong sign");
    return capacitance;
}

}  // namespace

double ramp_capacitance(const std::vector<double>& t, const std::vector<double>& vctrl,
                        const std::vector<double>& current, const std::vector<double>& osc, double at_v,
                        double half_span_v, int passes) {
    if (t.size() != vctrl.size() || t.size() != current.size() || t.size() != osc.size())
        fail("time, vctrl, current and oscillator vectors differ in length");
    if (t.size() < 2)
        fail("too few samples");
    if (!(half_span_v > 0.0))
        fail("the voltage span must be positive");
    if (passes < 1)
        fail("at least one pass is needed");

    // Stretches of samples inside the span
    const double low = at_v - half_span_v, high = at_v + half_span_v;
    auto inside = [&](std::size_t k) { return vctrl[k] >= low && vctrl[k] <= high; };
    std::vector<double> found;
    std::size_t k = 0;
    while (k < t.size()) {
        if (!inside(k)) {
            ++k;
            continue;
        }
        std::size_t first = k;
        while (k + 1 < t.size() && inside(k + 1))
            ++k;
        if (first == 0 || k + 1 == t.size())
            fail("vctrl is within the span at an end of the run, so a ramp does not cross it");
        found.push_back(pass_capacitance(t, vctrl, current, osc, at_v, first, k));
        ++k;
    }
    if (found.empty())
        fail("vctrl never comes within " + std::to_string(half_span_v) + " V of " + std::to_string(at_v) + " V");
    if (static_cast<int>(found.size()) != passes)
        fail("vctrl passes " + std::to_string(at_v) + " V " + std::to_string(found.size()) + " times, not " +
             std::to_string(passes));
    return mean(found);
}

}  // namespace timba
