#include "logic_checks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace timba::logic {

namespace {

// Values of "localparam ... NAME = { ... };", in the order written
std::vector<int> localparam_list(const std::string& text, const std::string& name, const std::string& path) {
    std::size_t at = text.find(name + " =");
    if (at == std::string::npos)
        throw std::runtime_error(path + ": no " + name);
    std::size_t open = text.find('{', at);
    std::size_t close = text.find("};", at);
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw std::runtime_error(path + ": " + name + " is not a braced list");
    std::string body = text.substr(open + 1, close - open - 1);

    std::vector<int> values;
    std::stringstream items(body);
    std::string item;
    static const std::regex literal(R"(\s*(\d+)'d(\d+)\s*)");
    while (std::getline(items, item, ',')) {
        std::smatch match;
        if (!std::regex_match(item, match, literal))
            throw std::runtime_error(path + ": " + name + " has an entry that is not a sized decimal: " + item);
        values.push_back(std::stoi(match[2]));
    }
    return values;
}

}  // namespace

std::vector<TrimEntry> read_trim_table(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read");
    std::stringstream buffer;
    buffer << file.rdbuf();
    std::string text = buffer.str();

    std::vector<int> freqs = localparam_list(text, "TRIM_FREQ_MHZ", path);
    std::vector<int> codes = localparam_list(text, "TRIM_RESET_CODE", path);
    if (freqs.size() != 16 || codes.size() != 16)
        throw std::runtime_error(path + ": the trim table must have 16 entries in each list");

    // Each list starts with entry 15
    std::vector<TrimEntry> table(16);
    for (int k = 0; k < 16; ++k) {
        table[k] = {freqs[15 - k], codes[15 - k]};
        if (table[k].code > 15)
            throw std::runtime_error(path + ": trim code above 15");
    }
    return table;
}

int nearest_entry(const std::vector<TrimEntry>& table, int freq_mhz) {
    if (table.empty())
        throw std::runtime_error("nearest_entry: empty table");
    int best = 0;
    for (int k = 1; k < static_cast<int>(table.size()); ++k)
        if (std::abs(freq_mhz - table[k].freq_mhz) < std::abs(freq_mhz - table[best].freq_mhz))
            best = k;
    return best;
}

int ideal_search_band(const model::Oscillator& oscillator, double target_hz, double vcal, double temp_c) {
    int band = 0;
    for (int k = 0; k < oscillator.bands(); ++k)
        if (oscillator.frequency(k, vcal, temp_c) < target_hz)
            band = k;
    return band;
}

double edge_target(const model::Oscillator& oscillator, int end_band, const Window& window, double temp_c) {
    const auto& grid = oscillator.vctrl_grid();
    int last = oscillator.bands() - 1;
    double low, high;
    if (end_band == last) {
        low = std::max(oscillator.frequency(last - 1, grid.back(), temp_c),
                       oscillator.frequency(last, window.inner_high, temp_c));
        high = oscillator.frequency(last, window.outer_high, temp_c);
    } else if (end_band == 0) {
        low = oscillator.frequency(0, window.outer_low, temp_c);
        high = std::min(oscillator.frequency(1, grid.front(), temp_c),
                        oscillator.frequency(0, window.inner_low, temp_c));
    } else {
        throw std::runtime_error("edge_target: band " + std::to_string(end_band) + " is not an end of the range");
    }
    if (!(high > low))
        throw std::runtime_error("edge_target: no target that band " + std::to_string(end_band) +
                                 " alone holds between the inner and outer thresholds");
    return 0.5 * (low + high);
}

double beyond_target(const model::Oscillator& oscillator, int end_band, double margin_hz, double temp_c) {
    const auto& grid = oscillator.vctrl_grid();
    int last = oscillator.bands() - 1;
    if (end_band == last)
        return oscillator.frequency(last, grid.back(), temp_c) + margin_hz;
    if (end_band == 0)
        return oscillator.frequency(0, grid.front(), temp_c) - margin_hz;
    throw std::runtime_error("beyond_target: band " + std::to_string(end_band) + " is not an end of the range");
}

double between_bands(const model::Oscillator& oscillator, int band, double vcal, double temp_c) {
    if (band < 0 || band + 1 >= oscillator.bands())
        throw std::runtime_error("between_bands: no band above " + std::to_string(band));
    return 0.5 * (oscillator.frequency(band, vcal, temp_c) + oscillator.frequency(band + 1, vcal, temp_c));
}

