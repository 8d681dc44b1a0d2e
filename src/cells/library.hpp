#pragma once

#include <functional>
#include <string>
#include <vector>

#include "io/cdl.hpp"
#include "layout/cell.hpp"

namespace optern::cells {

struct Builder {
    std::string name;
    std::function<layout::Cell(const io::Subcircuit&)> build;
};

const std::vector<Builder>& library();
const Builder* find(const std::string& name);

layout::Cell sti(const io::Subcircuit& schematic);
layout::Cell tmin(const io::Subcircuit& schematic);
layout::Cell tha(const io::Subcircuit& schematic);
layout::Cell tdffrs(const io::Subcircuit& schematic);

}  // namespace optern::cells
