#include "linear.hpp"
#include "params.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba::model;

namespace {

LoopPoint second_order() {
    LoopPoint point;
    point.kpd = 200e-6 / (2 * M_PI);
    point.kvco = 450e6;
    point.filter = {12e3, 8e-12, 0, 0};
    point.n = 32;
    return point;
}

LoopRow row_with(int band, double bw_hz, double pm_deg) {
    LoopRow row{};
    row.band = band;
    row.bw_hz = bw_hz;
    row.pm_deg = pm_deg;
    return row;
}

// SMALL-SIGNAL LOOP

// With C2 = 0 the loop is second order: wn² = Kpd·Kv/(N·C1) and zeta = R·C1·wn/2 give the crossover, the phase
// margin and the -3 dB bandwidth in closed form.
void second_order_closed_form() {
    LoopPoint point = second_order();
    double r = point.filter.r, c1 = point.filter.c1;
    double wn = std::sqrt(point.kpd * 2 * M_PI * point.kvco / (point.n * c1));
    double zeta = r * c1 * wn / 2;
    CHECK_NEAR(zeta, 0.9, 1e-3);

    double x = 2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) + 1);
    double wc = wn * std::sqrt(x);
    double w3 = wn * std::sqrt(1 + 2 * zeta * zeta + std::sqrt(std::pow(1 + 2 * zeta * zeta, 2) + 1));
    CHECK_NEAR(crossover_hz(point), wc / (2 * M_PI), 1e-7 * wc);
    CHECK_NEAR(phase_margin_deg(point), std::atan(wc * r * c1) * 180 / M_PI, 1e-6);
    CHECK_NEAR(bandwidth_hz(point), w3 / (2 * M_PI), 1e-6 * w3);
    CHECK_NEAR(std::abs(closed_loop(point, 1e3)), 1, 1e-6);
}

// With C2 the phase margin peaks at sqrt(wz·wp), where |Z| = R·b/(b + 1) and the margin is
// atan(sqrt(1 + b)) - atan(1/sqrt(1 + b)), b = C1/C2 with the capacitance on vctrl counted in C2.
void third_order_optimum() {
    double r = 11e3, c1 = 16e-12, c2 = 0.3e-12, c_vctrl = 0.7e-12, b = c1 / (c2 + c_vctrl);
    double wz = 1 / (r * c1), wp = (c1 + c2 + c_vctrl) / (r * c1 * (c2 + c_vctrl)), w = std::sqrt(wz * wp);
    LoopPoint point;
    point.kvco = 450e6;
    point.n = 32;
    point.filter = {r, c1, c2, c_vctrl};
    point.kpd = point.n * w / (2 * M_PI * point.kvco * r * b / (b + 1));

    CHECK_NEAR(std::abs(filter_impedance(point.filter, w / (2 * M_PI))), r * b / (b + 1), 1e-9 * r);
    CHECK_NEAR(crossover_hz(point), w / (2 * M_PI), 1e-7 * w);
    double margin = (std::atan(std::sqrt(1 + b)) - std::atan(1 / std::sqrt(1 + b))) * 180 / M_PI;
    CHECK_NEAR(phase_margin_deg(point), margin, 1e-6);
    CHECK_NEAR(margin, 62.73, 0.01);

    // Where the capacitance sits beside C2 does not matter, leaving it out does
    LoopPoint moved = point;
    moved.filter = {r, c1, c2 + c_vctrl, 0};
    CHECK_NEAR(phase_margin_deg(moved), margin, 1e-9);
    LoopPoint bare = point;
    bare.filter.c_vctrl = 0;
    CHECK(phase_margin_deg(bare) > margin + 5);
}