namespace {

// Band 8's lock voltages 0.50 to 0.66 V at search_c, searched there and locked at lock_c with the feedback scaled
std::optional<BandOffPlacement> band_off_at(const model::Oscillator& oscillator, double vcal, const Window& window,
                                            double search_c, double lock_c, double scale) {
    const double count_margin_hz = 25e6, voltage_margin = 0.02;
    int last = oscillator.bands() - 1;
    for (int millivolts = 500; millivolts <= 660; millivolts += 10) {
        double target = oscillator.frequency(8, millivolts / 1000.0, search_c);
        int searched = ideal_search_band(oscillator, target, vcal, search_c);
        if (searched == last || target - oscillator.frequency(searched, vcal, search_c) < count_margin_hz ||
            oscillator.frequency(searched + 1, vcal, search_c) - target < count_margin_hz)
            continue;
        double off = oscillator.lock_voltage(searched, target / scale, lock_c);
        int step = off > window.inner_high + voltage_margin ? 1 : off < window.inner_low - voltage_margin ? -1 : 0;
        if (!std::isfinite(off) || step == 0 || searched + step < 0 || searched + step > last)
            continue;
        double back = oscillator.lock_voltage(searched + step, target / scale, lock_c);
        if (std::isfinite(back) && back > window.inner_low + voltage_margin &&
            back < window.inner_high - voltage_margin)
            return BandOffPlacement{target, search_c, lock_c, searched, searched + step, scale};
    }
    return std::nullopt;
}

// Bands from 8 outward, lock voltages from 0.70 V up at temp_c, taken past the outer threshold at hot_c with the
// feedback scaled
std::optional<DriftPlacement> drift_at(const model::Oscillator& oscillator, const Window& window, double temp_c,
                                       double hot_c, double scale) {
    const double margin = 0.025;
    int last = oscillator.bands() - 1;
    for (int offset = 0; offset <= last; ++offset) {
        for (int band : {8 + offset, 8 - offset}) {
            if (band < 0 || band > last || (offset == 0 && band != 8 + offset))
                continue;
            for (int millivolts = 700; millivolts <= 1000 * window.outer_high - 30; millivolts += 10) {
                double v = millivolts / 1000.0;
                if (v <= window.inner_high)
                    continue;
                double target = oscillator.frequency(band, v, temp_c);
                if (oscillator.frequency(band, window.outer_high + margin, hot_c) < target / scale)
                    return DriftPlacement{target, band, scale};
            }
        }
    }
    return std::nullopt;
}

}  // namespace

BandOffPlacement one_band_off(const model::Oscillator& oscillator, double vcal, const Window& window) {
    const std::pair<double, double> temperatures[] = {{-40, 125}, {125, -40}, {27, 125}, {-40, 27}, {27, -40}, {125, 27}};
    for (const auto& [cold, hot] : temperatures)
        if (auto placement = band_off_at(oscillator, vcal, window, cold, hot, 1))
            return *placement;
    throw std::runtime_error("one_band_off: no temperature step leaves the search exactly one band off");
}

BandOffPlacement one_band_off_by_scale(const model::Oscillator& oscillator, double vcal, const Window& window,
                                       double temp_c) {
    for (int k = 1; k <= 20; ++k)
        for (double scale : {1 - 0.001 * k, 1 + 0.001 * k})
            if (auto placement = band_off_at(oscillator, vcal, window, temp_c, temp_c, scale))
                return *placement;
    throw std::runtime_error("one_band_off_by_scale: no feedback scale within 2% leaves the search one band off");
}

int centre_band(const model::Oscillator& oscillator, double target_hz, const Window& window, double temp_c) {
    double centre = 0.5 * (window.inner_low + window.inner_high);
    int best = -1;
    double best_distance = 0;
    for (int band = 0; band < oscillator.bands(); ++band) {
        double v = oscillator.lock_voltage(band, target_hz, temp_c);
        if (std::isfinite(v) && (best < 0 || std::abs(v - centre) < best_distance)) {
            best = band;
            best_distance = std::abs(v - centre);
        }
    }
    if (best < 0)
        throw std::runtime_error("centre_band: no band reaches the target");
    return best;
}

DriftPlacement drift_target(const model::Oscillator& oscillator, const Window& window, double temp_c, double hot_c) {
    if (auto placement = drift_at(oscillator, window, temp_c, hot_c, 1))
        return *placement;
    throw std::runtime_error("drift_target: heating moves no lock past the outer threshold");
}

