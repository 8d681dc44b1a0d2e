#pragma once

#include <string>

#include "layout/cell.hpp"

namespace optern::io {

// A cell given as plain rectangles in nm, for small cases of the writers and the guard
layout::Cell read_shapes(const std::string& path);

}  // namespace optern::io
