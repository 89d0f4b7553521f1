#include "netlist.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <tuple>

namespace timba {

namespace {

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Fields of a netlist line, without its comment
std::vector<std::string> words(const std::string& line) {
    return split(line.substr(0, line.find(';')));
}

bool is_mos_model(const std::string& model) {
    return model == "sg13_lv_nmos" || model == "sg13_lv_pmos";
}

// Fingers of one group: the channel nodes are kept in sorted order
struct GroupKey {
    std::string model, gate, bulk, low, high;
    long length_nm, width_nm;
    bool rf;

    bool operator<(const GroupKey& other) const {
        return std::tie(model, gate, bulk, low, high, length_nm, width_nm, rf) <
               std::tie(other.model, other.gate, other.bulk, other.low, other.high, other.length_nm,
                        other.width_nm, other.rf);
    }
};

GroupKey key_of(const Transistor& device) {
    GroupKey key{device.model,
                 device.gate,
                 device.bulk,
                 std::min(device.drain, device.source),
                 std::max(device.drain, device.source),
                 std::lround(device.length * 1e9),
                 std::lround(device.width * 1e9),
                 device.rf};
    return key;
}

// Junction area and perimeter summed at each channel node of a group
struct Group {
    std::vector<Transistor> fingers;
    std::map<std::string, double> area, perimeter;

    void add(const Transistor& finger) {
        fingers.push_back(finger);
        area[finger.drain] += finger.drain_area;
        area[finger.source] += finger.source_area;
        perimeter[finger.drain] += finger.drain_perimeter;
        perimeter[finger.source] += finger.source_perimeter;
    }
};

std::string format_number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// The group's fingers as one instance NAME with their count as m
std::string instance_line(const std::string& name, const Group& group) {
    const Transistor& shape = group.fingers.front();
    std::string drain = std::min(shape.drain, shape.source), source = std::max(shape.drain, shape.source);
    double count = static_cast<double>(group.fingers.size());
    double drain_area, source_area, drain_perimeter, source_perimeter;
    if (drain == source) {
        // Both ends on one net: its diffusion is split evenly between them
        drain_area = source_area = group.area.at(drain) / 2 / count;
        drain_perimeter = source_perimeter = group.perimeter.at(drain) / 2 / count;
    } else {
        drain_area = group.area.at(drain) / count;
        source_area = group.area.at(source) / count;
        drain_perimeter = group.perimeter.at(drain) / count;
        source_perimeter = group.perimeter.at(source) / count;
    }
    // A zero area makes the kit's model compute its own, so an empty junction gets a token one
    const double least_area = 1e-18;
    std::string line = name + " " + drain + " " + shape.gate + " " + source + " " + shape.bulk + " " +
                       shape.model + " w=" + format_number(shape.width) + " l=" + format_number(shape.length) +
                       " ng=1 m=" + std::to_string(group.fingers.size()) +
                       " ad=" + format_number(std::max(drain_area, least_area)) +
                       " as=" + format_number(std::max(source_area, least_area)) +
                       " pd=" + format_number(drain_perimeter) + " ps=" + format_number(source_perimeter) +
                       " pre_layout=0";
    if (shape.rf)
        line += " rfmode=1";
    return line;
}

}  // namespace

double spice_number(const std::string& text) {
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    std::string lowered = lower(text);
    char* end = nullptr;
    double value = std::strtod(lowered.c_str(), &end);
    if (end == lowered.c_str() || !std::isfinite(value))
        throw std::runtime_error("not a number: '" + text + "'");
    std::string suffix = end;
    if (suffix.empty())
        return value;
    for (const auto& [name, scale] : scales)
        if (suffix == name)
            return value * scale;
    throw std::runtime_error("unknown scale in '" + text + "'");
}

bool parse_transistor(const std::string& line, Transistor& device) {
    std::vector<std::string> fields = words(line);
    if (fields.size() < 6 || std::tolower(static_cast<unsigned char>(fields[0][0])) != 'x' ||
        !is_mos_model(lower(fields[5])))
        return false;
    Transistor found;
    found.name = fields[0];
    found.drain = fields[1];
    found.gate = fields[2];
    found.source = fields[3];
    found.bulk = fields[4];
    found.model = lower(fields[5]);
    bool has_width = false, has_length = false;
    for (size_t k = 6; k < fields.size(); ++k) {
        size_t equals = fields[k].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == fields[k].size())
            throw std::runtime_error(found.name + ": parameter '" + fields[k] + "' is not NAME=VALUE");
        std::string name = lower(fields[k].substr(0, equals));
        std::string value = fields[k].substr(equals + 1);
        if (name == "w") {
            found.width = spice_number(value);
            has_width = true;
        } else if (name == "l") {
            found.length = spice_number(value);
            has_length = true;
        } else if (name == "ng") {
            found.fingers = static_cast<int>(spice_number(value));
        } else if (name == "rfmode") {
            found.rf = spice_number(value) != 0;
        } else if (name == "ad") {
            found.drain_area = spice_number(value);
        } else if (name == "as") {
            found.source_area = spice_number(value);
        } else if (name == "pd") {
            found.drain_perimeter = spice_number(value);
        } else if (name == "ps") {
            found.source_perimeter = spice_number(value);
        }
    }
    if (!has_width || !has_length || found.width <= 0 || found.length <= 0 || found.fingers < 1)
        throw std::runtime_error(found.name + ": no valid w, l and ng");
    device = found;
    return true;
}

std::string merge_fingers(std::istream& extracted, std::istream& schematic) {
    // SCHEMATIC NAMES
    // A schematic device is matched on everything but width, which it gives in total
    std::map<GroupKey, std::string> names;
    std::string line;
    while (std::getline(schematic, line)) {
        Transistor device;
        if (!parse_transistor(line, device))
            continue;
        GroupKey key = key_of(device);
        key.width_nm = 0;
        names.emplace(key, device.name);
    }
    if (names.empty())
        throw std::runtime_error("the schematic holds no sg13_lv transistor");

    std::vector<std::string> lines;
    std::map<GroupKey, Group> groups;
    std::vector<GroupKey> order;
    size_t first_device = std::string::npos;
    bool ended = false;
    while (std::getline(extracted, line)) {
        Transistor finger;
        if (parse_transistor(line, finger)) {
            if (finger.fingers != 1)
                throw std::runtime_error(finger.name + ": an extracted device with " +
                                         std::to_string(finger.fingers) + " fingers");
            GroupKey key = key_of(finger);
            if (groups.count(key) == 0)
                order.push_back(key);
            groups[key].add(finger);
            if (first_device == std::string::npos)
                first_device = lines.size();
            continue;
        }
        std::vector<std::string> fields = words(line);
        if (!fields.empty() && lower(fields[0]) == ".ends")
            ended = true;
        lines.push_back(line);
    }
    if (groups.empty())
        throw std::runtime_error("the extracted netlist holds no sg13_lv transistor");
    if (!ended)
        throw std::runtime_error("the extracted netlist has no .ends");

    // Dummies and further finger widths of one device keep the name of their first finger
    std::map<std::string, int> used;
    std::string text;
    for (size_t k = 0; k < lines.size(); ++k) {
        if (k == first_device)
            for (const GroupKey& key : order) {
                GroupKey device = key;
                device.width_nm = 0;
                auto found = names.find(device);
                std::string name = groups.at(key).fingers.front().name;
                if (found != names.end() && used[found->second]++ == 0)
                    name = found->second;
                text += instance_line(name, groups.at(key)) + "\n";
            }
        text += lines[k] + "\n";
    }
    return text;
}

}  // namespace timba
