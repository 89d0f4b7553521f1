#include "measure.hpp"
#include "options.hpp"
#include "pump.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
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
    "  pump_measure gain WAVE --col COL --first S --period S --slide S --span S --settle N --up A --down A\n"
    "               --window N --lock S --up-col COL --dn-col COL --supply V [--vctrl COL]\n"
    "  pump_measure offset WAVE --col COL --first S --period S --slide S --span S --settle N\n"
    "  pump_measure table WAVE --col COL --first S --period S --slide S --span S --settle N --up A --down A [--stream LOG]\n"
    "  pump_measure rest LOG --up A --down A [--period S]\n"
    "  pump_measure memory WAVE --col COL --first S --period S --slide S --span S --settle N --vctrl COL --rest LOG\n"
    "               --at S[,S...]\n"
    "  pump_measure spur WAVE --col COL --fref HZ --from S --cycles N --table TUNING --target GHZ --centre V\n"
    "  pump_measure filter WAVE --g COL --b COL\n";

// Every option of a subcommand is required, and a count may be zero
class Options : public CommandLine {
public:
    using CommandLine::CommandLine;

    int count(const std::string& name) const { return integer(name, 0, 1000000, "not a count"); }
};

bool given(int argc, char** argv, const std::string& name) {
    return std::find(argv + 3, argv + argc, "--" + name) != argv + argc;
}