DriftPlacement drift_by_scale(const model::Oscillator& oscillator, const Window& window, double temp_c) {
    for (int k = 1; k <= 20; ++k)
        if (auto placement = drift_at(oscillator, window, temp_c, temp_c, 1 - 0.001 * k))
            return *placement;
    throw std::runtime_error("drift_by_scale: no feedback scale within 2% moves a lock past the outer threshold");
}

namespace {

std::string trimmed(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

bool table_line(const std::string& line) {
    std::string text = trimmed(line);
    return !text.empty() && text.front() == '|';
}

// Cells between the outer pipes of a table row
std::vector<std::string> cells(const std::string& line, const std::string& where) {
    std::string text = trimmed(line);
    if (text.size() < 2 || text.back() != '|')
        throw std::runtime_error(where + ": table row does not end with |");
    std::vector<std::string> result;
    std::stringstream row(text.substr(1, text.size() - 2));
    std::string cell;
    while (std::getline(row, cell, '|'))
        result.push_back(trimmed(cell));
    if (text.size() > 2 && text[text.size() - 2] == '|')
        result.push_back("");
    return result;
}

// Heading level of a markdown line, 0 when it is not a heading
int heading_level(const std::string& line) {
    std::size_t level = line.find_first_not_of('#');
    if (level == 0 || level == std::string::npos || line[level] != ' ')
        return 0;
    return static_cast<int>(level);
}

std::uint32_t parse_number(const std::string& text, const std::string& what, const std::string& where) {
    static const std::regex decimal(R"(\d{1,10})"), hexadecimal(R"(0[xX][0-9A-Fa-f]{1,8})");
    if (std::regex_match(text, decimal)) {
        unsigned long long value = std::stoull(text);
        if (value <= 0xFFFFFFFFull)
            return static_cast<std::uint32_t>(value);
    }
    if (std::regex_match(text, hexadecimal))
        return static_cast<std::uint32_t>(std::stoul(text, nullptr, 16));
    throw std::runtime_error(where + ": " + what + " '" + text + "' is not a number");
}

}  // namespace

std::vector<RegisterField> read_register_map(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read");
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);

    // SECTION AND TABLE
    std::size_t at = 0;
    int level = 0;
    for (; at < lines.size(); ++at) {
        level = heading_level(lines[at]);
        if (level > 0 && trimmed(lines[at].substr(level)) == "Register map")
            break;
    }
    if (at == lines.size())
        throw std::runtime_error(path + ": no section Register map");
    std::size_t end = at + 1;
    while (end < lines.size() && !(heading_level(lines[end]) > 0 && heading_level(lines[end]) <= level))
        ++end;
    std::size_t header = at + 1;
    while (header < end && !table_line(lines[header]))
        ++header;
    if (header == end)
        throw std::runtime_error(path + ": no table in the section Register map");

    auto where = [&](std::size_t index) { return path + ":" + std::to_string(index + 1); };
    const std::vector<std::string> columns = {"Address", "Register", "Field", "Bits", "Access", "Reset", "Meaning"};
    if (cells(lines[header], where(header)) != columns)
        throw std::runtime_error(where(header) +
                                 ": header is not Address | Register | Field | Bits | Access | Reset | Meaning");
    static const std::regex rule(R"(:?-+:?)");
    if (header + 1 >= end || !table_line(lines[header + 1]))
        throw std::runtime_error(where(header) + ": table has no rule below its header");
    for (const std::string& cell : cells(lines[header + 1], where(header + 1)))
        if (!std::regex_match(cell, rule))
            throw std::runtime_error(where(header + 1) + ": rule below the header is garbled");

