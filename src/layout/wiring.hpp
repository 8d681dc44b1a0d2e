#pragma once

#include <string>

#include "geom/geom.hpp"
#include "layout/cell.hpp"

namespace optern::layout {

// Poly contact in the gate contact row, centred at x: poly pad, licon and li1 pad. Returns the li1 pad.
geom::Rect gate_contact(Cell& cell, const std::string& net, geom::Coord x);

// li1 to met1 contact centred at (x, y), with its met1 pad; the li1 under it must be drawn apart.
// The pad's longer side runs along x when wide is true. Returns the met1 pad.
geom::Rect mcon(Cell& cell, const std::string& net, geom::Coord x, geom::Coord y, bool wide = true);

// met1 to met2 via centred at (x, y), with both pads; the longer side runs along y when tall is true
geom::Rect via1(Cell& cell, const std::string& net, geom::Coord x, geom::Coord y, bool tall = true);

// A wire on one layer between two points, centred on them, at the given width
void wire(Cell& cell, tech::Layer layer, const std::string& net, geom::Coord x0, geom::Coord y0, geom::Coord x1,
          geom::Coord y1, geom::Coord width);

}  // namespace optern::layout
