#include "measure.hpp"
#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace timba;

namespace {

using Figures = std::vector<std::pair<std::string, double>>;

const char* usage =
    "usage:\n"
    "  timba_measure tuning TABLE --target GHZ\n"
    "  timba_measure fit TABLE --band B --target GHZ\n"
    "  timba_measure settle WAVE --ref COL --fb COL --level V --fref HZ --end S --freq-window S --cycles N\n"
    "  timba_measure compare WAVE --ref COL --fb COL --level V --fref HZ --from S --model FILE --step S --final-cycles N\n"
    "        --second-at S --cycles N --lead WAVE --lead-model FILE --lag WAVE --lag-model FILE --ten-ref COL\n"
    "        --ten-fb COL --ten-from S\n"
    "  timba_measure start WAVE --ref COL --fb COL --level V --fref HZ --from S --end S --cycles N\n"
    "  timba_measure preroll WAVE --osc COL --vctrl COL --table TABLE --band B --target GHZ --preset V --from S --to S\n"
    "  timba_measure edges WAVE --fb COL --ref COL --low V --high V --level V --from S\n"
    "  timba_measure count WAVE --fb COL --osc COL --level V --osc-level V --from S --cycles N\n"
    "  timba_measure frequency WAVE --col COL --level V --from S --to S\n"
    "  timba_measure average WAVE --col COL --from S --to S\n"
    "  timba_measure power WAVE --current COL --vdd V --from S --to S\n"
    "  timba_measure startup WAVE --col COL --fraction F --start S --final-from S\n";

// Every option of a subcommand is required
class Options : public CommandLine {
public:
    using CommandLine::CommandLine;

