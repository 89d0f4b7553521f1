#include "noise.hpp"

#include "measure.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace timba {

namespace {

const double pi = 3.14159265358979323846;

[[noreturn]] void fail(const std::string& message) {
    throw std::runtime_error(message);
}

std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

// Least squares by the normal equations, Gaussian elimination with partial pivoting
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values) {
    const std::size_t width = rows.front().size();
    if (rows.size() < width)
        fail("least squares: " + std::to_string(rows.size()) + " rows for " + std::to_string(width) + " unknowns");
    std::vector<std::vector<double>> matrix(width, std::vector<double>(width + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < width; ++i) {
            for (std::size_t j = 0; j < width; ++j)
                matrix[i][j] += rows[r][i] * rows[r][j];
            matrix[i][width] += rows[r][i] * values[r];
        }

    for (std::size_t column = 0; column < width; ++column) {
        std::size_t pivot = column;
        for (std::size_t i = column + 1; i < width; ++i)
            if (std::abs(matrix[i][column]) > std::abs(matrix[pivot][column]))
                pivot = i;
        double scale = 0.0;
        for (std::size_t j = 0; j < width; ++j)
            scale = std::max(scale, std::abs(matrix[column][j]));
        if (std::abs(matrix[pivot][column]) <= 1e-12 * std::max(scale, 1e-300))
            fail("least squares: the unknowns are not independent");
        std::swap(matrix[column], matrix[pivot]);
        for (std::size_t i = 0; i < width; ++i) {
            if (i == column)
                continue;
            double factor = matrix[i][column] / matrix[column][column];
            for (std::size_t j = column; j <= width; ++j)
                matrix[i][j] -= factor * matrix[column][j];
        }
    }
    std::vector<double> solution(width);
    for (std::size_t i = 0; i < width; ++i)
        solution[i] = matrix[i][width] / matrix[i][i];
    return solution;
}

double wrap(double angle) {
    double wrapped = std::fmod(angle, 2.0 * pi);
    return wrapped < 0.0 ? wrapped + 2.0 * pi : wrapped;
}

double interpolate(const std::vector<double>& t, const std::vector<double>& v, double at) {
    auto upper = std::upper_bound(t.begin(), t.end(), at);
    if (upper == t.begin() || upper == t.end())
        fail("time " + text(at) + " s lies outside the waveform");
    std::size_t k = static_cast<std::size_t>(upper - t.begin());
    double span = t[k] - t[k - 1];
    if (span <= 0.0)
        return v[k];
    return v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / span;
}

}  // namespace

// IMPULSE SENSITIVITY

std::vector<KickStep> kick_steps(const std::vector<double>& t, const std::vector<double>& v, double period,
                                 const KickTrain& train, double settle) {
    if (!(period > 0.0) || !(train.spacing > 2.0 * settle) || train.count < 1 || train.charge == 0.0)
        fail("kick train: period, spacing, settling or charge out of range");
    if (t.empty() || t.back() < train.first + (train.count - 1) * train.spacing + settle + 4.0 * period)
        fail("the waveform ends before the last kick has settled");
    std::vector<double> rising = crossings(t, v, 0.0, Edge::rising);
    std::vector<double> falling = crossings(t, v, 0.0, Edge::falling);
    const double guard = 0.1 * period;

    std::vector<KickStep> steps;
    for (int k = 0; k < train.count; ++k) {
        const double kick = train.first + k * train.spacing;
        const std::string which = "kick " + std::to_string(k) + " at " + text(kick) + " s";
        const double before_from = kick - train.spacing + settle, before_to = kick - guard;
        const double after_from = kick + settle, after_to = std::min(kick + train.spacing - guard, t.back());

        std::vector<double> rising_before = within(rising, before_from, before_to);
        if (rising_before.empty())
            fail(which + ": no rising crossing before it");
        const double reference = rising_before.back();

        std::vector<std::vector<double>> rows;
        std::vector<double> times;
        int counts[2] = {0, 0};
        auto take = [&](const std::vector<double>& edges, bool is_falling, double from, double to, bool after) {
            for (double time : within(edges, from, to)) {
                double halves = std::round(2.0 * (time - reference) / period);
                bool odd = std::fmod(std::abs(halves), 2.0) == 1.0;
                if (odd != is_falling)
                    fail(which + ": crossing at " + text(time) + " s is out of step with the period");
                rows.push_back({1.0, halves, is_falling ? 1.0 : 0.0, after ? 1.0 : 0.0});
                times.push_back(time);
                ++counts[after ? 1 : 0];
            }
        };
        take(rising, false, before_from, before_to, false);
        take(falling, true, before_from, before_to, false);
        take(rising, false, after_from, after_to, true);
        take(falling, true, after_from, after_to, true);
        if (counts[0] < 4 || counts[1] < 4)
            fail(which + ": fewer than 4 crossings on one side");

        std::vector<double> fit = least_squares(rows, times);
        const double fitted_period = 2.0 * fit[1];
        if (std::abs(fitted_period / period - 1.0) > 0.01)
            fail(which + ": fitted period " + text(fitted_period) + " s is far from " + text(period) + " s");

        KickStep step;
        step.time = kick;
        step.charge = (k % 2 == 0) ? train.charge : -train.charge;
        step.angle = wrap(2.0 * pi * (kick - fit[0]) / fitted_period);
        step.phase_step = -2.0 * pi * fit[3] / fitted_period;
        steps.push_back(step);
    }
    return steps;
}

