#include "netlist.hpp"

#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: merge_fingers EXTRACTED SCHEMATIC\n");
        return 2;
    }
    try {
        std::ifstream extracted(argv[1]), schematic(argv[2]);
        if (!extracted)
            throw std::runtime_error(std::string("cannot read ") + argv[1]);
        if (!schematic)
            throw std::runtime_error(std::string("cannot read ") + argv[2]);
        std::cout << timba::merge_fingers(extracted, schematic);
        std::cout.flush();
        if (!std::cout)
            throw std::runtime_error("cannot write the merged netlist");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "merge_fingers: %s\n", error.what());
        return 1;
    }
    return 0;
}
