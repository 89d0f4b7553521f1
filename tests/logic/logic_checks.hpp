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
};

enum State { off = 0, bias = 1, vco = 2, search = 3, acquire = 4, check = 5, locked = 6, fail = 7 };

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

// Longest time a flag stays set, from its transitions (time, level) in time order, up to end_s
double longest_high(const std::vector<std::pair<double, bool>>& transitions, double end_s);

}  // namespace timba::logic
