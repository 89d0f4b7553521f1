#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace timba::model {

using Complex = std::complex<double>;

// TRANSFER FUNCTIONS

Complex filter_impedance(const Filter& filter, double f_hz) {
    Complex s(0, 2 * M_PI * f_hz);
    Complex series = filter.r + 1.0 / (s * filter.c1);
    Complex shunt = s * (filter.c2 + filter.c_vctrl);
    return 1.0 / (1.0 / series + shunt);
}

Complex open_loop(const LoopPoint& point, double f_hz) {
    Complex s(0, 2 * M_PI * f_hz);
    return point.kpd * (2 * M_PI * point.kvco) * filter_impedance(point.filter, f_hz) / (point.n * s);
}

Complex closed_loop(const LoopPoint& point, double f_hz) {
    Complex g = open_loop(point, f_hz);
    return g / (1.0 + g);
}

double crossover_hz(const LoopPoint& point) {
    double low = 1.0, high = 1e11;
    if (!(std::abs(open_loop(point, low)) > 1) || !(std::abs(open_loop(point, high)) < 1))
        throw std::runtime_error("loop: no gain crossover between 1 Hz and 100 GHz");
    for (int iteration = 0; iteration < 200; ++iteration) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(point, middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double phase_margin_deg(const LoopPoint& point) {
    return 180 + std::arg(open_loop(point, crossover_hz(point))) * 180 / M_PI;
}

double bandwidth_hz(const LoopPoint& point) {
    const double level = 1 / std::sqrt(2.0);
    double fc = crossover_hz(point);
    auto magnitude = [&](double f) { return std::abs(closed_loop(point, f)); };

    // Last downward crossing on a log scan, then bisection
    const int steps = 1200;
    double from = fc / 100, to = fc * 1000;
    double last = -1;
    for (int k = 0; k < steps; ++k) {
        double f = from * std::pow(to / from, double(k) / steps);
        double next = from * std::pow(to / from, double(k + 1) / steps);
        if (magnitude(f) >= level && magnitude(next) < level)
            last = f;
    }
    if (last < 0)
        throw std::runtime_error("loop: the closed-loop gain never falls through -3 dB");
    double low = last, high = last * std::pow(to / from, 1.0 / steps);
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = std::sqrt(low * high);
        if (magnitude(middle) >= level)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

std::complex<double> sampled_open_loop(const LoopPoint& point, double f_hz, double fref_hz) {
    if (!(fref_hz > 0) || !(f_hz > 0) || !(f_hz < fref_hz / 2))
        throw std::runtime_error("sampled loop: the offset must lie between 0 and half the reference");
    Complex sum = open_loop(point, f_hz);
    for (int k = 1; k <= 400; ++k)
        sum += open_loop(point, f_hz + k * fref_hz) + open_loop(point, f_hz - k * fref_hz);
    return sum;
}

double sampled_phase_margin_deg(const LoopPoint& point, double fref_hz) {
    double low = crossover_hz(point) / 4, high = 0.49 * fref_hz;
    if (!(std::abs(sampled_open_loop(point, low, fref_hz)) > 1) ||
        !(std::abs(sampled_open_loop(point, high, fref_hz)) < 1))
        throw std::runtime_error("sampled loop: no gain crossover below half the reference");
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = std::sqrt(low * high);
        if (std::abs(sampled_open_loop(point, middle, fref_hz)) > 1)
            low = middle;
        else
            high = middle;
    }
    return 180 + std::arg(sampled_open_loop(point, std::sqrt(low * high), fref_hz)) * 180 / M_PI;
}

// TRIM TABLE

int select_trim(const TrimTable& table, double freq_hz) {
    if (table.empty())
        throw std::runtime_error("trim table is empty");
    // FREQ holds whole MHz
    long freq_mhz = std::lround(freq_hz / 1e6);
    std::size_t best = 0;
    for (std::size_t k = 1; k < table.size(); ++k)
        if (std::labs(table[k].freq_mhz - freq_mhz) < std::labs(table[best].freq_mhz - freq_mhz))
            best = k;
    return table[best].trim;
}

namespace {

// The sized literals of the list "NAME = { ... };", first listed first
std::vector<int> literal_list(const std::string& text, const std::string& name, int width, const std::string& path) {
    auto start = text.find(name);
    if (start == std::string::npos)
        throw std::runtime_error(path + ": no " + name);
    auto open = text.find('{', start), close = text.find('}', start);
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw std::runtime_error(path + ": " + name + " has no braced list");
    std::string body = text.substr(open + 1, close - open - 1);
    std::regex literal("^\\s*" + std::to_string(width) + "'d([0-9]+)\\s*$");
    std::vector<int> values;
    std::stringstream items(body);
    std::string item;
    while (std::getline(items, item, ',')) {
        std::smatch match;
        if (!std::regex_match(item, match, literal))
            throw std::runtime_error(path + ": " + name + " holds '" + item + "', not a " + std::to_string(width) +
                                     "-bit decimal literal");
        values.push_back(std::stoi(match[1]));
    }
    return values;
}

}  // namespace

TrimTable read_trim_table(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": trim table cannot be read");
    std::stringstream buffer;
    buffer << file.rdbuf();
    std::string text = buffer.str();

    auto frequencies = literal_list(text, "TRIM_FREQ_MHZ", 13, path);
    auto codes = literal_list(text, "TRIM_RESET_CODE", 4, path);
    if (frequencies.size() != 16 || codes.size() != 16)
        throw std::runtime_error(path + ": the trim table needs 16 frequencies and 16 codes");

    // Lists start with entry 15
    TrimTable table;
    for (int k = 15; k >= 0; --k) {
        if (codes[k] > 15 || frequencies[k] >= 8192)
            throw std::runtime_error(path + ": entry " + std::to_string(15 - k) + " is out of range");
        table.push_back({frequencies[k], codes[k]});
    }
    return table;
}

std::string format_trim_table(const TrimTable& table) {
    if (table.size() != 16)
        throw std::runtime_error("trim table must have 16 entries");
    std::string text;
    char item[32];
    text += "// Entry frequency, MHz\nlocalparam logic [16*13-1:0] TRIM_FREQ_MHZ = {\n";
    for (int k = 15; k >= 0; --k) {
        std::snprintf(item, sizeof item, "%s13'd%d%s", k % 8 == 7 ? "  " : " ", table[k].freq_mhz,
                      k == 0 ? "\n" : (k % 8 == 0 ? ",\n" : ","));
        text += item;
    }
    text += "};\n\n// Reset trim code\nlocalparam logic [16*4-1:0] TRIM_RESET_CODE = {\n";
    for (int k = 15; k >= 0; --k) {
        std::snprintf(item, sizeof item, "%s4'd%d%s", k % 8 == 7 ? "  " : " ", table[k].trim,
                      k == 0 ? "\n" : (k % 8 == 0 ? ",\n" : ","));
        text += item;
    }
    text += "};\n";
    return text;
}

// OPERATING POINTS

LoopExtremes extremes(const std::vector<LoopRow>& rows) {
    if (rows.empty())
        throw std::runtime_error("loop: no rows to judge");
    LoopExtremes worst{rows[0], rows[0], rows[0]};
    for (const auto& row : rows) {
        if (row.bw_hz < worst.bw_min.bw_hz)
            worst.bw_min = row;
        if (row.bw_hz > worst.bw_max.bw_hz)
            worst.bw_max = row;
        if (row.pm_deg < worst.pm_min.pm_deg)
            worst.pm_min = row;
    }
    return worst;
}

LinearLoop::LinearLoop(const Parameters& parameters, double n, double fref_hz)
    : parameters_(parameters), oscillator_(parameters), pump_(parameters), n_(n), fref_hz_(fref_hz),
      vcal_(parameters.number("vcal_v")) {}

LoopPoint LinearLoop::point(int band, double vctrl, double temp_c, int trim) const {
    LoopPoint point;
    point.kpd = pump_.gain(trim, vctrl);
    point.kvco = oscillator_.gain(band, vctrl, temp_c);
    point.filter = filter_from(parameters_, vctrl);
    point.n = n_;
    if (!(point.kvco > 0))
        throw std::runtime_error("loop: band " + std::to_string(band) + " has no positive gain at " +
                                 std::to_string(vctrl) + " V");
    return point;
}

LoopRow LinearLoop::judge(int band, double vctrl, double temp_c, double freq_hz, int trim) const {
    if (!std::isfinite(vctrl))
        throw std::runtime_error("loop: band " + std::to_string(band) + " can't hold " + std::to_string(freq_hz / 1e9) +
                                 " GHz inside the tuning grid");
    LoopPoint at = point(band, vctrl, temp_c, trim);
    LoopRow row;
    row.band = band;
    row.temp_c = temp_c;
    row.freq_hz = freq_hz;
    row.vctrl = vctrl;
    row.trim = trim;
    row.icp_a = 0.5 * (pump_.up(trim, vctrl) + pump_.down(trim, vctrl));
    row.kpd = at.kpd;
    row.kvco = at.kvco;
    row.c_vctrl = at.filter.c_vctrl;
    row.fc_hz = crossover_hz(at);
    row.bw_hz = bandwidth_hz(at);
    row.pm_deg = phase_margin_deg(at);
    row.pm_sampled_deg = sampled_phase_margin_deg(at, fref_hz_);
    return row;
}

double LinearLoop::middle_frequency(int band, double temp_c) const {
    double own = oscillator_.frequency(band, vcal_, temp_c);
    double next = band + 1 < oscillator_.bands() ? oscillator_.frequency(band + 1, vcal_, temp_c)
                                                 : 2 * own - oscillator_.frequency(band - 1, vcal_, temp_c);
    return 0.5 * (own + next);
}

std::vector<LoopRow> LinearLoop::bands(double temp_c, const TrimTable& table) const {
    std::vector<LoopRow> rows;
    for (int band = 0; band < oscillator_.bands(); ++band) {
        double f = middle_frequency(band, temp_c);
        double v = oscillator_.lock_voltage(band, f, temp_c);
        rows.push_back(judge(band, v, temp_c, f, select_trim(table, f)));
    }
    return rows;
}

int LinearLoop::best_trim(int band, double vctrl, double temp_c, double target_hz) const {
    int best = 0;
    double best_distance = HUGE_VAL;
    for (int trim = 0; trim < pump_.trims(); ++trim) {
        double distance = std::abs(std::log(bandwidth_hz(point(band, vctrl, temp_c, trim)) / target_hz));
        if (distance < best_distance)
            best = trim, best_distance = distance;
    }
    return best;
}

std::vector<LoopRow> LinearLoop::lock_points(const std::string& path, const TrimTable& table) const {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": lock points cannot be read");
    std::vector<LoopRow> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        std::istringstream fields(hash == std::string::npos ? line : line.substr(0, hash));
        std::string first;
        if (!(fields >> first))
            continue;
        fields.clear();
        fields.seekg(0);
        int band;
        double vctrl, temp_c, freq_hz;
        std::string extra;
        if (!(fields >> band >> vctrl >> temp_c >> freq_hz) || (fields >> extra) || band < 0 ||
            band >= oscillator_.bands() || !(freq_hz > 0) || !std::isfinite(vctrl))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'band vctrl temp_c freq_hz', found '" +
                                     line + "'");
        rows.push_back(judge(band, vctrl, temp_c, freq_hz, select_trim(table, freq_hz)));
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no lock points");
    return rows;
}

}  // namespace timba::model
