#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "layout/cell.hpp"

namespace optern::check {

struct Violation {
    std::string rule;
    geom::Coord limit;
    std::string what;
    geom::Rect where;
};

// The generator's own fast guard on the layers it draws; sign-off stays with signoff
std::vector<Violation> guard(const layout::Cell& cell);

std::string describe(const Violation& violation);

}  // namespace optern::check
