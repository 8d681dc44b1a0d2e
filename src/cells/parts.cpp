#include "cells/parts.hpp"

#include <algorithm>
#include <stdexcept>

#include "geom/region.hpp"
#include "layout/wiring.hpp"

namespace optern::cells {

using geom::Rect;
using geom::Region;
using layout::Cell;
using layout::Flavour;
using layout::Polarity;
using tech::Layer;
namespace row = layout::row;
namespace rule = tech::rule;

// DEVICES
const io::Device& Parts::expect(const std::string& name, const std::string& drain, const std::string& gate,
                                const std::string& source) {
    const io::Device& device = schematic_.device(name);
    const auto& nets = device.nets;
    const bool forward = nets[0] == drain && nets[2] == source;
    const bool reverse = nets[0] == source && nets[2] == drain;
    if (nets[1] != gate || !(forward || reverse))
        throw std::runtime_error(schematic_.name + ": the layout draws " + name + " between " + drain + " and " + source +
                                 " gated by " + gate + ", but the schematic has " + nets[0] + " " + nets[1] + " " +
                                 nets[2]);
    taken_.insert(name);
    return device;
}

void Parts::single_finger(const io::Device& device) const {
    if (device.m != 1) throw std::runtime_error(schematic_.name + ": the layout draws " + device.name + " as one finger");
}

Flavour Parts::flavour(const io::Device& device) const {
    const std::string& model = device.model;
    auto ends_with = [&](const std::string& tail) {
        return model.size() >= tail.size() && model.compare(model.size() - tail.size(), tail.size(), tail) == 0;
    };
    if (ends_with("_lvt")) return Flavour::lvt;
    if (ends_with("_hvt")) return Flavour::hvt;
    if (ends_with("fet_01v8")) return Flavour::standard;
    throw std::runtime_error(schematic_.name + ": no layout for the model of " + device.name + ", " + model);
}

void Parts::same_flavour(const std::vector<const io::Device*>& devices, const std::string& where) const {
    for (const auto* d : devices)
        if (flavour(*d) != flavour(*devices.front()))
            throw std::runtime_error(schematic_.name + ": " + where + " holds " + devices.front()->model + " and " +
                                     d->model + ", which need lvtn.9 or hvtp.4 between them");
}

void Parts::all_taken() const {
    for (const auto& d : schematic_.devices)
        if (!taken_.count(d.name)) throw std::runtime_error(schematic_.name + ": the layout does not draw " + d.name);
}

// GATE CONTACTS
void band_contact(Cell& cell, const std::string& net, Coord x, const std::vector<Rect>& gates) {
    layout::gate_contact(cell, net, x);
    const Coord bar_bottom = row::gate_contact_bottom - rule::licon_8a;
    const Coord bar_top = row::gate_contact_top + rule::licon_8a;
    Coord left = x - pad_half_poly;
    Coord right = x + pad_half_poly;
    for (const auto& gate : gates) {
        left = std::min(left, gate.x0);
        right = std::max(right, gate.x1);
        // Each gate runs on into the bar
        if (gate.y1 < bar_bottom) cell.add(Layer::poly, {gate.x0, gate.y1 - rule::poly_1a, gate.x1, bar_bottom + rule::poly_1a}, net);
        if (gate.y0 > bar_top) cell.add(Layer::poly, {gate.x0, bar_top - rule::poly_1a, gate.x1, gate.y0 + rule::poly_1a}, net);
    }
    cell.add(Layer::poly, {left, bar_bottom, right, bar_top}, net);
}

void li_drop(Cell& cell, const std::string& net, Coord x, Coord track) {
    const Coord half = rule::li_1 / 2;
    if (track < row::gate_contact_y)
        cell.add(Layer::li1, {x - half, track - rule::mcon_1 / 2, x + half, row::gate_contact_top}, net);
    else
        cell.add(Layer::li1, {x - half, row::gate_contact_bottom, x + half, track + rule::mcon_1 / 2}, net);
    layout::mcon(cell, net, x, track);
}

void band_mcon_to_track(Cell& cell, const std::string& net, Coord x, Coord track) {
    layout::mcon(cell, net, x, row::gate_contact_y);
    layout::wire(cell, Layer::met1, net, x, row::gate_contact_y, x, track, rule::met1_1);
}

void extend_strap(Cell& cell, const layout::Strip& strip, std::size_t terminal, Coord track) {
    const Rect& strap = strip.straps.at(terminal);
    if (strap.empty()) throw std::logic_error("no strap on an uncontacted terminal");
    const std::string& net = strip.spec.terminals[terminal].net;
    cell.add(Layer::li1,
             {strap.x0, std::min(strap.y0, track - rule::mcon_1 / 2), strap.x1, std::max(strap.y1, track + rule::mcon_1 / 2)},
             net);
}

// STRIPS
Inverter stacked_inverter(Cell& cell, Coord x0, const Parts& parts, const io::Device& n, const io::Device& p,
                          const std::string& in, const std::string& out) {
    // Gates end at one x, so the two output contacts line up
    const Coord longest = std::max(n.l, p.l);
    Inverter inv;
    inv.n = layout::draw_strip(cell, {Polarity::n, parts.flavour(n), x0 + longest - n.l, n.w, {{"VSS"}, {out}}, {{in, n.l}}, {}});
    inv.p = layout::draw_strip(cell, {Polarity::p, parts.flavour(p), x0 + longest - p.l, p.w, {{"VDD"}, {out}}, {{in, p.l}}, {}});
    inv.right = std::max(inv.n.x1(), inv.p.x1());
    inv.out_x = inv.n.terminal_x[1];
    inv.out_column = {inv.n.straps[1].x0, inv.n.straps[1].y0, inv.n.straps[1].x1, inv.p.straps[1].y1};
    cell.add(Layer::li1, inv.out_column, out);
    return inv;
}

layout::StripSpec fingers(Polarity polarity, Flavour flavour, Coord x0, const io::Device& device, const std::string& source,
                          const std::string& drain, const std::string& gate) {
    layout::StripSpec spec{polarity, flavour, x0, device.w, {}, {}, {}};
    for (int f = 0; f <= device.m; ++f) spec.terminals.push_back({f % 2 == 0 ? source : drain});
    for (int f = 0; f < device.m; ++f) spec.gates.push_back({gate, device.l});
    return spec;
}

// MARKERS
void draw_markers(Cell& cell, Coord width, const std::vector<Rect>& lvt_gates, const std::vector<Rect>& hvt_gates,
                  const std::vector<Rect>& other_gates) {
    // Marker pieces closer than the bridge distance are joined, as Magic joins them
    const Coord bridge_half = rule::cif_lvtn_bridge / 2;
    Region lvtn;
    for (const auto& g : lvt_gates) lvtn.add(g.grown(rule::cif_lvtn_grow));
    lvtn = lvtn.grown(bridge_half).shrunk(bridge_half);
    for (const auto& r : lvtn.rectangles()) cell.add(Layer::lvtn, r);

    // hvtp leaves out each lvtn piece from the foot of the band up, and stays whole along the top edge
    Region hole;
    for (const auto& r : lvtn.rectangles())
        if (r.y1 > row::hvtp_side_bottom) hole.add({r.x0, row::hvtp_side_bottom, r.x1, r.y1});
    Region hvtp = Region({Rect{0, row::hvtp_side_bottom, width, row::height}}) - hole;
    for (const auto& r : hvtp.rectangles()) cell.add(Layer::hvtp, r);

    for (const auto& g : lvt_gates)
        if (g.x0 < row::side_lvt_gate || g.x1 > width - row::side_lvt_gate)
            throw std::logic_error(cell.name + ": a low-threshold gate at " + geom::to_string(g) +
                                   " is too close to a side for lvtn.9");
    for (const auto& g : hvt_gates)
        if (!(Region({g.grown(rule::cif_hvtp_grow)}) - hvtp).empty())
            throw std::logic_error(cell.name + ": hvtp does not cover a high-threshold gate at " + geom::to_string(g));
    for (const auto& g : other_gates) {
        if (!(Region({g}) & lvtn).empty())
            throw std::logic_error(cell.name + ": lvtn covers a gate at " + geom::to_string(g));
        if (!(Region({g}) & hvtp).empty() && g.y0 >= row::hvtp_side_bottom)
            throw std::logic_error(cell.name + ": hvtp covers a gate at " + geom::to_string(g));
    }
}

}  // namespace optern::cells