std::vector<double> number_list(const std::string& text) {
    std::vector<double> numbers;
    std::string::size_type start = 0;
    while (true) {
        std::string::size_type comma = text.find(',', start);
        std::string field = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (field.empty() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("'" + field + "' in '" + text + "' is not a number");
        numbers.push_back(value);
        if (comma == std::string::npos)
            return numbers;
        start = comma + 1;
    }
}

void print_table(const ChargeTable& table, double current) {
    if (!(current > 0.0))
        throw std::runtime_error("the DC pump current must be positive");
    std::printf("offset_s =");
    for (double offset : table.offsets)
        std::printf(" %.6g", offset);
    std::printf("\ncharge_s =");
    for (double charge : table.charges)
        std::printf(" %.6g", charge / current);
    std::printf("\n");
}

// SUBCOMMANDS

// Cycle charges of a sliding run. Fb edge k of the measured run trails ref edge k by k*slide - span; the first
// `settle` cycles are skipped.
ChargeTable slide_charges(const Waveform& wave, const Options& options) {
    double period = options.number("period"), slide = options.number("slide"), span = options.number("span");
    if (!(slide > 0.0) || !(span > 0.0))
        throw std::runtime_error("--slide and --span must be positive");
    int cycles = static_cast<int>(std::lround(2.0 * span / slide)) + 1;
    double first = options.number("first") + options.count("settle") * period;
    ChargeTable table;
    table.charges = cycle_charges(wave.time(), wave.column(options.text("col")), first, period, cycles);
    for (int k = 0; k < cycles; ++k)
        table.offsets.push_back(k * slide - span);
    return table;
}

// Mean vctrl of each cycle of the slide
std::vector<double> slide_vctrl(const Waveform& wave, const Options& options) {
    double period = options.number("period");
    int cycles = static_cast<int>(std::lround(2.0 * options.number("span") / options.number("slide"))) + 1;
    double first = options.number("first") + options.count("settle") * period;
    return cycle_means(wave.time(), wave.column(options.text("vctrl")), first, period, cycles);
}

Figures run_gain(const std::string& path, const Options& options, bool vctrl) {
    Waveform wave = read_waveform(path);
    ChargeTable slide = slide_charges(wave, options);
    double period = options.number("period");
    double first = options.number("first") + options.count("settle") * period;

    double up = options.number("up"), down = options.number("down");
    int points = options.count("window");
    GainFigures gain = pump_gain(slide.offsets, slide.charges, (up + down) / 2.0, points, options.number("lock"));

    // Each window's slope with its mean vctrl, on stderr, and the extremes of that mean as figures
    Figures levels;
    if (vctrl) {
        std::vector<double> slopes = window_slopes(slide.offsets, slide.charges, points);
        std::vector<double> offsets = window_means(slide.offsets, points);
        std::vector<double> means = window_means(slide_vctrl(wave, options), points);
        for (std::size_t k = 0; k < slopes.size(); ++k)
            std::fprintf(stderr, "window at %.1f ps: slope %.4f of the DC current, mean vctrl %.5f V\n",
                         offsets[k] * 1e12, slopes[k] / ((up + down) / 2.0), means[k]);
        auto [least, greatest] = std::minmax_element(means.begin(), means.end());
        levels = {{"window_vctrl_min_v", *least}, {"window_vctrl_max_v", *greatest}};
    }

    // Reset pulse: both outputs of the PFD in the cycle at zero offset, where each lasts the overlap
    double level = options.number("supply") / 2.0;
    double centre = first + std::lround(options.number("span") / options.number("slide")) * period;
    double reset = (pulse_width(wave.time(), wave.column(options.text("up-col")), level, centre - period / 2.0) +
                    pulse_width(wave.time(), wave.column(options.text("dn-col")), level, centre - period / 2.0)) /
                   2.0;
    Figures figures{{"gain_ratio", gain.lock_ratio},
                    {"gain_min", gain.least_ratio},
                    {"gain_max", gain.greatest_ratio},
                    {"static_offset_ps", gain.static_offset_s * 1e12},
                    {"reset_ps", reset * 1e12},
                    {"reset_s", reset}};
    figures.insert(figures.end(), levels.begin(), levels.end());
    return figures;
}

// Static offset alone, for the spur run before the DC table is known
Figures run_offset(const std::string& path, const Options& options) {
    ChargeTable slide = slide_charges(read_waveform(path), options);
    return {{"static_offset_s", zero_crossing(slide.offsets, slide.charges)}};
}

// The model's charge table over the mean DC current: the slide's cycles, and any streams beyond its span with the
// saturated PFD at a whole period
void run_table(const std::string& path, const Options& options, bool stream) {
    double up = options.number("up"), down = options.number("down");
    ChargeTable table = slide_charges(read_waveform(path), options);
    if (stream) {
        std::vector<PulseCharge> streams = read_pulses(options.text("stream"), "stream_charge");
        for (const PulseCharge& pulse : streams)
            std::fprintf(stderr, "stream at %.1f ps: %.4f fC, mean vctrl %.5f V\n", pulse.offset * 1e12,
                         pulse.charge * 1e15, pulse.vctrl);
        table = with_saturation(merge_charges(table, pulse_table(streams)), options.number("period"), up, down);
    }
    print_table(table, (up + down) / 2.0);
}

// The same from single pulses after hold, closed at a whole period when one is given
void run_rest(const std::string& path, const Options& options, bool saturated) {
    double up = options.number("up"), down = options.number("down");
    ChargeTable table = pulse_table(read_pulses(path, "rest_pulse"));
    if (saturated)
        table = with_saturation(table, options.number("period"), up, down);
    print_table(table, (up + down) / 2.0);
}

// The first pulse after hold against the slide's cycle at the same offset; each point on stderr
Figures run_memory(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    std::vector<MemoryPoint> points = pump_memory(slide_charges(wave, options), slide_vctrl(wave, options),
                                                  read_pulses(options.text("rest"), "rest_pulse"),
                                                  number_list(options.text("at")));
    for (const MemoryPoint& point : points)
        std::fprintf(stderr,
                     "memory at %.1f ps: slide %.4f fC at %.5f V, rest %.4f fC at %.5f V, difference %+.2f%%\n",
                     point.offset * 1e12, point.slide_charge * 1e15, point.slide_vctrl, point.rest_charge * 1e15,
                     point.rest_vctrl, point.difference_pct);
    return {{"pump_memory_pct", memory_pct(points)}};
}

Figures run_spur(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    double fref = options.number("fref");
    double ripple = fourier_amplitude(wave.time(), wave.column(options.text("col")), fref, options.number("from"),
                                      options.count("cycles"));
    OscillatorGain gain = oscillator_gain(read_tuning(options.text("table")), options.number("target"),
                                          options.number("centre"));
    return {{"spur_ripple_mv", ripple * 1e3},
            {"spur_band", gain.band},
            {"spur_vlock_v", gain.vctrl},
            {"spur_kvco_mhz_per_v", gain.kvco_hz_per_v / 1e6},
            {"spur_dbc", spur_dbc(gain.kvco_hz_per_v, ripple, fref)}};
}

Figures run_filter(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    FilterValues values = fit_filter(wave.time(), wave.column(options.text("g")), wave.column(options.text("b")));
    return {{"filter_r_ohm", values.r}, {"filter_c1_f", values.c1}, {"filter_c2_f", values.c2}};
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1], path = argv[2];
    try {
        Figures figures;
        std::vector<std::string> slide{"col", "first", "period", "slide", "span", "settle"};
        auto with = [&slide](std::vector<std::string> more) {
            more.insert(more.begin(), slide.begin(), slide.end());
            return more;
        };
        if (command == "gain") {
            bool vctrl = given(argc, argv, "vctrl");
            std::vector<std::string> names =
                with({"up", "down", "window", "lock", "up-col", "dn-col", "supply"});
            if (vctrl)
                names.push_back("vctrl");
            figures = run_gain(path, Options(argc, argv, names), vctrl);
        } else if (command == "offset")
            figures = run_offset(path, Options(argc, argv, slide));
        else if (command == "table") {
            bool stream = given(argc, argv, "stream");
            std::vector<std::string> names = with({"up", "down"});
            if (stream)
                names.push_back("stream");
            run_table(path, Options(argc, argv, names), stream);
        } else if (command == "rest") {
            bool saturated = given(argc, argv, "period");
            std::vector<std::string> names{"up", "down"};
            if (saturated)
                names.push_back("period");
            run_rest(path, Options(argc, argv, names), saturated);
        }
        else if (command == "memory")
            figures = run_memory(path, Options(argc, argv, with({"vctrl", "rest", "at"})));
        else if (command == "spur")
            figures = run_spur(path, Options(argc, argv, {"col", "fref", "from", "cycles", "table", "target", "centre"}));
        else if (command == "filter")
            figures = run_filter(path, Options(argc, argv, {"g", "b"}));
        else {
            std::fputs(usage, stderr);
            return 2;
        }
        for (const auto& [name, value] : figures)
            std::printf("%s = %.6g\n", name.c_str(), value);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pump_measure %s: %s\n", command.c_str(), error.what());
        return 1;
    }
    return 0;
}
