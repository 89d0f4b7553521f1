#pragma once

#include "oscillator.hpp"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace timba::logic {

// STATUS register fields
struct Status {
    std::uint32_t raw = 0;

    int state() const { return raw & 0xF; }
    int band() const { return (raw >> 4) & 0xF; }
    int trim() const { return (raw >> 8) & 0xF; }
    bool locked() const { return (raw >> 12) & 1; }
    bool drift() const { return (raw >> 13) & 1; }
    bool fail() const { return (raw >> 14) & 1; }
    bool range_edge() const { return (raw >> 15) & 1; }
    bool ref_lost() const { return (raw >> 16) & 1; }
    int fail_reason() const { return (raw >> 17) & 3; }
};

enum State { off = 0, bias = 1, vco = 2, search = 3, acquire = 4, check = 5, locked = 6, fail = 7 };

enum FailReason { none = 0, oscillator = 1, beyond_range = 2, no_lock = 3 };

struct TrimEntry {
    int freq_mhz;
    int code;
};

// Entries 0 to 15 of rtl/timba_trim_table.svh; throws on a missing file or list, or a list that is not 16 long
std::vector<TrimEntry> read_trim_table(const std::string& path);

// Entry whose frequency is nearest, the lower one on a tie
int nearest_entry(const std::vector<TrimEntry>& table, int freq_mhz);

struct Window {
    double inner_low, inner_high, outer_low, outer_high;
};

// Band that ideal counting at vcal picks: the highest whose frequency there is below the target, else 0
int ideal_search_band(const model::Oscillator& oscillator, double target_hz, double vcal, double temp_c);

// Target that only the end band holds (0 or 15), with its lock voltage between the inner and outer thresholds on
// the outer side of the range; no other band reaches it over the tuning grid. Throws when there is no such target.
double edge_target(const model::Oscillator& oscillator, int end_band, const Window& window, double temp_c);

// Target just beyond the end band's reach at the grid's end, by margin_hz
double beyond_target(const model::Oscillator& oscillator, int end_band, double margin_hz, double temp_c);

// Midpoint between band k and band k + 1 at vcal
double between_bands(const model::Oscillator& oscillator, int band, double vcal, double temp_c);

// Search at one temperature that ends one band off at another, where one band step puts the lock back inside
// the inner thresholds. Tried for band 8's lock voltages 0.50 to 0.66 V at the search temperature, with the
// target at least 25 MHz from either band at vcal so that the count decides it. Throws when no pair works.
struct BandOffPlacement {
    double target_hz;
    double search_c, lock_c;
    int searched, locked;
    double scale = 1;  // feedback scale applied after the search, 1 when the temperature step alone does it
};
BandOffPlacement one_band_off(const model::Oscillator& oscillator, double vcal, const Window& window);

// As one_band_off at one temperature, with the tank's move after the search stood in for by a feedback scale
// (the loop then locks the oscillator at target / scale). Scales 1 -+ 0.001·k for k = 1 to 20, the smallest
// move first, the slower tank first on a tie. Throws when none works.
BandOffPlacement one_band_off_by_scale(const model::Oscillator& oscillator, double vcal, const Window& window,
                                       double temp_c);

// Band whose lock voltage for the target is nearest the middle of the inner window
int centre_band(const model::Oscillator& oscillator, double target_hz, const Window& window, double temp_c);

// Target locked by hand between the inner and outer upper thresholds at temp_c, which the move to hot_c takes at
// least 25 mV past the outer one. Bands from 8 outward, lock voltages from 0.70 V up. Throws when none works.
struct DriftPlacement {
    double target_hz;
    int band;
    double scale = 1;  // feedback scale to ramp to in lock, 1 when the temperature move alone does it
};
DriftPlacement drift_target(const model::Oscillator& oscillator, const Window& window, double temp_c, double hot_c);

// As drift_target at one temperature, with the drift stood in for by a feedback scale below 1 (a slower tank),
// 1 - 0.001·k for k = 1 to 20, the smallest first. Throws when none works.
DriftPlacement drift_by_scale(const model::Oscillator& oscillator, const Window& window, double temp_c);

// REGISTER MAP
enum class Access { read_write, read_only, write_only, write_one_clear };

struct RegisterField {
    std::uint8_t address;
    std::string name;   // register, TRIM[3] for entry 3 of an indexed row
    std::string field;
    int high, low;
    Access access;
    bool reset_from_table;  // reset is a trim table code
    int entry;              // index k of an indexed row, else -1
    std::uint32_t reset;    // 0 when reset_from_table
    int line;               // line of the document

    std::uint32_t mask() const { return static_cast<std::uint32_t>((1ull << (high - low + 1)) - 1) << low; }
};

// Fields of the table in the section "Register map" of a markdown document, in the order written. A row at
// "0x40 + 4k" for register NAME[k] stands for k = 0 to 15. Throws on a missing section or table, a garbled row, an
// unknown access, a bad address or fields that overlap within a register.
std::vector<RegisterField> read_register_map(const std::string& path);

// Longest time a flag stays set, from its transitions (time, level) in time order, up to end_s
double longest_high(const std::vector<std::pair<double, bool>>& transitions, double end_s);

}  // namespace timba::logic
