#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace timba {

namespace {

[[noreturn]] void fail(const std::string& message) {
    throw std::runtime_error(message);
}

[[noreturn]] void fail_at(const std::string& path, std::size_t line, const std::string& message) {
    fail(path + ":" + std::to_string(line) + ": " + message);
}

bool parse_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

bool parse_integer(const std::string& text, long& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtol(begin, &end, 10);
    return end != begin && *end == '\0';
}

const char* skip_space(const char* cursor) {
    while (std::isspace(static_cast<unsigned char>(*cursor)))
        ++cursor;
    return cursor;
}

void check_samples(const std::vector<double>& t, const std::vector<double>& v) {
    if (t.size() != v.size())
        fail("time and value vectors differ in length");
    if (t.empty())
        fail("no samples");
}

// Linear interpolation on a non-decreasing x, at a point inside its range
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    auto upper = std::lower_bound(x.begin(), x.end(), at);
    std::size_t k = static_cast<std::size_t>(upper - x.begin());
    if (k == 0 || x[k] == at)
        return y[k];
    return y[k - 1] + (y[k] - y[k - 1]) * (at - x[k - 1]) / (x[k] - x[k - 1]);
}

// Trapezoidal integral over [from, to], interpolated at both ends
double integral(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    check_samples(t, v);
    if (!(from < to))
        fail("empty integration window");
    if (from < t.front() || to > t.back())
        fail("integration window lies outside the data");

    std::size_t k = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), from) - t.begin());
    double previous_t = from;
    double previous_v = interpolate(t, v, from);
    double sum = 0.0;
    for (; k < t.size() && t[k] < to; ++k) {
        sum += 0.5 * (previous_v + v[k]) * (t[k] - previous_t);
        previous_t = t[k];
        previous_v = v[k];
    }
    sum += 0.5 * (previous_v + interpolate(t, v, to)) * (to - previous_t);
    return sum;
}

}  // namespace

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

// WAVEFORMS

const std::vector<double>& Waveform::column(const std::string& name) const {
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        fail(path + ": no column " + name);
    return columns[static_cast<std::size_t>(found - names.begin())];
}

const std::vector<double>& Waveform::time() const {
    if (columns.empty())
        fail(path + ": no columns");
    return columns.front();
}

Waveform read_waveform(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open");

    Waveform wave;
    wave.path = path;
    std::string line;
    std::size_t line_number = 0;

    // Header
    while (wave.names.empty() && std::getline(file, line)) {
        ++line_number;
        wave.names = split(line);
    }
    if (wave.names.empty())
        fail(path + ": empty file");
    const std::size_t width = wave.names.size();
    wave.columns.resize(width);

    // Rows
    auto wrong_count = [&] {
        fail_at(path, line_number, "expected " + std::to_string(width) + " values, found " +
                                       std::to_string(split(line).size()));
    };
    while (std::getline(file, line)) {
        ++line_number;
        const char* cursor = skip_space(line.c_str());
        if (*cursor == '\0')
            continue;

        for (std::size_t column = 0; column < width; ++column) {
            cursor = skip_space(cursor);
            if (*cursor == '\0')
                wrong_count();
            char* end = nullptr;
            double value = std::strtod(cursor, &end);
            bool separated = *end == '\0' || std::isspace(static_cast<unsigned char>(*end));
            if (end == cursor || !separated || !std::isfinite(value))
                fail_at(path, line_number, "not a number in column " + wave.names[column]);
            wave.columns[column].push_back(value);
            cursor = end;
        }
        if (*skip_space(cursor) != '\0')
            wrong_count();

        // ngspice repeats a time point at breakpoints, so only a decrease is refused
        const std::vector<double>& time = wave.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            fail_at(path, line_number, wave.names.front() + " decreases");
    }
    if (wave.columns.front().empty())
        fail(path + ": no data rows");
    return wave;
}

// EDGES AND PHASE

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge) {
    if (t.size() != v.size())
        fail("time and value vectors differ in length");
    std::vector<double> times;
    for (std::size_t k = 1; k < t.size(); ++k) {
        bool crossed = edge == Edge::rising ? (v[k - 1] < level && v[k] >= level)
                                            : (v[k - 1] > level && v[k] <= level);
        if (crossed)
            times.push_back(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]));
    }
    return times;
}

