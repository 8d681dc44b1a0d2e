#pragma once

#include <vector>

#include "geom/geom.hpp"

namespace optern::geom {

// A set of Manhattan shapes on one layer, for booleans and rule checks
class Region {
public:
    Region();
    explicit Region(const std::vector<Rect>& rects);
    Region(const Region& other);
    Region& operator=(const Region& other);
    ~Region();

    void add(const Rect& rect);
    void add(const Region& other);

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;

    // Square-cornered growth and shrinkage of every edge
    Region grown(Coord d) const;
    Region shrunk(Coord d) const;

    bool empty() const;
    Coord area() const;

    // Disjoint rectangles, sliced horizontally
    std::vector<Rect> rectangles() const;
    // Merged pieces, each as the rectangles that make it up
    std::vector<std::vector<Rect>> pieces() const;
    std::vector<Polygon> polygons() const;
    Rect extent() const;

private:
    struct Data;
    Data* data_;
};

}  // namespace optern::geom