double Sensitivity::at(double angle) const {
    double value = dc;
    for (std::size_t h = 0; h < cosine.size(); ++h)
        value += cosine[h] * std::cos((h + 1) * angle) + sine[h] * std::sin((h + 1) * angle);
    return value;
}

double Sensitivity::rms() const {
    double square = dc * dc;
    for (std::size_t h = 0; h < cosine.size(); ++h)
        square += 0.5 * (cosine[h] * cosine[h] + sine[h] * sine[h]);
    return std::sqrt(square);
}

Sensitivity fit_sensitivity(const std::vector<KickStep>& steps, int harmonics) {
    if (harmonics < 1)
        fail("the sensitivity needs at least one harmonic");
    const std::size_t unknowns = 2 * harmonics + 1;
    if (steps.size() < unknowns + 2)
        fail(std::to_string(steps.size()) + " kicks are too few for " + std::to_string(harmonics) + " harmonics");

    // The angles must cover the cycle, or the series is free between them
    std::vector<double> angles;
    for (const KickStep& step : steps)
        angles.push_back(step.angle);
    std::sort(angles.begin(), angles.end());
    double gap = angles.front() + 2.0 * pi - angles.back();
    for (std::size_t k = 1; k < angles.size(); ++k)
        gap = std::max(gap, angles[k] - angles[k - 1]);
    if (gap > pi / (harmonics + 1))
        fail("the kicks leave a gap of " + text(gap * 180.0 / pi) + " degrees in the cycle");

    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    for (const KickStep& step : steps) {
        std::vector<double> row{1.0};
        for (int h = 1; h <= harmonics; ++h) {
            row.push_back(std::cos(h * step.angle));
            row.push_back(std::sin(h * step.angle));
        }
        rows.push_back(row);
        values.push_back(step.phase_step / step.charge);
    }
    std::vector<double> fit = least_squares(rows, values);
    Sensitivity sensitivity;
    sensitivity.dc = fit[0];
    for (int h = 0; h < harmonics; ++h) {
        sensitivity.cosine.push_back(fit[1 + 2 * h]);
        sensitivity.sine.push_back(fit[2 + 2 * h]);
    }
    return sensitivity;
}

double fit_residual_rms(const Sensitivity& sensitivity, const std::vector<KickStep>& steps) {
    if (steps.empty())
        fail("no kicks");
    double square = 0.0;
    for (const KickStep& step : steps) {
        double error = step.phase_step / step.charge - sensitivity.at(step.angle);
        square += error * error;
    }
    return std::sqrt(square / steps.size());
}

std::vector<FrozenPoint> frozen_points(const std::vector<double>& t, const std::vector<double>& vp,
                                       const std::vector<double>& vn, double before, double period, int count) {
    if (t.size() != vp.size() || t.size() != vn.size())
        fail("tank waveforms differ in length");
    if (count < 4 || !(period > 0.0))
        fail("frozen points: count or period out of range");
    std::vector<double> difference(t.size());
    for (std::size_t k = 0; k < t.size(); ++k)
        difference[k] = vp[k] - vn[k];
    std::vector<double> rising = within(crossings(t, difference, 0.0, Edge::rising), before - 3.0 * period,
                                        before - 1.05 * period);
    if (rising.empty())
        fail("no whole cycle just before " + text(before) + " s");

    std::vector<FrozenPoint> points;
    for (int k = 0; k < count; ++k) {
        double at = rising.back() + period * k / count;
        points.push_back({2.0 * pi * k / count, interpolate(t, vp, at), interpolate(t, vn, at)});
    }
    return points;
}