std::vector<double> within(const std::vector<double>& times, double from, double to) {
    std::vector<double> selected;
    for (double time : times)
        if (time >= from && time < to)
            selected.push_back(time);
    return selected;
}

std::vector<double> rise_times(const std::vector<double>& t, const std::vector<double>& v, double low, double high,
                               double from) {
    if (!(high > low))
        fail("the rise time needs its high level above its low level");
    std::vector<double> starts = crossings(t, v, low, Edge::rising);
    std::vector<double> times;
    for (double end : crossings(t, v, high, Edge::rising)) {
        if (end < from)
            continue;
        auto start = std::upper_bound(starts.begin(), starts.end(), end);
        if (start == starts.begin())
            fail("an edge passes its high level without passing its low level first");
        times.push_back(end - *(start - 1));
    }
    return times;
}

double alternation(const std::vector<double>& periods, int trend_order) {
    if (trend_order < 0)
        fail("the trend's order must not be negative");
    const std::size_t terms = static_cast<std::size_t>(trend_order) + 2;
    if (periods.size() < terms + 2)
        fail("the alternation needs at least " + std::to_string(terms + 2) + " periods");
    const double centre = 0.5 * static_cast<double>(periods.size() - 1);
    std::vector<std::vector<double>> rows;
    for (std::size_t k = 0; k < periods.size(); ++k) {
        const double u = (static_cast<double>(k) - centre) / centre;
        std::vector<double> row(terms, 1.0);
        for (std::size_t power = 1; power + 1 < terms; ++power)
            row[power] = row[power - 1] * u;
        row.back() = k % 2 == 0 ? 1.0 : -1.0;
        rows.push_back(row);
    }
    return std::abs(least_squares(rows, periods, "the alternation fit").back());
}

int count_edges(const std::vector<double>& edges, double from, double to) {
    return static_cast<int>(within(edges, from, to).size());
}

double frequency(const std::vector<double>& edges, double from, double to) {
    std::vector<double> selected = within(edges, from, to);
    if (selected.size() < 2)
        fail("fewer than 2 edges in the frequency window");
    double span = selected.back() - selected.front();
    if (!(span > 0.0))
        fail("edges in the frequency window do not advance");
    return static_cast<double>(selected.size() - 1) / span;
}

std::vector<double> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                 double period) {
    std::vector<double> errors;
    for (const PhasePair& pair : phase_pairs(ref_edges, fb_edges, period))
        errors.push_back(pair.error);
    return errors;
}

std::vector<PhasePair> phase_pairs(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                   double period) {
    if (!(period > 0.0))
        fail("period must be positive");
    const double half = 0.5 * period;
    std::vector<PhasePair> errors;
    std::size_t next = 0;  // first fb edge still free

    for (double ref : ref_edges) {
        while (next < fb_edges.size() && fb_edges[next] < ref - half)
            ++next;

        std::size_t best = fb_edges.size();
        for (std::size_t k = next; k < fb_edges.size() && fb_edges[k] <= ref + half; ++k)
            if (best == fb_edges.size() || std::abs(fb_edges[k] - ref) < std::abs(fb_edges[best] - ref))
                best = k;
        if (best == fb_edges.size())
            continue;

        errors.push_back({ref, fb_edges[best] - ref});
        next = best + 1;
    }
    return errors;
}

// LOCK

SettleFigures settle_figures(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, double fref,
                             double end, double freq_window, int cycles) {
    if (!(fref > 0.0))
        fail("reference frequency must be positive");
    if (!(freq_window > 0.0))
        fail("frequency window must be positive");
    if (cycles < 2)
        fail("phase wander needs 2 cycles or more");

    double fb_frequency = frequency(fb_edges, end - freq_window, end);

    std::vector<double> ref_before_end;
    for (double edge : ref_edges)
        if (edge < end)
            ref_before_end.push_back(edge);
    std::vector<double> errors = phase_errors(ref_before_end, fb_edges, 1.0 / fref);
    if (errors.size() < static_cast<std::size_t>(cycles))
        fail("only " + std::to_string(errors.size()) + " paired reference edges before the end");

    // The last errors must be the last reference cycles, with no edge left unpaired among them
    std::vector<double> last(errors.end() - cycles, errors.end());
    std::vector<double> last_ref(ref_before_end.end() - cycles, ref_before_end.end());
    std::vector<double> last_fb = within(fb_edges, last_ref.front() - 0.5 / fref, last_ref.back() + 0.5 / fref);
    if (last_fb.size() != static_cast<std::size_t>(cycles))
        fail("the last " + std::to_string(cycles) + " reference cycles hold " + std::to_string(last_fb.size()) +
             " feedback edges");

    return {std::abs(ppm_error(fb_frequency, fref)), peak_to_peak(last), std::abs(mean(last))};
}

