#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

namespace timba {

// One MOS instance of a SPICE subcircuit, sizes in metres
struct Transistor {
    std::string name;
    std::string drain, gate, source, bulk;
    std::string model;
    double width = 0;
    double length = 0;
    int fingers = 1;
    bool rf = false;
    double drain_area = 0, source_area = 0;
    double drain_perimeter = 0, source_perimeter = 0;
};

// Reads an sg13_lv MOS instance line; false for any other line
bool parse_transistor(const std::string& line, Transistor& device);

// Number with a SPICE scale suffix (0.5u, 84.672p, 2.94U, 1e-6)
double spice_number(const std::string& text);

// The extracted netlist with its identical single fingers gathered into one instance each, with m
// set to their count. Fingers that share model, gate, bulk, the pair of channel nodes, length,
// width and RF mode form one group, whose instance takes the mean junction area and perimeter at
// each channel node. A group takes the name of the first schematic device on the same nodes, so
// that probes of the schematic's devices reach it. Every other line passes unchanged.
std::string merge_fingers(std::istream& extracted, std::istream& schematic);

}  // namespace timba