// OSCILLATOR PHASE NOISE

double phase_drive(const NodeNoise& noise, double gp, double gn) {
    return gp * gp * noise.p + gn * gn * noise.n + gp * gn * (noise.sum - noise.p - noise.n);
}

Transfer slow_transfer(const NodeNoise& flicker) {
    double p = std::max(flicker.p, 0.0), n = std::max(flicker.n, 0.0);
    double cross = 0.5 * (flicker.sum - flicker.p - flicker.n);
    if (p == 0.0 && n == 0.0)
        return {0.0, 0.0};
    if (p >= n)
        return {std::sqrt(p), cross / std::sqrt(p)};
    return {cross / std::sqrt(n), std::sqrt(n)};
}

double OscillatorNoise::ssb(double offset_hz) const {
    double omega = 2.0 * pi * offset_hz;
    return (white + flicker / offset_hz) / (2.0 * omega * omega);
}

double OscillatorNoise::corner_hz() const {
    return flicker / white;
}

OscillatorNoise oscillator_noise(const Sensitivity& sensitivity, const std::vector<double>& angles,
                                 const std::vector<NodeNoise>& white,
                                 const std::vector<std::vector<NodeNoise>>& flicker, double f_flicker) {
    const std::size_t count = angles.size();
    if (count < 4 || white.size() != count)
        fail("white noise is needed at every frozen point");
    if (!(f_flicker > 0.0))
        fail("flicker frequency must be positive");

    OscillatorNoise result{0.0, 0.0};
    for (std::size_t k = 0; k < count; ++k) {
        double gp = sensitivity.at(angles[k]), gn = sensitivity.at(angles[k] + pi);
        result.white += phase_drive(white[k], gp, gn) / count;
    }
    if (!(result.white > 0.0))
        fail("the white phase drive is not positive");

    for (const std::vector<NodeNoise>& device : flicker) {
        if (device.size() != count)
            fail("flicker noise is needed at every frozen point");
        double drive = 0.0;
        for (std::size_t k = 0; k < count; ++k) {
            Transfer transfer = slow_transfer(device[k]);
            drive += (sensitivity.at(angles[k]) * transfer.p + sensitivity.at(angles[k] + pi) * transfer.n) / count;
        }
        result.flicker += drive * drive * f_flicker;
    }
    return result;
}

double dbc(double ratio) {
    if (!(ratio > 0.0))
        fail("cannot take dB of " + text(ratio));
    return 10.0 * std::log10(ratio);
}

// SPECTRA

double WhiteCorner::psd(double f) const {
    return white * (1.0 + corner / f);
}

WhiteCorner fit_white_corner(const std::vector<double>& f, const std::vector<double>& psd, double fit_from,
                             double white_from, double white_to) {
    if (f.size() != psd.size() || f.empty())
        fail("spectrum: frequencies and densities differ in count");
    if (!(0.0 < fit_from && fit_from < white_from && white_from < white_to))
        fail("spectrum: bands out of order");

    double sum = 0.0;
    int count = 0;
    for (std::size_t k = 0; k < f.size(); ++k) {
        if (!(f[k] > 0.0) || !(psd[k] > 0.0))
            fail("spectrum: frequency or density not positive at point " + std::to_string(k));
        if (f[k] >= white_from && f[k] <= white_to) {
            sum += psd[k];
            ++count;
        }
    }
    if (count < 2)
        fail("spectrum: fewer than 2 points in the white band");
    const double white = sum / count;

    std::vector<double> low_f, low_psd;
    for (std::size_t k = 0; k < f.size(); ++k)
        if (f[k] >= fit_from && f[k] < white_from) {
            low_f.push_back(f[k]);
            low_psd.push_back(psd[k]);
        }
    if (low_f.size() < 2)
        fail("spectrum: fewer than 2 points below the white band");

    auto cost = [&](double log_corner) {
        double corner = std::exp(log_corner), total = 0.0;
        for (std::size_t k = 0; k < low_f.size(); ++k) {
            double error = std::log(low_psd[k]) - std::log(white * (1.0 + corner / low_f[k]));
            total += error * error;
        }
        return total;
    };

    // Coarse scan, then golden section around the best point
    double low = std::log(low_f.front() * 1e-4), high = std::log(white_to * 1e2);
    const int scan = 400;
    double best = low, best_cost = cost(low);
    for (int k = 1; k <= scan; ++k) {
        double x = low + (high - low) * k / scan;
        double c = cost(x);
        if (c < best_cost) {
            best = x;
            best_cost = c;
        }
    }
    double step = (high - low) / scan, a = best - step, b = best + step;
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int k = 0; k < 100; ++k) {
        double x1 = b - ratio * (b - a), x2 = a + ratio * (b - a);
        if (cost(x1) < cost(x2))
            b = x2;
        else
            a = x1;
    }
    return {white, std::exp(0.5 * (a + b))};
}