double response_difference(const std::vector<double>& circuit, const std::vector<double>& model, double step,
                           int final_cycles) {
    if (step == 0.0)
        fail("the step must not be zero");
    if (final_cycles < 1)
        fail("the final mean needs one cycle or more");
    const std::size_t common = std::min(circuit.size(), model.size());
    if (common < 2 * static_cast<std::size_t>(final_cycles))
        fail("the traces hold " + std::to_string(common) + " common cycles, fewer than twice the final window");

    auto final_mean = [&](const std::vector<double>& trace) {
        return mean(std::vector<double>(trace.begin() + static_cast<long>(common) - final_cycles,
                                        trace.begin() + static_cast<long>(common)));
    };
    const double circuit_final = final_mean(circuit);
    const double model_final = final_mean(model);

    double largest = 0.0;
    for (std::size_t k = 0; k < common; ++k)
        largest = std::max(largest, std::abs((circuit[k] - circuit_final) - (model[k] - model_final)));
    return largest / std::abs(step);
}

double cycle_change_difference(const std::vector<double>& circuit, const std::vector<double>& model, int cycles) {
    if (cycles < 1)
        fail("the comparison needs one cycle or more");
    const std::size_t needed = static_cast<std::size_t>(cycles) + 1;
    if (circuit.size() < needed || model.size() < needed)
        fail("the traces hold fewer than " + std::to_string(needed) + " phase errors from the start");
    double largest = 0.0;
    for (std::size_t k = 1; k < needed; ++k) {
        const double circuit_change = circuit[k] - circuit[k - 1], model_change = model[k] - model[k - 1];
        if (circuit_change == 0.0)
            fail("the circuit's phase error does not change in cycle " + std::to_string(k) + ", which gives no share");
        largest = std::max(largest, std::abs(model_change - circuit_change) / std::abs(circuit_change));
    }
    return largest;
}

// PRE-ROLL

PrerollFigures preroll_figures(const PrerollInput& input, const Polynomial& fit) {
    if (!(input.frequency_hz > 0.0) || !(input.target_hz > 0.0))
        fail("frequencies must be positive");

    PrerollFigures figures;
    figures.table_hz = fit.eval(input.vctrl);
    figures.agreement_pct = std::abs(input.frequency_hz / figures.table_hz - 1.0) * 100.0;
    figures.kick_v = input.vctrl - input.preset;

    const double slope = fit.slope(input.vctrl);
    if (!(slope > 0.0))
        fail("the band's fit does not rise at the pre-roll's vctrl");
    figures.preset_v = input.vctrl + (input.target_hz - input.frequency_hz) / slope;
    return figures;
}

// STATISTICS

double peak_to_peak(const std::vector<double>& values) {
    if (values.empty())
        fail("peak-to-peak of no values");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

double mean(const std::vector<double>& values) {
    if (values.empty())
        fail("mean of no values");
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

double ppm_error(double measured, double target) {
    if (target == 0.0)
        fail("ppm error against a zero target");
    return (measured - target) / target * 1e6;
}

// INTEGRALS AND ENVELOPE

double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    return integral(t, v, from, to) / (to - from);
}

double average_power(const std::vector<double>& t, const std::vector<double>& current, double vdd, double from,
                     double to) {
    return std::abs(vdd * integral(t, current, from, to)) / (to - from);
}

double envelope_time(const std::vector<double>& t, const std::vector<double>& v, double fraction, double final_from) {
    check_samples(t, v);
    if (!(fraction > 0.0 && fraction <= 1.0))
        fail("envelope fraction must be in (0, 1]");

    double final_amplitude = -1.0;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= final_from)
            final_amplitude = std::max(final_amplitude, std::abs(v[k]));
    if (final_amplitude < 0.0)
        fail("no samples after the start of the final window");
    if (final_amplitude < 1e-3)
        fail("final amplitude is under 1 mV");

    // Interpolate on v itself, towards the threshold of the sample's own sign
    const double threshold = fraction * final_amplitude;
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (std::abs(v[k]) < threshold)
            continue;
        if (k == 0)
            return t[0];
        double level = v[k] > 0.0 ? threshold : -threshold;
        return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]);
    }
    fail("envelope never reaches the threshold");
}

