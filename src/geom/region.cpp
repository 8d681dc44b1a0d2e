#include "geom/region.hpp"

#include <boost/polygon/polygon.hpp>

namespace gtl = boost::polygon;

namespace optern::geom {

using Set = gtl::polygon_90_set_data<Coord>;
using BoostRect = gtl::rectangle_data<Coord>;
using BoostPolygon = gtl::polygon_90_with_holes_data<Coord>;

struct Region::Data {
    Set set;
};

namespace {

BoostRect to_boost(const Rect& r) { return BoostRect(r.x0, r.y0, r.x1, r.y1); }

Rect from_boost(const BoostRect& r) {
    return {gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)};
}

}  // namespace

Region::Region() : data_(new Data) {}

Region::Region(const std::vector<Rect>& rects) : Region() {
    for (const auto& r : rects) add(r);
}

Region::Region(const Region& other) : data_(new Data(*other.data_)) {}

Region& Region::operator=(const Region& other) {
    if (this != &other) *data_ = *other.data_;
    return *this;
}

Region::~Region() { delete data_; }

void Region::add(const Rect& rect) {
    if (!rect.empty()) data_->set.insert(to_boost(rect));
}

void Region::add(const Region& other) { data_->set.insert(other.data_->set); }

Region Region::operator|(const Region& other) const {
    Region out(*this);
    out.data_->set.insert(other.data_->set);
    out.data_->set.clean();
    return out;
}

Region Region::operator&(const Region& other) const {
    using namespace gtl::operators;
    Region out;
    out.data_->set = data_->set & other.data_->set;
    return out;
}

Region Region::operator-(const Region& other) const {
    using namespace gtl::operators;
    Region out;
    out.data_->set = data_->set - other.data_->set;
    return out;
}

Region Region::grown(Coord d) const {
    Region out(*this);
    out.data_->set.clean();
    out.data_->set.bloat(d, d, d, d);
    out.data_->set.clean();
    return out;
}

Region Region::shrunk(Coord d) const {
    Region out(*this);
    out.data_->set.clean();
    out.data_->set.shrink(d, d, d, d);
    out.data_->set.clean();
    return out;
}

bool Region::empty() const {
    Set copy = data_->set;
    copy.clean();
    return copy.empty();
}

Coord Region::area() const { return static_cast<Coord>(gtl::area(data_->set)); }

std::vector<Rect> Region::rectangles() const {
    std::vector<BoostRect> parts;
    data_->set.get_rectangles(parts);
    std::vector<Rect> out;
    out.reserve(parts.size());
    for (const auto& part : parts) out.push_back(from_boost(part));
    std::sort(out.begin(), out.end());
    return out;
}

std::vector<std::vector<Rect>> Region::pieces() const {
    std::vector<BoostPolygon> polygons;
    data_->set.get(polygons);
    std::vector<std::vector<Rect>> out;
    for (const auto& polygon : polygons) {
        Set one;
        one.insert(polygon);
        std::vector<BoostRect> parts;
        one.get_rectangles(parts);
        std::vector<Rect> rects;
        for (const auto& part : parts) rects.push_back(from_boost(part));
        std::sort(rects.begin(), rects.end());
        out.push_back(rects);
    }
    return out;
}

std::vector<Polygon> Region::polygons() const {
    std::vector<gtl::polygon_90_data<Coord>> polygons;
    data_->set.get_polygons(polygons);
    std::vector<Polygon> out;
    for (const auto& polygon : polygons) {
        Polygon p;
        for (auto it = gtl::begin_points(polygon); it != gtl::end_points(polygon); ++it)
            p.points.push_back({gtl::x(*it), gtl::y(*it)});
        out.push_back(p);
    }
    return out;
}

Rect Region::extent() const {
    BoostRect box;
    if (!gtl::extents(box, data_->set)) return {};
    return from_boost(box);
}

}  // namespace optern::geom