WhiteCorner windowed(const WhiteCorner& source, double duty) {
    if (!(duty > 0.0 && duty <= 1.0))
        fail("duty " + text(duty) + " is outside (0, 1]");
    return {source.white * duty, source.corner * duty};
}

WhiteCorner add(const WhiteCorner& a, const WhiteCorner& b) {
    double white = a.white + b.white;
    if (!(white > 0.0))
        fail("sum of white levels is not positive");
    return {white, (a.white * a.corner + b.white * b.corner) / white};
}

// EDGE JITTER

WhiteCorner edge_jitter(const std::vector<SwitchingNode>& nodes, double edge_rate, double f_flicker) {
    if (nodes.empty())
        fail("no switching nodes");
    if (!(edge_rate > 0.0) || !(f_flicker > 0.0))
        fail("edge rate and flicker frequency must be positive");
    double white = 0.0, flicker = 0.0;
    for (const SwitchingNode& node : nodes) {
        if (!(node.white > 0.0) || !(node.flicker >= 0.0) || !(node.current > 0.0) || !(node.slew > 0.0) ||
            !(node.swing > 0.0))
            fail(node.name + ": noise, current, slew and swing must be positive");
        double window = node.swing / node.slew;
        white += node.white * window / (node.current * node.current * edge_rate);
        flicker += node.flicker * f_flicker * window * window / (node.current * node.current);
    }
    return {white, flicker / white};
}

// SIMULATOR LOGS

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line))
        lines.push_back(line);
    if (lines.empty())
        fail(path + ": empty");
    return lines;
}

double parse_number(const std::string& value, const std::string& what) {
    char* end = nullptr;
    double result = std::strtod(value.c_str(), &end);
    if (value.empty() || end == value.c_str() || *end != '\0' || !std::isfinite(result))
        fail(what + " is not a number: '" + value + "'");
    return result;
}

double log_figure(const std::vector<std::string>& lines, const std::string& name, const std::string& origin) {
    const std::string prefix = name + " = ";
    const std::string* found = nullptr;
    for (const std::string& line : lines)
        if (line.rfind(prefix, 0) == 0)
            found = &line;
    if (!found)
        fail(origin + " holds no " + name);
    std::string value = found->substr(prefix.size());
    while (!value.empty() && std::isspace(static_cast<unsigned char>(value.back())))
        value.pop_back();
    return parse_number(value, origin + ": " + name);
}

std::vector<std::vector<std::string>> log_records(const std::vector<std::string>& lines, const std::string& tag) {
    std::vector<std::vector<std::string>> records;
    for (const std::string& line : lines) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first != tag)
            continue;
        std::vector<std::string> fields;
        std::string field;
        while (words >> field)
            fields.push_back(field);
        records.push_back(fields);
    }
    return records;
}

namespace {

int index_of(const std::string& field, int count, const std::string& what) {
    double value = parse_number(field, what);
    if (value != std::floor(value) || value < 0 || value >= count)
        fail(what + " " + field + " is not a point from 0 to " + std::to_string(count - 1));
    return static_cast<int>(value);
}

int output_of(const std::string& name, const std::string& where) {
    if (name == "noisep")
        return 0;
    if (name == "noisen")
        return 1;
    if (name == "noisesum")
        return 2;
    fail(where + ": unknown output " + name);
}

// Three outputs a point, each set once
struct Filling {
    std::vector<std::array<double, 3>> values;
    std::vector<std::array<bool, 3>> set;

    explicit Filling(int count) : values(count), set(count, {false, false, false}) {}

    void put(int point, int output, double value, const std::string& where) {
        if (set[point][output])
            fail(where + ": point " + std::to_string(point) + " is given twice");
        set[point][output] = true;
        values[point][output] = value;
    }

