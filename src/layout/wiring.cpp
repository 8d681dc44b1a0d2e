#include "layout/wiring.hpp"

#include <algorithm>

#include "layout/row.hpp"
#include "tech/rules.hpp"

namespace optern::layout {

using geom::Coord;
using geom::Rect;
using tech::Layer;
namespace rule = tech::rule;

Rect gate_contact(Cell& cell, const std::string& net, Coord x) {
    const Rect cut{x - rule::licon_1 / 2, row::gate_contact_bottom, x - rule::licon_1 / 2 + rule::licon_1,
                   row::gate_contact_top};
    cell.add(Layer::licon, cut, net);
    cell.add(Layer::poly, cut.grown(rule::licon_8, rule::licon_8a), net);
    const Rect pad = cut.grown(rule::li_5, 0);
    cell.add(Layer::li1, pad, net);
    return pad;
}

Rect mcon(Cell& cell, const std::string& net, Coord x, Coord y, bool wide) {
    const Rect cut = geom::centered(x, y, rule::mcon_1, rule::mcon_1);
    cell.add(Layer::mcon, cut, net);
    const Rect pad = wide ? cut.grown(rule::met1_5, rule::met1_4) : cut.grown(rule::met1_4, rule::met1_5);
    cell.add(Layer::met1, pad, net);
    return pad;
}

Rect via1(Cell& cell, const std::string& net, Coord x, Coord y, bool tall) {
    const Rect cut = geom::centered(x, y, rule::via_1a, rule::via_1a);
    cell.add(Layer::via, cut, net);
    const Rect lower = tall ? cut.grown(rule::via_4a, rule::via_5a) : cut.grown(rule::via_5a, rule::via_4a);
    const Rect upper = tall ? cut.grown(rule::met2_4, rule::met2_5) : cut.grown(rule::met2_5, rule::met2_4);
    cell.add(Layer::met1, lower, net);
    cell.add(Layer::met2, upper, net);
    return lower;
}

void wire(Cell& cell, Layer layer, const std::string& net, Coord x0, Coord y0, Coord x1, Coord y1, Coord width) {
    const Coord half = width / 2;
    cell.add(layer, {std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) - half + width,
                     std::max(y0, y1) - half + width},
             net);
}

}  // namespace optern::layout
