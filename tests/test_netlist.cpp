#include "netlist.hpp"
#include "check.hpp"

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace timba;

namespace {

// A schematic that names none of the extracted devices, unless one is given
std::string merged(const std::string& text,
                   const std::string& schematic = "xother a b c vss sg13_lv_nmos w=1u l=1u\n") {
    std::istringstream stream(text), designed(schematic);
    return merge_fingers(stream, designed);
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

Transistor device_of(const std::string& line) {
    Transistor device;
    if (!parse_transistor(line, device))
        throw std::runtime_error("not a transistor: " + line);
    return device;
}

// NUMBERS

void scale_suffixes() {
    CHECK_NEAR(spice_number("84.672p"), 84.672e-12, 1e-24);
    CHECK_NEAR(spice_number("0.68544m"), 0.68544e-3, 1e-15);
    CHECK_NEAR(spice_number("2.94U"), 2.94e-6, 1e-18);
    CHECK_NEAR(spice_number("2meg"), 2e6, 1e-6);
    CHECK_NEAR(spice_number("1e-6"), 1e-6, 1e-18);
    CHECK_NEAR(spice_number("15f"), 15e-15, 1e-27);
    CHECK_THROWS(spice_number("3x"), "unknown scale");
    CHECK_THROWS(spice_number("u"), "not a number");
    CHECK_THROWS(spice_number(""), "not a number");
}

// FINGERS

void swapped_fingers_gather() {
    // Two fingers of one pair device, the second turned round, with unequal junctions
    std::string text =
        ".subckt cell d g s b\n"
        "X0 tp tn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2.5u l=0.26u pre_layout=0\n"
        "Cw0 tp vss 1e-15\n"
        "X1 vss tn tp vss sg13_lv_nmos ad=0.6p pd=4u as=0.4p ps=2u w=2.5u l=0.26u pre_layout=0\n"
        ".ends\n";
    std::vector<std::string> lines = lines_of(merged(text));
    CHECK(lines.size() == 4);
    if (lines.size() != 4)
        return;
    CHECK(lines[0] == ".subckt cell d g s b");
    Transistor device = device_of(lines[1]);
    CHECK(device.drain == "tp" && device.source == "vss" && device.gate == "tn" && device.bulk == "vss");
    CHECK(lines[1].find(" m=2 ") != std::string::npos);
    CHECK(device.fingers == 1);
    CHECK_NEAR(device.width, 2.5e-6, 1e-15);
    CHECK_NEAR(device.length, 0.26e-6, 1e-15);
    CHECK_NEAR(device.drain_area, (0.5e-12 + 0.4e-12) / 2, 1e-20);
    CHECK_NEAR(device.source_area, (0.8e-12 + 0.6e-12) / 2, 1e-20);
    CHECK_NEAR(device.drain_perimeter, (3e-6 + 2e-6) / 2, 1e-14);
    CHECK_NEAR(device.source_perimeter, (5e-6 + 4e-6) / 2, 1e-14);
    CHECK(lines[2] == "Cw0 tp vss 1e-15");
    CHECK(lines[3] == ".ends");
}

void unlike_fingers_stay_apart() {
    // A different width, length, gate or RF mode makes a group of its own
    std::string text =
        ".subckt cell a b\n"
        "X0 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u\n"
        "X1 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u\n"
        "X2 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.26u\n"
        "X3 a h vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u\n"
        "X4 a g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u rfmode=1\n"
        "X5 a g vss vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.5u l=0.13u\n"
        ".ends\n";
    std::vector<std::string> lines = lines_of(merged(text));
    CHECK(lines.size() == 8);
    int multiplied = 0;
    for (const std::string& line : lines)
        multiplied += line.find(" m=1 ") != std::string::npos;
    CHECK(multiplied == 6);
    CHECK(lines.size() == 8 && lines[5].find("rfmode=1") != std::string::npos);
}

void one_net_both_ends() {
    // A varactor finger with its channel ends on vctrl and the net's area on one finger alone
    std::string text =
        ".subckt cell vctrl gp vss\n"
        "X0 vctrl gp vctrl vss sg13_lv_nmos ad=0.4p pd=2u as=8p ps=60u w=2.2u l=0.2u pre_layout=0 rfmode=1\n"
        "X1 vctrl gp vctrl vss sg13_lv_nmos ad=0.4p pd=2u as=0 ps=0 w=2.2u l=0.2u pre_layout=0 rfmode=1\n"
        ".ends\n";
    std::vector<std::string> lines = lines_of(merged(text));
    CHECK(lines.size() == 3);
    if (lines.size() != 3)
        return;
    Transistor device = device_of(lines[1]);
    CHECK(device.rf);
    CHECK(lines[1].find(" m=2 ") != std::string::npos);
    CHECK_NEAR(device.drain_area, 8.8e-12 / 4, 1e-20);
    CHECK_NEAR(device.source_area, 8.8e-12 / 4, 1e-20);
    CHECK_NEAR(device.drain_perimeter, 64e-6 / 4, 1e-14);
}

void empty_junction_gets_token_area() {
    // A zero area would make the kit's model put in its own, so none is written
    std::string text =
        ".subckt cell a\n"
        "X0 top top top vdd sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=2.5u l=0.18u\n"
        ".ends\n";
    std::vector<std::string> lines = lines_of(merged(text));
    CHECK(lines.size() == 3);
    if (lines.size() == 3) {
        Transistor device = device_of(lines[1]);
        CHECK(device.drain_area > 0 && device.drain_area < 1e-15);
        CHECK(device.source_area > 0 && device.source_area < 1e-15);
    }
}

void schematic_names() {
    // The pair device takes its schematic name whichever way round it was drawn, and the dummy keeps its own
    std::string text =
        ".subckt cell tp tn vss\n"
        "X0 vss tn tp vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.56u l=0.26u\n"
        "X1 tp tn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.56u l=0.26u\n"
        "X2 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.56u l=0.26u\n"
        "X3 vss tn tp vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1.28u l=0.26u\n"
        ".ends\n";
    std::string schematic =
        "xnp tp tn vss vss sg13_lv_nmos w=6.4u l=0.26u ng=3 ; pair\n"
        "xnn tn tp vss vss sg13_lv_nmos w=6.4u l=0.26u ng=3 ; pair\n";
    std::vector<std::string> lines = lines_of(merged(text, schematic));
    CHECK(lines.size() == 5);
    if (lines.size() != 5)
        return;
    CHECK(device_of(lines[1]).name == "xnp");
    CHECK(device_of(lines[2]).name == "X2");
    CHECK(device_of(lines[3]).name == "X3");
    CHECK(lines[1].find(" m=2 ") != std::string::npos);
    CHECK_THROWS(merged(text, "* no devices\n"), "schematic holds no");
}

void garbled_netlists_fail() {
    CHECK_THROWS(merged(".subckt cell a\nCw0 a vss 1f\n.ends\n"), "no sg13_lv transistor");
    CHECK_THROWS(merged(".subckt cell a\nX0 a g vss vss sg13_lv_nmos w=1u l=0.13u\n"), "no .ends");
    CHECK_THROWS(merged(".subckt cell a\nX0 a g vss vss sg13_lv_nmos w=1u l=0.13u ng=4\n.ends\n"), "4 fingers");
    CHECK_THROWS(merged(".subckt cell a\nX0 a g vss vss sg13_lv_nmos w=1u\n.ends\n"), "no valid w, l");
    CHECK_THROWS(merged(".subckt cell a\nX0 a g vss vss sg13_lv_nmos w=1u l=0.13u ad\n.ends\n"), "not NAME=VALUE");
    CHECK_THROWS(merged(".subckt cell a\nX0 a g vss vss sg13_lv_nmos w=1q l=0.13u\n.ends\n"), "unknown scale");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_netlist CASES_DIR\n");
        return 2;
    }
    cases = argv[1];

    const std::vector<TestCase> tests{
        {"scale_suffixes", scale_suffixes},
        {"swapped_fingers_gather", swapped_fingers_gather},
        {"unlike_fingers_stay_apart", unlike_fingers_stay_apart},
        {"one_net_both_ends", one_net_both_ends},
        {"empty_junction_gets_token_area", empty_junction_gets_token_area},
        {"schematic_names", schematic_names},
        {"garbled_netlists_fail", garbled_netlists_fail},
    };

    return run_tests(tests);
}
