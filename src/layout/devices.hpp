#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "layout/cell.hpp"

namespace optern::layout {

enum class Polarity { n, p };
enum class Flavour { standard, lvt, hvt };

struct Terminal {
    std::string net;
    // An uncontacted terminal is the shared diffusion of two gates in series
    bool contacted = true;
};

struct Gate {
    std::string net;
    geom::Coord length = 0;
};

// One diffusion strip: terminal, gate, terminal, gate, ..., terminal, left to right
struct StripSpec {
    Polarity polarity = Polarity::n;
    Flavour flavour = Flavour::standard;
    geom::Coord x0 = 0;
    geom::Coord width = 0;
    std::vector<Terminal> terminals;
    std::vector<Gate> gates;
    // Diffusion added to a terminal, beyond what the rules ask, to make room in the gate contact row
    std::vector<geom::Coord> extra;
};

struct Strip {
    StripSpec spec;
    geom::Rect diff;
    std::vector<geom::Rect> gates;
    std::vector<geom::Coord> terminal_x;
    // li1 strap over each contacted terminal; empty for uncontacted ones
    std::vector<geom::Rect> straps;

    geom::Coord x1() const { return diff.x1; }
    geom::Rect gate_area() const;
};

// Diffusion from a strip's end to its first gate, between gates with a contact, and between gates without
extern const geom::Coord end_terminal;
extern const geom::Coord inner_contacted;
extern const geom::Coord inner_plain;

// Width of a strip from its first diffusion edge to its last
geom::Coord strip_width(const StripSpec& spec);

// Draws diffusion, gates with their end caps, contacts and li1 straps; a strap on VSS (n) or VDD (p)
// runs into the rail
Strip draw_strip(Cell& cell, const StripSpec& spec);

}  // namespace optern::layout
