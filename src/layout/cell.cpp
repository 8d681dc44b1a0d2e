#include "layout/cell.hpp"

namespace optern::layout {

std::vector<geom::Rect> Cell::rects(tech::Layer layer) const {
    std::vector<geom::Rect> out;
    for (const auto& shape : shapes)
        if (shape.layer == layer) out.push_back(shape.rect);
    return out;
}

std::vector<geom::Rect> Cell::rects(tech::Layer layer, const std::string& net) const {
    std::vector<geom::Rect> out;
    for (const auto& shape : shapes)
        if (shape.layer == layer && shape.net == net) out.push_back(shape.rect);
    return out;
}

const Pin* Cell::pin(const std::string& name) const {
    for (const auto& p : pins)
        if (p.name == name) return &p;
    return nullptr;
}

}  // namespace optern::layout
