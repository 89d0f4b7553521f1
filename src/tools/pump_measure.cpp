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
    "               --window N --lock S --up-col COL --dn-col COL --supply V\n"
    "  pump_measure offset WAVE --col COL --first S --period S --slide S --span S --settle N\n"
    "  pump_measure table WAVE --col COL --first S --period S --slide S --span S --settle N --up A --down A [--pulses LOG]\n"
    "  pump_measure spur WAVE --col COL --fref HZ --from S --cycles N --table TUNING --target GHZ --centre V\n"
    "  pump_measure filter WAVE --g COL --b COL\n";

// Every option of a subcommand is required, and a count may be zero
class Options : public CommandLine {
public:
    using CommandLine::CommandLine;

    int count(const std::string& name) const { return integer(name, 0, 1000000, "not a count"); }
};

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

Figures run_gain(const std::string& path, const Options& options) {
    Waveform wave = read_waveform(path);
    ChargeTable slide = slide_charges(wave, options);
    double period = options.number("period");
    double first = options.number("first") + options.count("settle") * period;

    double up = options.number("up"), down = options.number("down");
    GainFigures gain =
        pump_gain(slide.offsets, slide.charges, (up + down) / 2.0, options.count("window"), options.number("lock"));

    // Reset pulse: both outputs of the PFD in the cycle at zero offset, where each lasts the overlap
    double level = options.number("supply") / 2.0;
    double centre = first + std::lround(options.number("span") / options.number("slide")) * period;
    double reset = (pulse_width(wave.time(), wave.column(options.text("up-col")), level, centre - period / 2.0) +
                    pulse_width(wave.time(), wave.column(options.text("dn-col")), level, centre - period / 2.0)) /
                   2.0;
    return {{"gain_ratio", gain.lock_ratio},
            {"gain_min", gain.least_ratio},
            {"gain_max", gain.greatest_ratio},
            {"static_offset_ps", gain.static_offset_s * 1e12},
            {"reset_ps", reset * 1e12},
            {"reset_s", reset}};
}

// Static offset alone, for the spur run before the DC table is known
Figures run_offset(const std::string& path, const Options& options) {
    ChargeTable slide = slide_charges(read_waveform(path), options);
    return {{"static_offset_s", zero_crossing(slide.offsets, slide.charges)}};
}

// The model's charge table over the mean DC current: the slide's cycles, and any single pulses from rest beyond its span
void run_table(const std::string& path, const Options& options, bool pulses) {
    double current = (options.number("up") + options.number("down")) / 2.0;
    if (!(current > 0.0))
        throw std::runtime_error("the DC pump current must be positive");
    ChargeTable table = slide_charges(read_waveform(path), options);
    if (pulses)
        table = merge_charges(table, read_pulse_charges(options.text("pulses")));
    std::printf("offset_s =");
    for (double offset : table.offsets)
        std::printf(" %.6g", offset);
    std::printf("\ncharge_s =");
    for (double charge : table.charges)
        std::printf(" %.6g", charge / current);
    std::printf("\n");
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
        if (command == "gain")
            figures = run_gain(path, Options(argc, argv, {"col", "first", "period", "slide", "span", "settle", "up",
                                                          "down", "window", "lock", "up-col", "dn-col", "supply"}));
        else if (command == "offset")
            figures = run_offset(path, Options(argc, argv, {"col", "first", "period", "slide", "span", "settle"}));
        else if (command == "table")
        {
            std::vector<std::string> names{"col", "first", "period", "slide", "span", "settle", "up", "down"};
            bool pulses = std::find(argv + 3, argv + argc, std::string("--pulses")) != argv + argc;
            if (pulses)
                names.push_back("pulses");
            run_table(path, Options(argc, argv, names), pulses);
        }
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
