#pragma once

#include <optional>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "tech/layers.hpp"

namespace optern::layout {

enum class PinDirection { input, output, inout };
enum class PinUse { signal, power, ground };

// Where a pin lives: a drawn layer, or the substrate (VNB of a tapless cell)
struct PinPlace {
    std::optional<tech::Layer> layer;
    geom::Rect rect;
};

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::input;
    PinUse use = PinUse::signal;
    std::vector<PinPlace> places;
};

struct Shape {
    tech::Layer layer;
    geom::Rect rect;
    // Net of a conducting shape; empty for implants, markers and wells
    std::string net;
};

// A text label on an inner net, so that benches can reach it
struct Label {
    tech::Layer layer;
    geom::Rect rect;
    std::string text;
};

struct Cell {
    std::string name;
    geom::Coord width = 0;
    geom::Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Pin> pins;
    std::vector<Label> labels;

    void add(tech::Layer layer, const geom::Rect& rect, const std::string& net = {}) {
        shapes.push_back({layer, rect, net});
    }
    geom::Rect boundary() const { return {0, 0, width, height}; }
    std::vector<geom::Rect> rects(tech::Layer layer) const;
    std::vector<geom::Rect> rects(tech::Layer layer, const std::string& net) const;
    const Pin* pin(const std::string& name) const;
};

}  // namespace optern::layout