// A first-order loop G = K/s sampled at fref sums to K·cot(π·f/fref)/(2j·fref), since Σ 1/(x + k) = π·cot(π·x)
void sampled_first_order() {
    LoopPoint point;
    point.filter = {1e3, 1.0, 0, 0};
    point.n = 32;
    point.kvco = 450e6;
    double k = 2 * M_PI * 20e6;
    point.kpd = k * point.n / (2 * M_PI * point.kvco * point.filter.r);
    CHECK_NEAR(crossover_hz(point), 20e6, 1e-6 * 20e6);

    double f = 10e6, fref = 200e6;
    std::complex<double> sampled = sampled_open_loop(point, f, fref);
    double expected = k / (std::tan(M_PI * f / fref) * 2 * fref);
    CHECK_NEAR(std::abs(sampled), expected, 1e-4 * expected);
    CHECK_NEAR(std::arg(sampled) * 180 / M_PI, -90, 1e-3);
    CHECK_NEAR(sampled_phase_margin_deg(point, fref), 90, 1e-3);
    CHECK_THROWS(sampled_open_loop(point, 120e6, fref), "half the reference");
}

// Far below the reference the sampled margin stays within a degree of the continuous one, and below it
void sampled_third_order() {
    LoopPoint point;
    point.kpd = 220e-6 / (2 * M_PI);
    point.kvco = 450e6;
    point.filter = {12e3, 16e-12, 0, 0.88e-12};
    point.n = 32;
    double continuous = phase_margin_deg(point), sampled = sampled_phase_margin_deg(point, 200e6);
    CHECK(sampled < continuous && sampled > continuous - 1);
    CHECK_NEAR(sampled_phase_margin_deg(point, 20e9), continuous, 0.01);
}

void filter_limits() {
    Filter filter{11e3, 16e-12, 0.2e-12, 0.8e-12};
    std::complex<double> low = filter_impedance(filter, 1e3), high = filter_impedance(filter, 1e10);
    CHECK_NEAR(low.imag(), -1 / (2 * M_PI * 1e3 * 17e-12), 1e-4 * std::abs(low));
    CHECK_NEAR(high.imag(), -1 / (2 * M_PI * 1e10 * 1e-12), 1e-3 * std::abs(high));
    CHECK(low.real() > 0);
}

void gain_moves_bandwidth() {
    LoopPoint point = second_order();
    double bandwidth = bandwidth_hz(point);
    LoopPoint doubled = point;
    doubled.kpd *= 2;
    CHECK(bandwidth_hz(doubled) > 1.5 * bandwidth);
    LoopPoint divided = point;
    divided.n = 64;
    CHECK(bandwidth_hz(divided) < 0.75 * bandwidth);
}

void extremes_both_orders() {
    std::vector<LoopRow> rows{row_with(3, 7e6, 58), row_with(9, 11e6, 61), row_with(12, 6.5e6, 55)};
    for (int order = 0; order < 2; ++order) {
        LoopExtremes worst = extremes(rows);
        CHECK(worst.bw_min.band == 12);
        CHECK(worst.bw_max.band == 9);
        CHECK(worst.pm_min.band == 12);
        std::swap(rows.front(), rows.back());
    }
    CHECK_THROWS(extremes({}), "no rows");
}

// TRIM TABLE

void trim_selection() {
    TrimTable table{{6000, 3}, {6100, 5}};
    CHECK(select_trim(table, 6040e6) == 3);
    CHECK(select_trim(table, 6060e6) == 5);
    CHECK(select_trim(table, 6050e6) == 3);
    CHECK(select_trim(table, 6050.4e6) == 3);
    CHECK(select_trim(table, 6050.6e6) == 5);
    TrimTable reversed{{6100, 5}, {6000, 3}};
    CHECK(select_trim(reversed, 6040e6) == 3);
    CHECK(select_trim(reversed, 6060e6) == 5);
    CHECK(select_trim(reversed, 6050e6) == 5);
    CHECK_THROWS(select_trim({}, 6.4e9), "empty");
}

