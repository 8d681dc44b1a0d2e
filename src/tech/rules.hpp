#pragma once

#include <string_view>

#include "geom/geom.hpp"

namespace optern::tech {

struct Rule {
    std::string_view name;
    geom::Coord value;
    constexpr operator geom::Coord() const { return value; }
};

namespace rule {
#define OPTERN_RULE(id, name, value) inline constexpr Rule id{name, value};
#define OPTERN_AREA_RULE(id, name, value) inline constexpr Rule id{name, value};
#include "tech/rules.inc"
#undef OPTERN_RULE
#undef OPTERN_AREA_RULE
}  // namespace rule

}  // namespace optern::tech