    std::vector<NodeNoise> points(const std::string& where) const {
        std::vector<NodeNoise> result;
        for (std::size_t k = 0; k < values.size(); ++k) {
            if (!(set[k][0] && set[k][1] && set[k][2]))
                fail(where + ": point " + std::to_string(k) + " lacks an output");
            result.push_back({values[k][0], values[k][1], values[k][2]});
        }
        return result;
    }
};

}  // namespace

FrozenNoise read_frozen_noise(const std::vector<std::string>& lines, const std::string& origin) {
    FrozenNoise noise;
    noise.fosc = log_figure(lines, "vco_noise_fosc_hz", origin);
    noise.f_flicker = log_figure(lines, "vco_noise_fflicker_hz", origin);
    double count = log_figure(lines, "vco_noise_points", origin);
    if (count < 4 || count > 64 || count != std::floor(count))
        fail(origin + ": vco_noise_points is not a count from 4 to 64");
    const int points = static_cast<int>(count);
    for (int k = 0; k < points; ++k)
        noise.angles.push_back(2.0 * pi * k / points);

    Filling white(points);
    for (const auto& fields : log_records(lines, "vco_noise_white")) {
        if (fields.size() != 3)
            fail(origin + ": vco_noise_white line with " + std::to_string(fields.size()) + " fields");
        double density = parse_number(fields[2], origin + ": white density");
        white.put(index_of(fields[0], points, origin + ": point"), output_of(fields[1], origin), density * density,
                  origin + ": white");
    }
    noise.white = white.points(origin + ": white");

    std::vector<Filling> devices;
    for (const auto& fields : log_records(lines, "vco_noise_device")) {
        if (fields.size() != 5)
            fail(origin + ": vco_noise_device line with " + std::to_string(fields.size()) + " fields");
        auto found = std::find(noise.devices.begin(), noise.devices.end(), fields[2]);
        if (found == noise.devices.end()) {
            noise.devices.push_back(fields[2]);
            devices.emplace_back(points);
            found = noise.devices.end() - 1;
        }
        double low = parse_number(fields[3], origin + ": " + fields[2] + " density at the flicker frequency");
        double high = parse_number(fields[4], origin + ": " + fields[2] + " density at the white frequency");
        devices[found - noise.devices.begin()].put(index_of(fields[0], points, origin + ": point"),
                                                   output_of(fields[1], origin), low * low - high * high,
                                                   origin + ": " + fields[2]);
    }
    if (devices.empty())
        fail(origin + ": no device flicker lines");
    for (std::size_t d = 0; d < devices.size(); ++d)
        noise.flicker.push_back(devices[d].points(origin + ": " + noise.devices[d]));
    return noise;
}

std::vector<SwitchingNode> read_switching_nodes(const std::vector<std::string>& lines, const std::string& origin,
                                                double& f_flicker) {
    f_flicker = log_figure(lines, "edge_fflicker_hz", origin);
    std::vector<SwitchingNode> nodes;
    for (const auto& fields : log_records(lines, "edge_node")) {
        if (fields.size() != 7)
            fail(origin + ": edge_node line with " + std::to_string(fields.size()) + " fields");
        const std::string& name = fields[0];
        for (const SwitchingNode& node : nodes)
            if (node.name == name)
                fail(origin + ": switching node " + name + " is given twice");
        double low = parse_number(fields[1], origin + ": " + name + " density at the flicker frequency");
        double high = parse_number(fields[2], origin + ": " + name + " density at the white frequency");
        SwitchingNode node;
        node.name = name;
        node.white = high * high;
        node.flicker = std::max(low * low - high * high, 0.0);
        node.current = std::abs(parse_number(fields[3], origin + ": " + name + " current"));
        node.slew = std::abs(parse_number(fields[4], origin + ": " + name + " slew"));
        node.swing = std::abs(parse_number(fields[5], origin + ": " + name + " swing"));
        parse_number(fields[6], origin + ": " + name + " crossing time");
        nodes.push_back(node);
    }
    double expected = log_figure(lines, "edge_nodes", origin);
    if (static_cast<double>(nodes.size()) != expected)
        fail(origin + ": " + std::to_string(nodes.size()) + " switching nodes printed, " +
             std::to_string(static_cast<int>(expected)) + " named");
    return nodes;
}

}  // namespace timba