// TUNING TABLES

TuningTable read_tuning(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open");

    TuningTable table;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;

        long band = 0;
        double vctrl = 0.0, freq_ghz = 0.0;
        if (fields.size() != 3)
            fail_at(path, line_number, "expected band, vctrl and frequency");
        if (!parse_integer(fields[0], band) || band < 0 || band > 15)
            fail_at(path, line_number, "band must be an integer from 0 to 15");
        if (!parse_number(fields[1], vctrl) || !parse_number(fields[2], freq_ghz))
            fail_at(path, line_number, "not a number");

        TuningBand& entry = table.bands[static_cast<int>(band)];
        if (!entry.vctrl.empty() && vctrl <= entry.vctrl.back())
            fail_at(path, line_number, "vctrl of band " + std::to_string(band) + " does not increase");
        entry.vctrl.push_back(vctrl);
        entry.freq_ghz.push_back(freq_ghz);
    }

    if (table.bands.empty())
        fail(path + ": no tuning points");
    for (const auto& [number, band] : table.bands)
        if (band.vctrl.size() < 2)
            fail(path + ": band " + std::to_string(number) + " has fewer than 2 points");
    return table;
}

double frequency_at(const TuningBand& band, double vctrl) {
    if (band.vctrl.empty() || vctrl < band.vctrl.front() || vctrl > band.vctrl.back())
        fail("vctrl " + std::to_string(vctrl) + " V is outside the band's table");
    return interpolate(band.vctrl, band.freq_ghz, vctrl);
}

Range covered_range(const TuningTable& table, double target_ghz) {
    std::vector<Range> intervals;
    for (const auto& entry : table.bands) {
        const TuningBand& band = entry.second;
        double first = band.freq_ghz.front(), last = band.freq_ghz.back();
        intervals.push_back({std::min(first, last), std::max(first, last)});
    }
    std::sort(intervals.begin(), intervals.end(), [](const Range& a, const Range& b) { return a.low < b.low; });

    // Merge overlapping or touching bands
    std::vector<Range> merged;
    for (const Range& interval : intervals) {
        if (!merged.empty() && interval.low <= merged.back().high)
            merged.back().high = std::max(merged.back().high, interval.high);
        else
            merged.push_back(interval);
    }

    for (const Range& range : merged)
        if (target_ghz >= range.low && target_ghz <= range.high)
            return range;
    fail("no band range contains " + std::to_string(target_ghz) + " GHz");
}

double least_overlap_pct(const TuningTable& table) {
    double least = std::numeric_limits<double>::infinity();
    for (auto lower = table.bands.begin(); lower != table.bands.end(); ++lower) {
        auto upper = std::next(lower);
        if (upper == table.bands.end() || upper->first != lower->first + 1)
            continue;

        const TuningBand& low_band = lower->second;
        const TuningBand& high_band = upper->second;
        double low_span = low_band.freq_ghz.back() - low_band.freq_ghz.front();
        double high_span = high_band.freq_ghz.back() - high_band.freq_ghz.front();
        if (!(low_span > 0.0 && high_span > 0.0))
            fail("frequency of band " + std::to_string(lower->first) + " or " + std::to_string(upper->first) +
                 " does not rise with vctrl");

        double overlap = low_band.freq_ghz.back() - high_band.freq_ghz.front();
        least = std::min(least, 100.0 * overlap / std::min(low_span, high_span));
    }
    if (std::isinf(least))
        fail("no adjacent bands in the tuning table");
    return least;
}

int select_band(const TuningTable& table, double target_ghz, double vcal) {
    int selected = -1;
    for (const auto& [number, band] : table.bands)
        if (frequency_at(band, vcal) < target_ghz)
            selected = number;
    return selected;
}

// POLYNOMIAL FIT

double Polynomial::eval(double x) const {
    double sum = 0.0;
    for (auto c = coefficients.rbegin(); c != coefficients.rend(); ++c)
        sum = sum * x + *c;
    return sum;
}

