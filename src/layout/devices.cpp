#include "layout/devices.hpp"

#include <stdexcept>

#include "layout/row.hpp"
#include "tech/rules.hpp"

namespace optern::layout {

using geom::Coord;
using geom::Rect;
using tech::Layer;
namespace rule = tech::rule;

const Coord end_terminal = std::max<Coord>(rule::licon_5a + rule::licon_1 + rule::licon_11, rule::poly_7);
const Coord inner_contacted = rule::licon_11 + rule::licon_1 + rule::licon_11;
const Coord inner_plain = rule::poly_2;

namespace {

Coord terminal_width(const StripSpec& spec, std::size_t index) {
    const bool end = index == 0 || index + 1 == spec.terminals.size();
    const Coord extra = index < spec.extra.size() ? spec.extra[index] : 0;
    if (extra < 0) throw std::logic_error("negative extra diffusion");
    if (end) {
        if (!spec.terminals[index].contacted) throw std::logic_error("a strip must end in a contacted terminal");
        return end_terminal + extra;
    }
    return (spec.terminals[index].contacted ? inner_contacted : inner_plain) + extra;
}

}  // namespace

Rect Strip::gate_area() const {
    Rect area = gates.front();
    for (const auto& g : gates) area = geom::bounding(area, g);
    return {area.x0, diff.y0, area.x1, diff.y1};
}

Coord strip_width(const StripSpec& spec) {
    if (spec.terminals.size() != spec.gates.size() + 1 || spec.gates.empty())
        throw std::logic_error("a strip needs one more terminal than gates");
    Coord width = 0;
    for (std::size_t i = 0; i < spec.terminals.size(); ++i) width += terminal_width(spec, i);
    for (const auto& g : spec.gates) width += g.length;
    return width;
}

Strip draw_strip(Cell& cell, const StripSpec& spec) {
    Strip strip;
    strip.spec = spec;
    const bool n = spec.polarity == Polarity::n;
    // Low-threshold strips hang from the row's inner edge, all others stand on its outer edge
    const bool lvt = spec.flavour == Flavour::lvt;
    const Coord y0 = n ? (lvt ? row::n_top - spec.width : row::n_bottom) : (lvt ? row::p_bottom : row::p_top - spec.width);
    const Coord y1 = y0 + spec.width;
    const Coord row_low = n ? (lvt ? row::lvt_n_bottom : row::n_bottom) : row::p_bottom;
    const Coord row_high = n ? row::n_top : (lvt ? row::lvt_p_top : row::p_top);
    if (spec.width < rule::difftap_2 || y0 < row_low || y1 > row_high)
        throw std::runtime_error("a device of width " + geom::to_um(spec.width) + " um does not fit the " +
                                 (lvt ? "low-threshold " : "") + (n ? "n" : "p") + " row (" + geom::to_um(row_high - row_low) +
                                 " um)");
    strip.diff = {spec.x0, y0, spec.x0 + strip_width(spec), y1};
    cell.add(Layer::diff, strip.diff);

    const std::string rail = n ? "VSS" : "VDD";
    Coord x = spec.x0;
    for (std::size_t i = 0; i < spec.terminals.size(); ++i) {
        const Terminal& t = spec.terminals[i];
        const Coord span = terminal_width(spec, i);
        const bool first = i == 0;
        // Contacts keep licon.11 from the gate on their left, or on their right at the strip's start
        Coord contact_x0 = first ? x + span - rule::licon_11 - rule::licon_1 : x + rule::licon_11;
        strip.terminal_x.push_back(contact_x0 + rule::licon_1 / 2);

        if (t.contacted) {
            // Contacts keep the one-direction diffusion overlap, and clear the rail's li1 unless on its net
            const bool on_rail = t.net == rail;
            Coord low = y0 + rule::licon_5c;
            Coord high = y1 - rule::licon_5c;
            if (n && !on_rail) low = std::max(low, row::strap_bottom + rule::li_5);
            if (!n && !on_rail) high = std::min(high, row::strap_top - rule::li_5);
            const Coord pitch = rule::licon_1 + rule::licon_2;
            const Coord count = (high - low - rule::licon_1) / pitch + 1;
            if (count < 1) throw std::logic_error("no room for a contact on " + t.net);
            const Coord used = (count - 1) * pitch + rule::licon_1;
            const Coord start = geom::snap_down(low + (high - low - used) / 2);
            for (Coord k = 0; k < count; ++k)
                cell.add(Layer::licon, {contact_x0, start + k * pitch, contact_x0 + rule::licon_1, start + k * pitch + rule::licon_1},
                         t.net);
            Rect strap{contact_x0, start - rule::li_5, contact_x0 + rule::licon_1, start + used + rule::li_5};
            if (on_rail && n) strap.y0 = 0;
            if (on_rail && !n) strap.y1 = row::height;
            cell.add(Layer::li1, strap, t.net);
            strip.straps.push_back(strap);
        } else {
            strip.straps.push_back({});
        }
        x += span;

        if (i < spec.gates.size()) {
            const Gate& g = spec.gates[i];
            Rect gate{x, y0 - rule::poly_8, x + g.length, y1 + rule::poly_8};
            cell.add(Layer::poly, gate, g.net);
            strip.gates.push_back(gate);
            x += g.length;
        }
    }
    return strip;
}

}  // namespace optern::layout
