#include "linear.hpp"
#include "noise.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace timba::model;

namespace {

const double divide_ratio = 32;
const double fref_hz = 200e6;
const double bandwidth_low_hz = 6e6, bandwidth_high_hz = 12e6;

int usage() {
    std::fprintf(stderr,
                 "usage: timba_loop rows DIR --ref-floor-dbc DB [--trim-table FILE] [--lock-points FILE] [--temp C]"
                 " [--table FILE]\n"
                 "       timba_loop trim-table DIR [--temp C] [--target-mhz F]\n"
                 "       timba_loop noise-table DIR FILE --ref-floor-dbc DB [--trim-table FILE] [--band K] [--temp C]\n");
    return 2;
}

// OPTIONS

struct Options {
    std::vector<std::string> words;
    std::map<std::string, std::string> named;

    Options(int argc, char** argv, const std::vector<std::string>& allowed) {
        for (int k = 2; k < argc; ++k) {
            std::string word = argv[k];
            if (word.compare(0, 2, "--") != 0) {
                words.push_back(word);
                continue;
            }
            bool known = false;
            for (const auto& name : allowed)
                known = known || name == word;
            if (!known || k + 1 >= argc)
                throw std::runtime_error("unknown option or missing value: " + word);
            named[word] = argv[++k];
        }
    }

    bool has(const std::string& name) const { return named.count(name) != 0; }

    std::string text(const std::string& name, const std::string& otherwise) const {
        return has(name) ? named.at(name) : otherwise;
    }

    double number(const std::string& name) const {
        if (!has(name))
            throw std::runtime_error(name + " is required");
        const std::string& value = named.at(name);
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed))
            throw std::runtime_error(name + " takes a number, not '" + value + "'");
        return parsed;
    }
};

// The corner's temperature is the one whose table holds every band, unless several do
double temperature(const Options& options, const LinearLoop& loop) {
    if (options.has("--temp"))
        return options.number("--temp");
    const Oscillator& oscillator = loop.oscillator();
    int complete = 0;
    for (double temp_c : oscillator.temperatures()) {
        bool every = true;
        for (int band = 0; band < oscillator.bands(); ++band)
            every = every && oscillator.measured(band, temp_c);
        complete += every ? 1 : 0;
    }
    if (complete != 1)
        throw std::runtime_error("several tuning tables hold every band, so --temp must name the corner's");
    return oscillator.reference_temperature();
}

void print_row(std::FILE* out, const LoopRow& row, double jitter_s) {
    std::fprintf(out, "%4d %7.1f %9.4f %7.4f %4d %8.2f %8.1f %7.3f %7.3f %7.3f %6.2f %6.2f %7.4f\n", row.band,
                 row.temp_c, row.freq_hz / 1e9, row.vctrl, row.trim, row.icp_a * 1e6, row.kvco / 1e6,
                 row.c_vctrl * 1e12, row.fc_hz / 1e6, row.bw_hz / 1e6, row.pm_deg, row.pm_sampled_deg, jitter_s * 1e12);
}

const char* row_heading = "# band temp_c freq_ghz vctrl_v trim icp_ua kvco_mhz_v c_vctrl_pf fc_mhz bw_mhz pm_deg pm_sampled_deg rj_ps\n";

// ROWS