    int count(const std::string& name) const { return integer(name, 1, 1000000, "not a positive count"); }
    int code(const std::string& name) const { return integer(name, 0, 15, "not a band code from 0 to 15"); }
};

std::vector<double> rising_edges(const Waveform& wave, const std::string& column, double level) {
    return crossings(wave.time(), wave.column(column), level, Edge::rising);
}

// SUBCOMMANDS

Figures run_tuning(const std::string& path, const Options& options) {
    TuningTable table = read_tuning(path);
    Range range = covered_range(table, options.number("target"));
    return {{"range_low_ghz", range.low},
            {"range_high_ghz", range.high},
            {"band_overlap_pct", least_overlap_pct(table)}};
}

// Cubic fit of one band, its lock voltage and the flatness of its gain over the drift window
Figures fit_band(const TuningTable& table, int band, double target_ghz) {
    const TuningBand& entry = table.bands.at(band);
    if (entry.vctrl.size() < 4)
        throw std::runtime_error("band " + std::to_string(band) + " has fewer than 4 points for a cubic");
    std::vector<double> freq_hz;
    for (double value : entry.freq_ghz)
        freq_hz.push_back(value * 1e9);
    Polynomial fit = fit_polynomial(entry.vctrl, freq_hz, 3);
    double vlock = fit.solve(target_ghz * 1e9, entry.vctrl.front(), entry.vctrl.back());

    const double drift_low = 0.325, drift_high = 0.825, centre = 0.575;
    double spread = 0.0;
    for (int k = 0; k <= 50; ++k) {
        double vctrl = drift_low + (drift_high - drift_low) * k / 50.0;
        spread = std::max(spread, std::abs(fit.slope(vctrl) / fit.slope(centre) - 1.0));
    }

    Figures figures{{"band", band}};
    for (std::size_t k = 0; k < fit.coefficients.size(); ++k)
        figures.push_back({"fit_c" + std::to_string(k), fit.coefficients[k]});
    figures.push_back({"vlock_v", vlock});
    figures.push_back({"kvco_mhz_per_v", fit.slope(vlock) / 1e6});
    figures.push_back({"kvco_spread_pct", spread * 100.0});
    return figures;
}

Figures run_fit(const std::string& path, const Options& options) {
    TuningTable table = read_tuning(path);
    int band = options.code("band");
    if (table.bands.count(band) == 0)
        throw std::runtime_error("the table has no band " + std::to_string(band));
    return fit_band(table, band, options.number("target"));
}

Figures run_settle(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    double level = options.number("level");
    SettleFigures settle = settle_figures(rising_edges(wave, options.text("ref"), level),
                                          rising_edges(wave, options.text("fb"), level), options.number("fref"),
                                          options.number("end"), options.number("freq-window"),
                                          options.count("cycles"));
    return {{"settle_freq_error_ppm", settle.freq_error_ppm},
            {"settle_phase_wander_ps", settle.phase_wander_s * 1e12},
            {"settle_phase_offset_ps", settle.phase_offset_s * 1e12}};
}

// The circuit's phase errors (fb - ref) at the reference edges in [from, to)
std::vector<PhasePair> circuit_pairs(const Waveform& wave, const std::string& ref, const std::string& fb, double level,
                                     double period, double from, double to) {
    std::vector<double> ref_edges = within(rising_edges(wave, ref, level), from, to);
    std::vector<PhasePair> pairs = phase_pairs(ref_edges, rising_edges(wave, fb, level), period);
    if (pairs.size() != ref_edges.size())
        throw std::runtime_error("a reference edge after " + std::to_string(from) + " s has no feedback edge");
    return pairs;
}

// A model trace (reference edge, phase error as reference less feedback), as circuit pairs
std::vector<PhasePair> model_pairs(const std::string& path) {
    Waveform wave = read_waveform(path);
    std::vector<PhasePair> pairs;
    const std::vector<double>& error = wave.column("phase_error_s");
    for (std::size_t k = 0; k < wave.time().size(); ++k)
        pairs.push_back({wave.time()[k], -error[k]});
    return pairs;
}

std::vector<double> errors_of(const std::vector<PhasePair>& pairs) {
    std::vector<double> errors;
    for (const PhasePair& pair : pairs)
        errors.push_back(pair.error);
    return errors;
}

std::vector<double> errors_of(const std::vector<PhasePair>& pairs, double from, double to) {
    std::vector<double> errors;
    for (const PhasePair& pair : pairs)
        if (pair.ref >= from && pair.ref < to)
            errors.push_back(pair.error);
    return errors;
}

// The settling run's first phase error after --from and its signed mean over the last N cycles before --end, so
// that the model can start from the same distance to its own settled error
Figures run_start(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    const double period = 1.0 / options.number("fref"), from = options.number("from"), end = options.number("end");
    std::vector<double> errors =
        errors_of(circuit_pairs(wave, options.text("ref"), options.text("fb"), options.number("level"), period, from, end));
    const std::size_t cycles = static_cast<std::size_t>(options.count("cycles"));
    if (errors.size() < cycles + 1)
        throw std::runtime_error("the run holds too few reference cycles between --from and --end");
    return {{"start_error_s", errors.front()},
            {"settled_error_s", mean(std::vector<double>(errors.end() - static_cast<long>(cycles), errors.end()))}};
}

// model_error_pct is the largest of the shares below. Three phase steps are compared cycle by cycle: the small
// step of the feedback phase at --second-at inside the settling run, and the ten-cycle runs' leading and lagging
// starts, each apart. The settling run's start (30 mV and 100 ps off lock) is compared only as a whole response
// about its final mean, because its drift and its correction cancel within a few cycles.
Figures run_compare(const std::string& path, const Options& options) {
    const double level = options.number("level"), fref = options.number("fref");
    if (!(fref > 0.0))
        throw std::runtime_error("--fref must be positive");
    const double period = 1.0 / fref, from = options.number("from"), second = options.number("second-at");
    if (!(second > from))
        throw std::runtime_error("--second-at must follow --from");
    const int cycles = options.count("cycles");

    Waveform wave = read_waveform(path);
    std::vector<PhasePair> circuit = circuit_pairs(wave, options.text("ref"), options.text("fb"), level, period, from,
                                                   wave.time().back());
    std::vector<PhasePair> model = model_pairs(options.text("model"));
    if (model.empty() || std::abs(model.front().ref - circuit.front().ref) > 0.5 * period)
        throw std::runtime_error("the model's first reference edge is not the settling run's");

    std::vector<double> circuit_start = errors_of(circuit, from, second), model_start = errors_of(model, from, second);
    std::vector<double> circuit_small = errors_of(circuit, second, INFINITY), model_small = errors_of(model, second, INFINITY);
    const double step_share = response_difference(circuit_start, model_start, options.number("step"),
                                                  options.count("final-cycles"));
    const double small_share = cycle_change_difference(circuit_small, model_small, cycles);

    Figures figures{{"model_step_error_pct", step_share * 100.0}, {"model_small_error_pct", small_share * 100.0}};
    double largest = std::max(step_share, small_share);
    for (const std::string side : {"lead", "lag"}) {
        Waveform ten = read_waveform(options.text(side));
        const double release = options.number("ten-from");
        std::vector<double> circuit_ten = errors_of(
            circuit_pairs(ten, options.text("ten-ref"), options.text("ten-fb"), level, period, release, ten.time().back()));
        std::vector<double> model_ten = errors_of(model_pairs(options.text(side + "-model")));
        const double share = cycle_change_difference(circuit_ten, model_ten, cycles);
        figures.push_back({"model_" + side + "_error_pct", share * 100.0});
        largest = std::max(largest, share);
    }
    figures.push_back({"model_error_pct", largest * 100.0});
    return figures;
}

// The PFD's input edges after --from: the slowest rise from --low to --high, and the alternation of the periods
// between rising crossings of --level once a cubic trend (the loop's own transient) is removed
Figures run_edges(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    const double from = options.number("from"), level = options.number("level");
    Figures figures;
    for (const auto& [name, column] : {std::pair<std::string, std::string>{"fb", options.text("fb")},
                                       std::pair<std::string, std::string>{"ref", options.text("ref")}}) {
        std::vector<double> rises =
            rise_times(wave.time(), wave.column(column), options.number("low"), options.number("high"), from);
        if (rises.empty())
            throw std::runtime_error(column + " has no whole rising edge after --from");
        std::vector<double> edges = within(rising_edges(wave, column, level), from, INFINITY);
        std::vector<double> periods;
        for (std::size_t k = 1; k < edges.size(); ++k)
            periods.push_back(edges[k] - edges[k - 1]);
        figures.push_back({name + "_edge_ps", *std::max_element(rises.begin(), rises.end()) * 1e12});
        figures.push_back({name + "_alternation_ps", alternation(periods, 3) * 1e12});
        figures.push_back({name + "_periods", static_cast<double>(periods.size())});
    }
    return figures;
}

Figures run_preroll(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    double from = options.number("from"), to = options.number("to");

    TuningTable table = read_tuning(options.text("table"));
    int band = options.code("band");
    if (table.bands.count(band) == 0)
        throw std::runtime_error("the table has no band " + std::to_string(band));
    const TuningBand& entry = table.bands.at(band);
    std::vector<double> freq_hz;
    for (double value : entry.freq_ghz)
        freq_hz.push_back(value * 1e9);
    Polynomial fit = fit_polynomial(entry.vctrl, freq_hz, 3);

    PrerollInput input;
    input.frequency_hz = frequency(rising_edges(wave, options.text("osc"), 0.0), from, to);
    input.vctrl = average(wave.time(), wave.column(options.text("vctrl")), from, to);
    input.preset = options.number("preset");
    input.target_hz = options.number("target") * 1e9;
    PrerollFigures figures = preroll_figures(input, fit);

    return {{"preroll_frequency_hz", input.frequency_hz},
            {"preroll_vctrl_v", input.vctrl},
            {"table_frequency_hz", figures.table_hz},
            {"oscillator_agreement_pct", figures.agreement_pct},
            {"start_kick_v", figures.kick_v},
            {"preset_vctrl_v", figures.preset_v}};
}

Figures run_count(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    std::size_t cycles = static_cast<std::size_t>(options.count("cycles"));
    double from = options.number("from");
    std::vector<double> fb_edges = rising_edges(wave, options.text("fb"), options.number("level"));
    std::vector<double> osc_edges = rising_edges(wave, options.text("osc"), options.number("osc-level"));

    std::size_t first = 0;
    while (first < fb_edges.size() && fb_edges[first] < from)
        ++first;
    if (first + cycles >= fb_edges.size())
        throw std::runtime_error("fewer than " + std::to_string(cycles) + " fb cycles after --from");

    return {{"vco_cycles", count_edges(osc_edges, fb_edges[first], fb_edges[first + cycles])}};
}

Figures run_frequency(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    std::vector<double> edges = rising_edges(wave, options.text("col"), options.number("level"));
    return {{"frequency_hz", frequency(edges, options.number("from"), options.number("to"))}};
}

Figures run_average(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    return {{"average", average(wave.time(), wave.column(options.text("col")), options.number("from"),
                                options.number("to"))}};
}

Figures run_power(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    double watts = average_power(wave.time(), wave.column(options.text("current")), options.number("vdd"),
                                 options.number("from"), options.number("to"));
    return {{"power_mw", watts * 1e3}};
}

Figures run_startup(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    double start = options.number("start");
    double reached = envelope_time(wave.time(), wave.column(options.text("col")), options.number("fraction"),
                                   options.number("final-from"));
    if (reached < start)
        throw std::runtime_error("envelope reaches the threshold before --start");
    return {{"startup_ns", (reached - start) * 1e9}};
}

struct Subcommand {
    Figures (*run)(const std::string&, const Options&);
    std::vector<std::string> options;
};

const std::map<std::string, Subcommand> subcommands{
    {"tuning", {run_tuning, {"target"}}},
    {"fit", {run_fit, {"band", "target"}}},
    {"settle", {run_settle, {"ref", "fb", "level", "fref", "end", "freq-window", "cycles"}}},
    {"compare", {run_compare, {"ref", "fb", "level", "fref", "from", "model", "step", "final-cycles", "second-at",
                                "cycles", "lead", "lead-model", "lag", "lag-model", "ten-ref", "ten-fb", "ten-from"}}},
    {"start", {run_start, {"ref", "fb", "level", "fref", "from", "end", "cycles"}}},
    {"preroll", {run_preroll, {"osc", "vctrl", "table", "band", "target", "preset", "from", "to"}}},
    {"edges", {run_edges, {"fb", "ref", "low", "high", "level", "from"}}},
    {"count", {run_count, {"fb", "osc", "level", "osc-level", "from", "cycles"}}},
    {"frequency", {run_frequency, {"col", "level", "from", "to"}}},
    {"average", {run_average, {"col", "from", "to"}}},
    {"power", {run_power, {"current", "vdd", "from", "to"}}},
    {"startup", {run_startup, {"col", "fraction", "start", "final-from"}}},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3 || subcommands.count(argv[1]) == 0) {
        std::cerr << usage;
        return 2;
    }

    // Figures are printed only once all of them are known
    try {
        const Subcommand& subcommand = subcommands.at(argv[1]);
        Figures figures = subcommand.run(argv[2], Options(argc, argv, subcommand.options));
        for (const auto& [name, value] : figures)
            std::printf("%s = %.12g\n", name.c_str(), value);
    } catch (const std::exception& error) {
        std::cerr << "timba_measure " << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
