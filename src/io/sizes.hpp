#pragma once

#include <string>

#include "io/cdl.hpp"

namespace optern::io {

// Refuses any device whose model and size the size table does not list as simulated cleanly at every corner
void check_sizes(const Subcircuit& schematic, const std::string& table_path);

}  // namespace optern::io
