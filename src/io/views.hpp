#pragma once

#include <ostream>
#include <string>

#include "layout/cell.hpp"

namespace optern::io {

void write_gds(const layout::Cell& cell, std::ostream& out);
void write_lef(const layout::Cell& cell, std::ostream& out);
void write_mag(const layout::Cell& cell, std::ostream& out);

}  // namespace optern::io