double Polynomial::slope(double x) const {
    double sum = 0.0;
    for (std::size_t k = coefficients.size(); k-- > 1;)
        sum = sum * x + static_cast<double>(k) * coefficients[k];
    return sum;
}

double Polynomial::solve(double target, double low, double high) const {
    double low_error = eval(low) - target;
    double high_error = eval(high) - target;
    if (low_error == 0.0)
        return low;
    if (high_error == 0.0)
        return high;
    if ((low_error < 0.0) == (high_error < 0.0))
        fail("target " + std::to_string(target) + " is not bracketed by the search interval");

    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high);
        if (middle == low || middle == high)
            break;
        double middle_error = eval(middle) - target;
        if ((middle_error < 0.0) == (low_error < 0.0)) {
            low = middle;
            low_error = middle_error;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& y,
                                  const std::string& what) {
    if (rows.empty() || rows.size() != y.size())
        fail(what + " needs one value for each row of its basis");
    const std::size_t size = rows.front().size();
    if (size == 0 || rows.size() < size)
        fail(what + " needs more points than terms");

    // Normal equations, augmented with the right-hand side
    std::vector<std::vector<double>> matrix(size, std::vector<double>(size + 1, 0.0));
    for (std::size_t point = 0; point < rows.size(); ++point) {
        if (rows[point].size() != size)
            fail(what + " has basis rows of different lengths");
        for (std::size_t row = 0; row < size; ++row) {
            for (std::size_t column = 0; column < size; ++column)
                matrix[row][column] += rows[point][row] * rows[point][column];
            matrix[row][size] += y[point] * rows[point][row];
        }
    }

    // Gaussian elimination with partial pivoting
    for (std::size_t pivot = 0; pivot < size; ++pivot) {
        std::size_t best = pivot;
        for (std::size_t row = pivot + 1; row < size; ++row)
            if (std::abs(matrix[row][pivot]) > std::abs(matrix[best][pivot]))
                best = row;
        if (std::abs(matrix[best][pivot]) < 1e-12 * static_cast<double>(rows.size()))
            fail(what + " is singular");
        std::swap(matrix[pivot], matrix[best]);
        for (std::size_t row = pivot + 1; row < size; ++row) {
            double factor = matrix[row][pivot] / matrix[pivot][pivot];
            for (std::size_t column = pivot; column <= size; ++column)
                matrix[row][column] -= factor * matrix[pivot][column];
        }
    }
    std::vector<double> solution(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = matrix[row][size];
        for (std::size_t column = row + 1; column < size; ++column)
            sum -= matrix[row][column] * solution[column];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

Polynomial fit_polynomial(const std::vector<double>& x, const std::vector<double>& y, int order) {
    if (order < 0 || x.size() != y.size() || x.size() < static_cast<std::size_t>(order) + 1)
        fail("polynomial fit needs more points than its order");
    const std::size_t size = static_cast<std::size_t>(order) + 1;

    // Centre and scale x to keep the normal equations well conditioned
    double centre = mean(x);
    double scale = 0.0;
    for (double value : x)
        scale = std::max(scale, std::abs(value - centre));
    if (scale == 0.0)
        fail("polynomial fit needs distinct x values");

    std::vector<std::vector<double>> rows;
    for (double value : x) {
        const double u = (value - centre) / scale;
        std::vector<double> powers(size, 1.0);
        for (std::size_t k = 1; k < size; ++k)
            powers[k] = powers[k - 1] * u;
        rows.push_back(powers);
    }
    std::vector<double> scaled = least_squares(rows, y, "polynomial fit");

    // Expand sum a_k u^k with u = (x - centre)/scale into powers of x
    Polynomial fit;
    fit.coefficients.assign(size, 0.0);
    std::vector<double> term{1.0};  // u^k in powers of x
    for (std::size_t k = 0; k < size; ++k) {
        for (std::size_t power = 0; power < term.size(); ++power)
            fit.coefficients[power] += scaled[k] * term[power];
        std::vector<double> next(term.size() + 1, 0.0);
        for (std::size_t power = 0; power < term.size(); ++power) {
            next[power] -= term[power] * centre / scale;
            next[power + 1] += term[power] / scale;
        }
        term = next;
    }
    return fit;
}

}  // namespace timba
