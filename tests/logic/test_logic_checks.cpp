#include "logic_checks.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using timba::logic::Window;
using timba::model::Oscillator;
using timba::model::Parameters;

namespace {

int failures = 0;

void check(bool condition, const std::string& what) {
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance,
          what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void check_throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
    } catch (const std::runtime_error&) {
        return;
    }
    check(false, what + " did not throw");
}

// Linear tables at 27 C: f = 6 GHz + step·band + slope·(v - 0.575), with the top band's slope set apart
Parameters linear_tables(double step, double slope, double top_slope) {
    Parameters parameters;
    parameters.set("tuning_vctrl_v", {0.30, 0.575, 0.85});
    for (int band = 0; band < 16; ++band) {
        double gain = band == 15 ? top_slope : slope;
        std::vector<double> row;
        for (double v : {0.30, 0.575, 0.85})
            row.push_back(6e9 + step * band + gain * (v - 0.575));
        parameters.set("tuning_t27_band" + std::to_string(band), row);
    }
    return parameters;
}

const Window window{0.47, 0.68, 0.33, 0.82};

// The linear tables at -40, 27 and 125 C, shifted by a fixed amount at each extreme
Parameters tables_with_temperature(double cold_shift, double hot_shift) {
    Parameters parameters;
    parameters.set("tuning_vctrl_v", {0.30, 0.575, 0.85});
    for (auto [tag, shift] : {std::pair<const char*, double>{"tm40", cold_shift}, {"t27", 0.0}, {"t125", hot_shift}}) {
        for (int band = 0; band < 16; ++band) {
            std::vector<double> row;
            for (double v : {0.30, 0.575, 0.85})
                row.push_back(6e9 + 100e6 * band + 500e6 * (v - 0.575) + shift);
            parameters.set(std::string("tuning_") + tag + "_band" + std::to_string(band), row);
        }
    }
    return parameters;
}

void placements() {
    Oscillator oscillator(tables_with_temperature(40e6, -50e6));

    // Band 8 at -40 C needs 0.555 < v < 0.655 for 25 MHz of count margin, so 0.56 V (6.8325 GHz) comes first.
    // At 125 C band 8 locks it at 0.74 V and band 9 at 0.54 V.
    auto off = timba::logic::one_band_off(oscillator, 0.505, window);
    check_near(off.target_hz, 6.8325e9, 1e3, "one band off, target");
    check(off.search_c == -40 && off.lock_c == 125, "one band off, temperatures");
    check(off.searched == 8 && off.locked == 9, "one band off, bands");

    // With no temperature shift the search is never off
    Oscillator steady(tables_with_temperature(0, 0));
    check_throws([&] { timba::logic::one_band_off(steady, 0.505, window); }, "one band off with no shift");

    // 6.4 GHz sits at 0.575 V in band 4; 6.43 GHz at 0.635 V in band 4 and 0.435 V in band 5
    check(timba::logic::centre_band(oscillator, 6.4e9, window, 27) == 4, "centre band for 6.4 GHz");
    check(timba::logic::centre_band(oscillator, 6.43e9, window, 27) == 4, "centre band for 6.43 GHz");
    check(timba::logic::centre_band(oscillator, 6.47e9, window, 27) == 5, "centre band for 6.47 GHz");
    check_throws([&] { timba::logic::centre_band(oscillator, 9e9, window, 27); }, "centre band out of reach");

    // Band 8 at 125 C is 6.885 GHz at 0.845 V, so the lock at 27 C must be above 0.745 V: 0.75 V, 6.8875 GHz
    auto drifting = timba::logic::drift_target(oscillator, window, 27, 125);
    check(drifting.band == 8, "drift band");
    check_near(drifting.target_hz, 6.8875e9, 1e3, "drift target");
    check_throws([&] { timba::logic::drift_target(steady, window, 27, 125); }, "drift with no shift");

    // Without a temperature shift a feedback scale stands in. At 0.996 the loop locks target / 0.996: 6.8375 GHz
    // (band 8 at 0.65 V, the only point with 25 MHz of count margin that 0.4% takes past 0.70 V) lands at
    // 0.705 V in band 8 and 0.505 V in band 9. Smaller moves or a faster tank find no point.
    auto scaled = timba::logic::one_band_off_by_scale(steady, 0.505, window, 27);
    check_near(scaled.target_hz, 6.8375e9, 1e3, "one band off by scale, target");
    check_near(scaled.scale, 0.996, 1e-12, "one band off by scale, scale");
    check(scaled.search_c == 27 && scaled.lock_c == 27, "one band off by scale, temperatures");
    check(scaled.searched == 8 && scaled.locked == 9, "one band off by scale, bands");

    // Band 8 reaches 6.935 GHz at 0.845 V, so a lock at v needs a scale below f(v) / 6.935 GHz. The least move is
    // 0.4%, from 0.79 V (6.9075 GHz)
    auto slower = timba::logic::drift_by_scale(steady, window, 27);
    check(slower.band == 8, "drift by scale, band");
    check_near(slower.target_hz, 6.9075e9, 1e3, "drift by scale, target");
    check_near(slower.scale, 0.996, 1e-12, "drift by scale, scale");
}