    // ROWS
    static const std::regex plain_address(R"((0[xX][0-9A-Fa-f]+|\d+))");
    static const std::regex indexed_address(R"((0[xX][0-9A-Fa-f]+|\d+)\s*\+\s*4k)");
    static const std::regex plain_name(R"([A-Z][A-Z0-9_]*)");
    static const std::regex indexed_name(R"(([A-Z][A-Z0-9_]*)\[k\])");
    static const std::regex field_name(R"([a-z][a-z0-9_]*)");
    static const std::regex bit_range(R"((\d{1,2})(:(\d{1,2}))?)");
    static const std::map<std::string, Access> accesses = {{"RW", Access::read_write},
                                                           {"RO", Access::read_only},
                                                           {"W", Access::write_only},
                                                           {"W1C", Access::write_one_clear}};
    std::vector<RegisterField> fields;
    std::size_t index = header + 2;
    for (; index < end && table_line(lines[index]); ++index) {
        std::string place = where(index);
        std::vector<std::string> row = cells(lines[index], place);
        if (row.size() != columns.size())
            throw std::runtime_error(place + ": " + std::to_string(row.size()) + " cells, expected 7");
        const std::string &address = row[0], &name = row[1], &field = row[2], &bits = row[3], &access = row[4],
                          &reset = row[5], &meaning = row[6];

        std::smatch match;
        bool indexed = std::regex_match(address, match, indexed_address);
        if (!indexed && !std::regex_match(address, match, plain_address))
            throw std::runtime_error(place + ": bad address '" + address + "'");
        std::uint32_t base = parse_number(match[1], "address", place);
        std::smatch name_match;
        if (indexed ? !std::regex_match(name, name_match, indexed_name) : !std::regex_match(name, plain_name))
            throw std::runtime_error(place + ": register '" + name + "' does not suit the address '" + address +
                                     "'");
        int count = indexed ? 16 : 1;
        if (base % 4 != 0 || base + 4 * (count - 1) > 0xFC)
            throw std::runtime_error(place + ": bad address '" + address +
                                     "', not a word address within 0x00 to 0xFC");

        if (!std::regex_match(field, field_name))
            throw std::runtime_error(place + ": bad field name '" + field + "'");
        if (!std::regex_match(bits, match, bit_range))
            throw std::runtime_error(place + ": bad bits '" + bits + "'");
        int high = std::stoi(match[1]);
        int low = match[3].matched ? std::stoi(match[3]) : high;
        if (high > 31 || low > high)
            throw std::runtime_error(place + ": bad bits '" + bits + "'");
        auto found = accesses.find(access);
        if (found == accesses.end())
            throw std::runtime_error(place + ": unknown access '" + access + "'");

        bool from_table = reset == "table";
        std::uint32_t reset_value = from_table ? 0 : parse_number(reset, "reset", place);
        if (high - low < 31 && reset_value >> (high - low + 1) != 0)
            throw std::runtime_error(place + ": reset " + reset + " does not fit in bits " + bits);
        if (meaning.empty())
            throw std::runtime_error(place + ": no meaning");

        for (int k = 0; k < count; ++k) {
            std::string full_name = indexed ? std::string(name_match[1]) + "[" + std::to_string(k) + "]" : name;
            fields.push_back({static_cast<std::uint8_t>(base + 4 * k), full_name, field, high, low, found->second,
                              from_table, indexed ? k : -1, reset_value, static_cast<int>(index + 1)});
        }
    }
    if (fields.empty())
        throw std::runtime_error(where(header) + ": register table has no rows");
    for (; index < end; ++index)
        if (table_line(lines[index]))
            throw std::runtime_error(where(index) + ": table row apart from the register table");

    // ONE REGISTER AN ADDRESS, NO OVERLAP
    for (std::size_t i = 0; i < fields.size(); ++i) {
        for (std::size_t j = 0; j < i; ++j) {
            const RegisterField &a = fields[j], &b = fields[i];
            if (a.address != b.address)
                continue;
            std::string place = path + ":" + std::to_string(b.line);
            if (a.name != b.name)
                throw std::runtime_error(place + ": bad address, " + b.name + " shares its address with " + a.name);
            if (a.field == b.field)
                throw std::runtime_error(place + ": " + b.name + "." + b.field + " appears twice");
            if (a.mask() & b.mask())
                throw std::runtime_error(place + ": " + b.name + "." + b.field + " overlaps " + a.name + "." +
                                         a.field);
        }
    }
    return fields;
}

double longest_high(const std::vector<std::pair<double, bool>>& transitions, double end_s) {
    double longest = 0, since = 0, previous = -1e300;
    bool level = false;
    for (const auto& [time, high] : transitions) {
        if (time < previous)
            throw std::runtime_error("longest_high: transitions out of time order");
        previous = time;
        if (high && !level)
            since = time;
        if (!high && level)
            longest = std::max(longest, time - since);
        level = high;
    }
    if (level) {
        if (end_s < since)
            throw std::runtime_error("longest_high: end before the last transition");
        longest = std::max(longest, end_s - since);
    }
    return longest;
}

}  // namespace timba::logic
