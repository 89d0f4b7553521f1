#include "measure.hpp"
#include "options.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace timba;

namespace {

const char* usage =
    "usage:\n"
    "  noise_measure points WAVE --log LOG --points N --out FILE\n"
    "  noise_measure vco WAVE --log LOG --noise-log LOG --coil-henry H --offset HZ --target-hz HZ\n"
    "  noise_measure pump LOG --reset-log LOG --fref HZ --fit-from HZ --white-from HZ --white-to HZ\n"
    "  noise_measure divider LOG --fref HZ\n"
    "  noise_measure vvar LOG --low-log LOG --high-log LOG --step V\n";

const double pi = 3.14159265358979323846;

// Crossings closer than this after a kick are skipped, and the sensitivity has this many harmonics
const double settle_periods = 3.0;
const int harmonics = 5;

class Options : public CommandLine {
public:
    using CommandLine::CommandLine;

    double number(const std::string& name) const { return parse_number(text(name), "--" + name); }
};

void print(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// ISF run: the kick train it printed, and its period
struct IsfRun {
    Waveform wave;
    double period;
    KickTrain train;
};

IsfRun read_isf(const std::string& wave_path, const std::string& log_path) {
    std::vector<std::string> log = read_lines(log_path);
    IsfRun run{read_waveform(wave_path), log_figure(log, "isf_period_s", log_path), {}};
    run.train.first = log_figure(log, "isf_kick_first_s", log_path);
    run.train.spacing = log_figure(log, "isf_kick_spacing_s", log_path);
    run.train.charge = log_figure(log, "isf_kick_charge_c", log_path);
    double count = log_figure(log, "isf_kicks", log_path);
    if (count < 1 || count > 1000 || count != std::floor(count))
        throw std::runtime_error(log_path + ": isf_kicks is not a count");
    run.train.count = static_cast<int>(count);
    return run;
}

// POINTS

int points(int argc, char** argv) {
    Options options(argc, argv, {"log", "points", "out"});
    IsfRun run = read_isf(argv[2], options.text("log"));
    double count = options.number("points");
    if (count < 4 || count > 64 || count != std::floor(count))
        throw std::runtime_error("--points must be a count from 4 to 64");

    std::vector<FrozenPoint> frozen = frozen_points(run.wave.time(), run.wave.column("v(tp)"),
                                                    run.wave.column("v(tn)"), run.train.first, run.period,
                                                    static_cast<int>(count));
    std::ofstream out(options.text("out"));
    if (!out)
        throw std::runtime_error(options.text("out") + ": cannot write");
    char line[200];
    for (std::size_t k = 0; k < frozen.size(); ++k) {
        std::snprintf(line, sizeof line, "vtp_%zu=%.9g\nvtn_%zu=%.9g\n", k, frozen[k].vp, k, frozen[k].vn);
        out << line;
    }
    std::snprintf(line, sizeof line, "fosc=%.9g\n", 1.0 / run.period);
    out << line;
    if (!out)
        throw std::runtime_error(options.text("out") + ": write failed");
    return 0;
}

// VCO

int vco(int argc, char** argv) {
    Options options(argc, argv, {"log", "noise-log", "coil-henry", "offset", "target-hz"});
    IsfRun run = read_isf(argv[2], options.text("log"));
    const std::vector<double>& t = run.wave.time();

    // Sensitivity
    std::vector<KickStep> steps =
        kick_steps(t, run.wave.column("vdiff"), run.period, run.train, settle_periods * run.period);
    Sensitivity sensitivity = fit_sensitivity(steps, harmonics);
    double residual = fit_residual_rms(sensitivity, steps) / sensitivity.rms();
    if (residual > 0.2)
        throw std::runtime_error("the sensitivity fit leaves " + std::to_string(residual * 100) +
                                 "% of its rms unexplained");

    // Charge swing of one node, for the normalized ISF
    const std::vector<double>& vp = run.wave.column("v(tp)");
    double high = -1e30, low = 1e30;
    int samples = 0;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= run.train.first - 5.0 * run.period && t[k] < run.train.first) {
            high = std::max(high, vp[k]);
            low = std::min(low, vp[k]);
            ++samples;
        }
    if (samples < 20 || !(high > low))
        throw std::runtime_error("no steady swing before the first kick");
    const double omega = 2.0 * pi / run.period;
    const double node_capacitance = 2.0 / (omega * omega * options.number("coil-henry"));
    const double qmax = node_capacitance * 0.5 * (high - low);

    // Noise at the frozen points
    const std::string noise_path = options.text("noise-log");
    std::vector<std::string> log = read_lines(noise_path);
    FrozenNoise frozen = read_frozen_noise(log, noise_path);
    if (std::abs(frozen.fosc * run.period - 1.0) > 1e-3)
        throw std::runtime_error(noise_path + ": noise taken at " + std::to_string(frozen.fosc) +
                                 " Hz, not at the oscillation frequency");

    OscillatorNoise noise =
        oscillator_noise(sensitivity, frozen.angles, frozen.white, frozen.flicker, frozen.f_flicker);
    const double offset = options.number("offset");
    const double target = options.number("target-hz");

    // The oscillator runs near target, and L(f) is referred to target as 20 log of the ratio
    print("isf_kicks", steps.size());
    print("isf_gamma_rms", sensitivity.rms() * qmax);
    print("isf_gamma_dc", sensitivity.dc * qmax);
    print("isf_fit_residual_pct", residual * 100.0);
    print("isf_qmax_c", qmax);
    print("vco_noise_freq_ghz", 1.0 / run.period / 1e9);
    print("vco_pn_1mhz_dbc", dbc(noise.ssb(offset)) + 20.0 * std::log10(target * run.period));
    print("vco_corner_hz", noise.corner_hz());
    return 0;
}

// PUMP

WhiteCorner pump_state(const std::vector<std::string>& log, const std::string& state, const std::string& path,
                       const Options& options) {
    std::vector<double> f, psd;
    for (const auto& fields : log_records(log, "pump_noise")) {
        if (fields.size() != 3)
            throw std::runtime_error(path + ": pump_noise line with " + std::to_string(fields.size()) + " fields");
        if (fields[0] != state)
            continue;
        f.push_back(parse_number(fields[1], path + ": frequency"));
        double density = parse_number(fields[2], path + ": density");
        psd.push_back(density * density);
    }
    if (f.empty())
        throw std::runtime_error(path + ": no pump_noise lines for state " + state);
    return fit_white_corner(f, psd, options.number("fit-from"), options.number("white-from"),
                            options.number("white-to"));
}

int pump(int argc, char** argv) {
    Options options(argc, argv, {"reset-log", "fref", "fit-from", "white-from", "white-to"});
    const std::string path = argv[2];
    std::vector<std::string> log = read_lines(path);
    WhiteCorner on = pump_state(log, "on", path, options);
    WhiteCorner off = pump_state(log, "off", path, options);

    // Both sources flow for their own pulse, so their mean sets the share of the cycle
    const std::string reset_path = options.text("reset-log");
    std::vector<double> widths;
    for (const auto& fields : log_records(read_lines(reset_path), "pump_on_s")) {
        if (fields.size() != 2)
            throw std::runtime_error(reset_path + ": pump_on_s line with " + std::to_string(fields.size()) +
                                     " fields");
        widths.push_back(parse_number(fields[1], reset_path + ": " + fields[0] + " width"));
    }
    if (widths.size() != 2)
        throw std::runtime_error(reset_path + ": expected the up and down widths, found " +
                                 std::to_string(widths.size()));
    const double width = 0.5 * (widths[0] + widths[1]);
    const double duty = width * options.number("fref");

    WhiteCorner cycle = add(windowed(on, duty), windowed(off, 1.0 - duty));
    print("pump_on_width_ps", width * 1e12);
    print("pump_on_white_a2hz", on.white);
    print("pump_on_corner_hz", on.corner);
    print("pump_off_white_a2hz", off.white);
    print("noise_pump_white_a2hz", cycle.white);
    print("noise_pump_corner_hz", cycle.corner);
    return 0;
}

// DIVIDER AND PFD

int divider(int argc, char** argv) {
    Options options(argc, argv, {"fref"});
    const std::string path = argv[2];
    std::vector<std::string> log = read_lines(path);
    double f_flicker = 0.0;
    std::vector<SwitchingNode> nodes = read_switching_nodes(log, path, f_flicker);

    WhiteCorner jitter = edge_jitter(nodes, options.number("fref"), f_flicker);
    double rms = 0.0;
    for (const SwitchingNode& node : nodes)
        rms += node.white * node.swing / node.slew / (2.0 * node.current * node.current);
    print("edge_jitter_white_fs", std::sqrt(rms) * 1e15);
    print("noise_divider_pfd_s2hz", jitter.white);
    print("noise_divider_pfd_corner_hz", jitter.corner);
    return 0;
}

// VARACTOR BIAS

// Tuning of one band run at its two vctrl points: frequencies in Hz, and the vctrl step
struct BandPoints {
    double low;
    double high;
    double vctrl_step;
};

BandPoints band_points(const std::string& path) {
    std::vector<std::string> log = read_lines(path);
    double step = log_figure(log, "vctrl_v_2", path) - log_figure(log, "vctrl_v_1", path);
    if (!(step > 0.0))
        throw std::runtime_error(path + ": the two vctrl points are not increasing");
    return {log_figure(log, "freq_ghz_1", path) * 1e9, log_figure(log, "freq_ghz_2", path) * 1e9, step};
}

// Density at f on log axes, from the points either side
double density_at(const std::vector<double>& f, const std::vector<double>& psd, double at, const std::string& path) {
    for (std::size_t k = 1; k < f.size(); ++k)
        if (f[k - 1] <= at && at <= f[k]) {
            double share = std::log(at / f[k - 1]) / std::log(f[k] / f[k - 1]);
            return std::sqrt(psd[k - 1] * std::pow(psd[k] / psd[k - 1], share));
        }
    throw std::runtime_error(path + ": no density at " + std::to_string(at) + " Hz");
}

int vvar(int argc, char** argv) {
    Options options(argc, argv, {"low-log", "high-log", "step"});
    const std::string path = argv[2];
    std::vector<double> f, psd;
    for (const auto& fields : log_records(read_lines(path), "vvar_noise")) {
        if (fields.size() != 2)
            throw std::runtime_error(path + ": vvar_noise line with " + std::to_string(fields.size()) + " fields");
        f.push_back(parse_number(fields[0], path + ": frequency"));
        double density = parse_number(fields[1], path + ": density");
        psd.push_back(density * density);
    }
    if (f.size() < 2)
        throw std::runtime_error(path + ": fewer than 2 vvar_noise lines");

    // Both band runs share their vctrl points, and differ in vvar by --step
    BandPoints low = band_points(options.text("low-log"));
    BandPoints high = band_points(options.text("high-log"));
    if (std::abs(low.vctrl_step - high.vctrl_step) > 1e-9)
        throw std::runtime_error("the two band runs have different vctrl points");
    const double step = options.number("step");
    if (!(step > 0.0))
        throw std::runtime_error("--step must be positive");
    double by_vvar = 0.5 * ((high.low - low.low) + (high.high - low.high)) / step;
    double by_vctrl = 0.5 * ((low.high - low.low) + (high.high - high.low)) / low.vctrl_step;

    print("vvar_100khz_nv", density_at(f, psd, 1e5, path) * 1e9);
    print("vvar_1mhz_nv", density_at(f, psd, 1e6, path) * 1e9);
    print("vvar_df_dvvar_mhz_v", by_vvar / 1e6);
    print("vvar_kvco_mhz_v", by_vctrl / 1e6);
    print("noise_vvar_kvco_ratio", by_vvar / by_vctrl);
    std::string frequencies = "noise_vvar_f_hz =", densities = "noise_vvar_v2hz =";
    char number[40];
    for (std::size_t k = 0; k < f.size(); ++k) {
        std::snprintf(number, sizeof number, " %.6g", f[k]);
        frequencies += number;
        std::snprintf(number, sizeof number, " %.6g", psd[k]);
        densities += number;
    }
    std::printf("%s\n%s\n", frequencies.c_str(), densities.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "points")
            return points(argc, argv);
        if (command == "vco")
            return vco(argc, argv);
        if (command == "pump")
            return pump(argc, argv);
        if (command == "divider")
            return divider(argc, argv);
        if (command == "vvar")
            return vvar(argc, argv);
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "noise_measure %s: %s\n", command.c_str(), error.what());
        return 1;
    }
}
