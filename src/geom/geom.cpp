#include "geom/geom.hpp"

#include <cstdio>
#include <cstdlib>

namespace optern::geom {

std::string to_um(Coord v) {
    char text[32];
    const char* sign = v < 0 ? "-" : "";
    Coord magnitude = std::llabs(v);
    std::snprintf(text, sizeof text, "%s%lld.%03lld", sign, static_cast<long long>(magnitude / 1000),
                  static_cast<long long>(magnitude % 1000));
    return text;
}

std::string to_string(const Rect& r) {
    return "(" + to_um(r.x0) + ", " + to_um(r.y0) + ") to (" + to_um(r.x1) + ", " + to_um(r.y1) + ")";
}

}  // namespace optern::geom