int rows(const Options& options) {
    if (options.words.size() != 1)
        return usage();
    Parameters parameters = Parameters::read_folder(options.words[0]);
    LinearLoop loop(parameters, divide_ratio, fref_hz);
    double temp_c = temperature(options, loop);
    TrimTable table = read_trim_table(options.text("--trim-table", "rtl/timba_trim_table.svh"));
    NoiseSources sources = NoiseSources::from(parameters, options.number("--ref-floor-dbc"), fref_hz, temp_c);

    std::vector<LoopRow> bands = loop.bands(temp_c, table);
    std::vector<LoopRow> points;
    if (options.has("--lock-points"))
        points = loop.lock_points(options.text("--lock-points", ""), table);

    // Jitter of every band at its middle frequency
    std::vector<Jitter> jitters;
    for (const auto& row : bands)
        jitters.push_back(loop_jitter(loop.point(row.band, row.vctrl, temp_c, row.trim), sources, row.freq_hz));
    std::size_t worst = worst_jitter(jitters);

    std::FILE* out = stderr;
    if (options.has("--table")) {
        out = std::fopen(options.text("--table", "").c_str(), "w");
        if (!out)
            throw std::runtime_error(options.text("--table", "") + ": cannot be written");
    }
    std::fprintf(out, "# bands at their middle frequency, %g C\n%s", temp_c, row_heading);
    for (std::size_t k = 0; k < bands.size(); ++k)
        print_row(out, bands[k], jitters[k].total);
    if (!points.empty()) {
        std::fprintf(out, "# lock points\n");
        for (const auto& row : points)
            print_row(out, row, NAN);
    }
    if (out != stderr)
        std::fclose(out);

    // Worst over bands and lock points
    std::vector<LoopRow> all = bands;
    all.insert(all.end(), points.begin(), points.end());
    LoopExtremes worst_rows = extremes(all);
    const LoopRow *lowest = &worst_rows.bw_min, *highest = &worst_rows.bw_max, *margin = &worst_rows.pm_min;
    double c_low = all[0].c_vctrl, c_high = all[0].c_vctrl;
    for (const auto& row : all)
        c_low = std::fmin(c_low, row.c_vctrl), c_high = std::fmax(c_high, row.c_vctrl);

    std::printf("bw_min_mhz = %.4f\n", lowest->bw_hz / 1e6);
    std::printf("bw_min_band = %d\n", lowest->band);
    std::printf("bw_max_mhz = %.4f\n", highest->bw_hz / 1e6);
    std::printf("bw_max_band = %d\n", highest->band);
    std::printf("pm_min_deg = %.3f\n", margin->pm_deg);
    std::printf("pm_min_band = %d\n", margin->band);
    double sampled = all[0].pm_sampled_deg;
    for (const auto& row : all)
        sampled = std::fmin(sampled, row.pm_sampled_deg);
    std::printf("pm_sampled_min_deg = %.3f\n", sampled);
    std::printf("lock_points = %zu\n", points.size());
    std::printf("rj_ps = %.5f\n", jitters[worst].total * 1e12);
    std::printf("rj_band = %d\n", bands[worst].band);
    for (int source = 0; source < source_count; ++source)
        std::printf("rj_%s_ps = %.5f\n", source_name(source), jitters[worst].by_source[source] * 1e12);
    std::printf("c_vctrl_min_pf = %.4f\n", c_low * 1e12);
    std::printf("c_vctrl_max_pf = %.4f\n", c_high * 1e12);
    std::printf("filter_c2_pf = %.4f\n", parameters.number("filter_c2_f") * 1e12);
    return 0;
}

// TRIM TABLE

int trim_table(const Options& options) {
    if (options.words.size() != 1)
        return usage();
    Parameters parameters = Parameters::read_folder(options.words[0]);
    LinearLoop loop(parameters, divide_ratio, fref_hz);
    double temp_c = temperature(options, loop);
    // By default the geometric mean of the limits. The corners spread the bandwidth unevenly about tt, so the
    // table can be centred elsewhere to even the margins at the corners.
    double target_hz = options.has("--target-mhz") ? options.number("--target-mhz") * 1e6
                                                   : std::sqrt(bandwidth_low_hz * bandwidth_high_hz);
    if (!(target_hz > bandwidth_low_hz && target_hz < bandwidth_high_hz))
        throw std::runtime_error("the target bandwidth must lie inside the limits");

    TrimTable table;
    for (int band = 0; band < loop.oscillator().bands(); ++band) {
        double f = loop.middle_frequency(band, temp_c);
        double v = loop.oscillator().lock_voltage(band, f, temp_c);
        if (!std::isfinite(v))
            throw std::runtime_error("band " + std::to_string(band) + " can't hold its middle frequency");
        table.push_back({static_cast<int>(std::lround(f / 1e6)), loop.best_trim(band, v, temp_c, target_hz)});
    }
    std::printf("// Generated by build/bin/timba_loop trim-table from the typical-corner tables; do not edit.\n");
    std::printf("// Each entry is band k at %g C, halfway between its own and the next band's frequency at vcal, with the\n"
                "// trim whose bandwidth is nearest %.2f MHz.\n",
                temp_c, target_hz / 1e6);
    std::printf("// Entry k sits at bits [13k +: 13] and [4k +: 4], so each list starts with entry 15.\n\n");
    std::printf("%s", format_trim_table(table).c_str());
    return 0;
}