void search_band() {
    Oscillator oscillator(linear_tables(100e6, 500e6, 500e6));
    // f(k, 0.505) = 6 GHz + 100 MHz·k - 35 MHz
    check(timba::logic::ideal_search_band(oscillator, 6.82e9, 0.505, 27) == 8, "search band 8");
    check(timba::logic::ideal_search_band(oscillator, 6.87e9, 0.505, 27) == 9, "search band 9");
    check(timba::logic::ideal_search_band(oscillator, 5.9e9, 0.505, 27) == 0, "search band below the range");
    check(timba::logic::ideal_search_band(oscillator, 9e9, 0.505, 27) == 15, "search band above the range");
}

void edge_targets() {
    // Top: band 14 reaches 7.5375 GHz, band 15 is 7.5525 GHz at 0.68 V and 7.6225 GHz at 0.82 V
    Oscillator steep(linear_tables(100e6, 500e6, 500e6));
    check_near(timba::logic::edge_target(steep, 15, window, 27), 0.5 * (7.5525e9 + 7.6225e9), 1e3,
               "top edge, band 15's inner threshold binding");

    // A flatter band 15 (250 MHz/V) leaves band 14's reach binding instead
    Oscillator flat(linear_tables(100e6, 500e6, 250e6));
    check_near(timba::logic::edge_target(flat, 15, window, 27), 0.5 * (7.5375e9 + 7.56125e9), 1e3,
               "top edge, band 14's reach binding");

    // Bottom: band 0 is 5.8775 GHz at 0.33 V and 5.9475 GHz at 0.47 V, band 1 reaches down to 5.9625 GHz
    check_near(timba::logic::edge_target(steep, 0, window, 27), 0.5 * (5.8775e9 + 5.9475e9), 1e3,
               "bottom edge, band 0's inner threshold binding");
    Oscillator close(linear_tables(40e6, 500e6, 500e6));
    // Band 1 reaches down to 5.9025 GHz, below band 0's 5.9475 GHz at 0.47 V
    check_near(timba::logic::edge_target(close, 0, window, 27), 0.5 * (5.8775e9 + 5.9025e9), 1e3,
               "bottom edge, band 1's reach binding");

    // Bands that overlap past the outer thresholds leave no such target
    Oscillator crowded(linear_tables(10e6, 500e6, 500e6));
    check_throws([&] { timba::logic::edge_target(crowded, 15, window, 27); }, "crowded top edge");
    check_throws([&] { timba::logic::edge_target(steep, 7, window, 27); }, "edge target of a middle band");

    check_near(timba::logic::beyond_target(steep, 15, 20e6, 27), 7.6375e9 + 20e6, 1e3, "beyond the top");
    check_near(timba::logic::beyond_target(steep, 0, 20e6, 27), 5.8625e9 - 20e6, 1e3, "beyond the bottom");
    check_near(timba::logic::between_bands(steep, 3, 0.505, 27), 6.3e9 - 35e6 + 50e6, 1e3, "between 3 and 4");
    check_throws([&] { timba::logic::between_bands(steep, 15, 0.505, 27); }, "between 15 and 16");
}

void spans() {
    using Transitions = std::vector<std::pair<double, bool>>;
    check_near(timba::logic::longest_high({{0, false}, {1, true}, {3, false}, {4, true}, {4.5, false}}, 10), 2, 1e-12,
               "longest first");
    check_near(timba::logic::longest_high({{0, true}, {0.5, false}, {1, true}, {3, false}}, 10), 2, 1e-12,
               "longest second");
    check_near(timba::logic::longest_high({{0, false}, {2, true}}, 10), 8, 1e-12, "still high at the end");
    check_near(timba::logic::longest_high(Transitions{}, 10), 0, 0, "no transitions");
    check_throws([] { timba::logic::longest_high({{2, true}, {1, false}}, 10); }, "transitions out of order");
    check_throws([] { timba::logic::longest_high({{2, true}}, 1); }, "end before the last transition");
}

