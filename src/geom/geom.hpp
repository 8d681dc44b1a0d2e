#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace optern::geom {

using Coord = std::int64_t;

// Manufacturing grid of sky130A, in nm
inline constexpr Coord grid = 5;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area() const { return width() * height(); }
    Coord center_x() const { return (x0 + x1) / 2; }
    Coord center_y() const { return (y0 + y1) / 2; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }

    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }

    bool contains(const Rect& other) const {
        return other.x0 >= x0 && other.y0 >= y0 && other.x1 <= x1 && other.y1 <= y1;
    }
    bool overlaps(const Rect& other) const {
        return other.x0 < x1 && x0 < other.x1 && other.y0 < y1 && y0 < other.y1;
    }
    bool touches(const Rect& other) const {
        return other.x0 <= x1 && x0 <= other.x1 && other.y0 <= y1 && y0 <= other.y1;
    }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator<(const Rect& other) const {
        if (y0 != other.y0) return y0 < other.y0;
        if (x0 != other.x0) return x0 < other.x0;
        if (y1 != other.y1) return y1 < other.y1;
        return x1 < other.x1;
    }
};

// A rectangle from its centre and size
inline Rect centered(Coord cx, Coord cy, Coord w, Coord h) {
    return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
}

inline Rect bounding(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// A rectilinear polygon, counter-clockwise, without the closing point
struct Polygon {
    std::vector<Point> points;
};

inline bool on_grid(Coord v) { return v % grid == 0; }
inline bool on_grid(const Rect& r) { return on_grid(r.x0) && on_grid(r.y0) && on_grid(r.x1) && on_grid(r.y1); }

// Round up or down to the manufacturing grid
inline Coord snap_up(Coord v) { return v >= 0 ? (v + grid - 1) / grid * grid : -((-v) / grid * grid); }
inline Coord snap_down(Coord v) { return v >= 0 ? v / grid * grid : -((-v + grid - 1) / grid * grid); }

std::string to_um(Coord v);
std::string to_string(const Rect& r);

}  // namespace optern::geom