void trim_table_file() {
    TrimTable table = read_trim_table(input("params_trim_typical.svh"));
    CHECK(table.size() == 16);
    CHECK(table[0].freq_mhz == 5849 && table[0].trim == 14);
    CHECK(table[15].freq_mhz == 6844 && table[15].trim == 3);
    CHECK(format_trim_table(table).find("  13'd6844, 13'd6763,") != std::string::npos);
    CHECK(format_trim_table(table).find("4'd13, 4'd13, 4'd14\n};") != std::string::npos);

    CHECK_THROWS(read_trim_table(input("params_trim_garbled.svh")), "13'hx");
    CHECK_THROWS(read_trim_table(input("params_trim_short.svh")), "16 frequencies");
    CHECK_THROWS(read_trim_table(input("params_trim_missing.svh")), "cannot be read");
    CHECK_THROWS(read_trim_table(input("params_good.txt")), "no TRIM_FREQ_MHZ");
}

// OPERATING POINTS

void band_rows() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    LinearLoop loop(parameters);
    TrimTable table = read_trim_table(input("params_trim_typical.svh"));
    std::vector<LoopRow> rows = loop.bands(27, table);
    CHECK(rows.size() == 16);
    for (const auto& row : rows) {
        double own = loop.oscillator().frequency(row.band, loop.vcal(), 27);
        CHECK(row.freq_hz > own);
        CHECK(row.vctrl > loop.vcal() && row.vctrl < loop.vcal() + 0.2);
        CHECK(row.kvco > 300e6 && row.kvco < 600e6);
        CHECK(row.trim == select_trim(table, row.freq_hz));
        CHECK(row.bw_hz > 6e6 && row.bw_hz < 12e6);
        CHECK_NEAR(row.icp_a, (15 + row.trim) * 10e-6, 0.02 * row.icp_a);
    }
    for (int band = 0; band < 15; ++band)
        CHECK(rows[band].freq_hz < loop.oscillator().frequency(band + 1, loop.vcal(), 27));

    // The generator's own choice puts the bandwidth nearest 8.5 MHz
    const LoopRow& middle = rows[8];
    int best = loop.best_trim(8, middle.vctrl, 27, 8.49e6);
    double chosen = loop.judge(8, middle.vctrl, 27, middle.freq_hz, best).bw_hz;
    for (int trim : {best - 1, best + 1})
        CHECK(std::abs(std::log(loop.judge(8, middle.vctrl, 27, middle.freq_hz, trim).bw_hz / 8.49e6)) >=
              std::abs(std::log(chosen / 8.49e6)));
}

void lock_points() {
    Parameters parameters = Parameters::read_folder(input("params_typical"));
    LinearLoop loop(parameters);
    TrimTable table = read_trim_table(input("params_trim_typical.svh"));
    std::vector<LoopRow> rows = loop.lock_points(input("params_lock_points.txt"), table);
    CHECK(rows.size() == 2);
    CHECK(rows[1].band == 8 && rows[1].temp_c == -40 && rows[1].vctrl == 0.40);
    CHECK(rows[0].trim == select_trim(table, 6.35e9));
    CHECK_NEAR(rows[1].kvco, loop.oscillator().gain(8, 0.40, -40), 1);
    CHECK_THROWS(loop.lock_points(input("params_lock_points_short.txt"), table), ":1: expected");
    CHECK_THROWS(loop.lock_points(input("params_lock_points_empty.txt"), table), "no lock points");
    CHECK_THROWS(loop.lock_points(input("params_lock_points_missing.txt"), table), "cannot be read");
}

const std::vector<TestCase> tests{
    {"second_order_closed_form", second_order_closed_form},
    {"third_order_optimum", third_order_optimum},
    {"sampled_first_order", sampled_first_order},
    {"sampled_third_order", sampled_third_order},
    {"filter_limits", filter_limits},
    {"gain_moves_bandwidth", gain_moves_bandwidth},
    {"extremes_both_orders", extremes_both_orders},
    {"trim_selection", trim_selection},
    {"trim_table_file", trim_table_file},
    {"band_rows", band_rows},
    {"lock_points", lock_points},
};

}  // namespace

int main(int argc, char** argv) {
    return run_tests_in(argc, argv, tests);
}