void trim_table(const std::string& cases) {
    auto table = timba::logic::read_trim_table(cases + "/trim_table_good.svh");
    check(table.size() == 16, "16 entries");
    check(table[0].freq_mhz == 5900 && table[0].code == 13, "entry 0 from the end of each list");
    check(table[15].freq_mhz == 6800 && table[15].code == 2, "entry 15 from the start of each list");
    check(timba::logic::nearest_entry(table, 6405) == 8, "6405 MHz nearest entry 8, not 9");
    check(timba::logic::nearest_entry(table, 6415) == 9, "6415 MHz nearest entry 9, not 8");
    check(timba::logic::nearest_entry(table, 6410) == 8, "tie goes to the lower entry");
    check(timba::logic::nearest_entry(table, 1000) == 0, "below the table");
    check(timba::logic::nearest_entry(table, 9000) == 15, "above the table");

    check_throws([&] { timba::logic::read_trim_table(cases + "/trim_table_short.svh"); }, "15 entries");
    check_throws([&] { timba::logic::read_trim_table(cases + "/trim_table_garbled.svh"); }, "garbled entry");
    check_throws([&] { timba::logic::read_trim_table(cases + "/no_such_table.svh"); }, "missing file");
}

// Message of the error that the action throws, empty when it throws none
std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

void register_map(const std::string& cases) {
    using timba::logic::Access;
    auto fields = timba::logic::read_register_map(cases + "/register_map_good.md");
    check(fields.size() == 21, "5 fields and 16 indexed ones, got " + std::to_string(fields.size()));
    if (fields.size() == 21) {
        check(fields[0].address == 0x00 && fields[0].name == "CTRL" && fields[0].field == "enable" &&
                  fields[0].high == 0 && fields[0].low == 0 && fields[0].access == Access::read_write,
              "CTRL.enable");
        check(fields[1].access == Access::write_only && fields[1].mask() == 0x8, "CTRL.go");
        check(fields[2].reset == 0x1F && fields[2].mask() == 0x1FF0 && !fields[2].reset_from_table, "LEVEL.level");
        check(fields[3].access == Access::write_one_clear && fields[3].mask() == 0x80000000u, "FLAGS.done");
        check(fields[4].access == Access::read_only && fields[4].reset_from_table && fields[4].entry == -1,
              "STATE.code");
        check(fields[5].address == 0x20 && fields[5].name == "GAIN[0]" && fields[5].entry == 0, "GAIN[0]");
        check(fields[20].address == 0x5C && fields[20].name == "GAIN[15]" && fields[20].entry == 15 &&
                  fields[20].reset_from_table && fields[20].line == 22,
              "GAIN[15]");
    }

    const std::pair<const char*, const char*> broken[] = {
        {"register_map_no_section.md", "no section Register map"},
        {"register_map_no_table.md", "no table in the section Register map"},
        {"register_map_garbled.md", ":19: 6 cells, expected 7"},
        {"register_map_bad_access.md", ":20: unknown access 'RC'"},
        {"register_map_overlap.md", ":18: CTRL.go overlaps CTRL.enable"},
        {"register_map_bad_address.md", ":21: bad address '0x0E'"},
        {"register_map_beyond.md", ":22: bad address '0xE0 + 4k'"},
        {"no_such_map.md", "cannot read"},
    };
    for (const auto& [name, fragment] : broken) {
        std::string message = error_of([&] { timba::logic::read_register_map(cases + "/" + name); });
        check(message.find(fragment) != std::string::npos,
              std::string(name) + ": message '" + message + "' lacks '" + fragment + "'");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s CASES_DIR\n", argv[0]);
        return 2;
    }
    try {
        search_band();
        edge_targets();
        spans();
        placements();
        trim_table(argv[1]);
        register_map(argv[1]);
    } catch (const std::exception& error) {
        ++failures;
        std::printf("FAIL unexpected error: %s\n", error.what());
    }
    std::printf("test_logic_checks: %d failures\n", failures);
    return failures == 0 ? 0 : 1;
}