// NOISE TABLE

int noise_table(const Options& options) {
    if (options.words.size() != 2)
        return usage();
    Parameters parameters = Parameters::read_folder(options.words[0]);
    LinearLoop loop(parameters, divide_ratio, fref_hz);
    double temp_c = temperature(options, loop);
    TrimTable table = read_trim_table(options.text("--trim-table", "rtl/timba_trim_table.svh"));
    NoiseSources sources = NoiseSources::from(parameters, options.number("--ref-floor-dbc"), fref_hz, temp_c);
    std::vector<LoopRow> bands = loop.bands(temp_c, table);

    // The band with the most jitter unless one is named
    std::size_t chosen = 0;
    if (options.has("--band")) {
        double band = options.number("--band");
        if (band < 0 || band >= static_cast<double>(bands.size()) || band != std::floor(band))
            throw std::runtime_error("--band must be a band code");
        chosen = static_cast<std::size_t>(band);
    } else {
        std::vector<Jitter> jitters;
        for (const auto& row : bands)
            jitters.push_back(loop_jitter(loop.point(row.band, row.vctrl, temp_c, row.trim), sources, row.freq_hz));
        chosen = worst_jitter(jitters);
    }
    const LoopRow& row = bands[chosen];
    LoopPoint point = loop.point(row.band, row.vctrl, temp_c, row.trim);
    Jitter jitter = loop_jitter(point, sources, row.freq_hz);

    std::ofstream out(options.words[1]);
    if (!out)
        throw std::runtime_error(options.words[1] + ": cannot be written");
    char line[400];
    std::snprintf(line, sizeof line, "# band %d at %.4f GHz, %g C, trim %d, bandwidth %.3f MHz, rj %.4f ps\n", row.band,
                  row.freq_hz / 1e9, temp_c, row.trim, row.bw_hz / 1e6, jitter.total * 1e12);
    out << line << "# offset_hz";
    for (int source = 0; source < source_count; ++source)
        out << " " << source_name(source) << "_dbc";
    out << " total_dbc\n";
    for (int k = 0; k <= 200; ++k) {
        double f = 1e3 * std::pow(10.0, 6.0 * k / 200);
        SourceNoise ssb = phase_noise(point, sources, row.freq_hz, f);
        double total = 0;
        std::snprintf(line, sizeof line, "%.6e", f);
        out << line;
        for (double value : ssb) {
            total += value;
            std::snprintf(line, sizeof line, " %.3f", 10 * std::log10(value));
            out << line;
        }
        std::snprintf(line, sizeof line, " %.3f\n", 10 * std::log10(total));
        out << line;
    }
    if (!out)
        throw std::runtime_error(options.words[1] + ": write failed");
    std::printf("noise_band = %d\nrj_ps = %.5f\n", row.band, jitter.total * 1e12);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2)
        return usage();
    std::string command = argv[1];
    try {
        if (command == "rows")
            return rows(Options(argc, argv, {"--ref-floor-dbc", "--trim-table", "--lock-points", "--temp", "--table"}));
        if (command == "trim-table")
            return trim_table(Options(argc, argv, {"--temp", "--target-mhz"}));
        if (command == "noise-table")
            return noise_table(Options(argc, argv, {"--ref-floor-dbc", "--trim-table", "--band", "--temp"}));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "timba_loop: %s\n", error.what());
        return 1;
    }
    return usage();
}
