#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace optern::io {

struct Device {
    std::string name;
    // Drain, gate, source and body, in the order the line gives them
    std::vector<std::string> nets;
    std::string model;
    geom::Coord w = 0;
    geom::Coord l = 0;
    int m = 1;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string text;

    const Device& device(const std::string& name) const;
};

// Reads the one subcircuit of a cell's schematic; throws std::runtime_error with the line on any fault
Subcircuit read_cdl(const std::string& path);

}  // namespace optern::io
