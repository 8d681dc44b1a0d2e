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

int Parts::fingers(const std::string& terminal, const std::string& gate, const std::string& other) const {
    for (const auto& d : schematic_.devices)
        if (d.nets[1] == gate && ((d.nets[0] == terminal && d.nets[2] == other) || (d.nets[0] == other && d.nets[2] == terminal)))
            return d.m;
    throw std::runtime_error(schematic_.name + ": no device between " + terminal + " and " + other + " on " + gate);
}

layout::StripSpec Parts::strip(Polarity polarity, const std::vector<layout::Terminal>& terminals,
                               const std::vector<std::string>& gates) {
    if (terminals.size() != gates.size() + 1) throw std::logic_error("a strip needs one more terminal than gates");
    layout::StripSpec spec{polarity, Flavour::standard, 0, 0, terminals, {}, {}};
    for (std::size_t g = 0; g < gates.size(); ++g) {
        const std::string& a = terminals[g].net;
        const std::string& b = terminals[g + 1].net;
        const io::Device* found = nullptr;
        for (const auto& d : schematic_.devices) {
            const bool n_type = d.model.find("nfet") != std::string::npos;
            if (n_type != (polarity == Polarity::n) || d.nets[1] != gates[g]) continue;
            if (!((d.nets[0] == a && d.nets[2] == b) || (d.nets[0] == b && d.nets[2] == a))) continue;
            const int left = fingers_.count(d.name) ? fingers_[d.name] : d.m;
            if (left == 0) continue;
            if (found) throw std::runtime_error(schematic_.name + ": " + found->name + " and " + d.name + " both sit between " +
                                                a + " and " + b + " on " + gates[g]);
            found = &d;
        }
        if (!found)
            throw std::runtime_error(schematic_.name + ": the layout draws a device between " + a + " and " + b + " on " +
                                     gates[g] + ", which the schematic does not have");
        fingers_[found->name] = (fingers_.count(found->name) ? fingers_[found->name] : found->m) - 1;
        taken_.insert(found->name);
        if (g == 0) {
            spec.flavour = flavour(*found);
            spec.width = found->w;
        } else if (flavour(*found) != spec.flavour || found->w != spec.width) {
            throw std::runtime_error(schematic_.name + ": " + found->name + " differs in width or flavour from the rest of its strip");
        }
        spec.gates.push_back({gates[g], found->l});
    }
    return spec;
}

void Parts::all_taken() const {
    for (const auto& d : schematic_.devices) {
        if (!taken_.count(d.name)) throw std::runtime_error(schematic_.name + ": the layout does not draw " + d.name);
        auto left = fingers_.find(d.name);
        if (left != fingers_.end() && left->second != 0)
            throw std::runtime_error(schematic_.name + ": the layout draws " + std::to_string(d.m - left->second) + " of the " +
                                     std::to_string(d.m) + " fingers of " + d.name);
    }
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

// OUTPUT STAGE
OutputStage draw_output_stage(Cell& cell, Parts& parts, const OutputNets& nets) {
    // Both strips share the up and down gate columns with the output's terminals between them, so the
    // output crosses the contact row as one li1 column. The contacts sit in the order vmid_n, up,
    // output, down, vmid_p, and each gate net leaves the row by li1 where the diffusion beside it is
    // uncontacted.
    const auto spec_n = parts.strip(Polarity::n, {{"VMID"}, {nets.mid_n, false}, {nets.out}, {"VSS"}},
                                    {nets.vmid_n, nets.up, nets.down});
    const auto spec_p = parts.strip(Polarity::p, {{"VDD"}, {nets.out}, {nets.mid_p, false}, {"VMID"}},
                                    {nets.up, nets.down, nets.vmid_p});
    const Coord vmid_n_length = spec_n.gates[0].length, pass_up_length = spec_n.gates[1].length;
    const Coord down_length = spec_n.gates[2].length;
    const Coord up_length = spec_p.gates[0].length, pass_down_length = spec_p.gates[1].length;

    const Coord half_li = rule::li_1 / 2;
    const Coord output_left = row::side_diff;
    const Coord vmid_n_gate_left = output_left + end_terminal;
    const Coord vmid_n_gate_right = vmid_n_gate_left + vmid_n_length;
    const Coord vmid_strap_right = output_left + end_terminal - rule::licon_11;

    // vmid_n leaves upward at the left side, where the p row is still empty
    const Coord vmid_n_contact = row::side_li1 + pad_half_li;
    const Coord vmid_n_bar_right = std::max(vmid_n_contact + pad_half_poly, vmid_n_gate_right);

    // up leaves downward over the uncontacted diffusion between the n pass gates
    const Coord up_contact = std::max({vmid_n_contact + contact_pitch, vmid_n_bar_right + rule::poly_2 + pad_half_poly,
                                       vmid_strap_right + rule::li_3 + half_li});
    // Right edge of both up gates, far enough that the output column clears the up pad
    const Coord up_right = std::max({up_contact + pad_half_li + rule::li_3 - rule::licon_11,
                                     vmid_n_gate_right + inner_plain + pass_up_length,
                                     vmid_n_contact + half_li + rule::li_3 - (end_terminal - rule::licon_11 - rule::licon_1) +
                                         end_terminal + up_length});
    const Coord out_contact_right = up_right + rule::licon_11 + rule::licon_1;
    const Coord down_left = up_right + inner_contacted;

    auto output_n = spec_n;
    output_n.x0 = output_left;
    output_n.extra = {0, up_right - pass_up_length - vmid_n_gate_right - inner_plain, 0, 0};
    OutputStage stage;
    stage.n = layout::draw_strip(cell, output_n);

    // down leaves upward over the uncontacted diffusion between the p pass gates
    const Coord down_contact = std::max(up_contact + contact_pitch, out_contact_right + rule::li_3 + pad_half_li);
    const Coord down_bar_right = std::max(down_contact + pad_half_poly, down_left + std::max(down_length, pass_down_length));
    const Coord vmid_p_gate_left = down_bar_right + rule::poly_2;
    auto output_p = spec_p;
    output_p.x0 = up_right - up_length - end_terminal;
    output_p.extra = {0, 0, vmid_p_gate_left - down_left - pass_down_length - inner_plain, 0};
    stage.p = layout::draw_strip(cell, output_p);
    if (stage.n.terminal_x[2] != stage.p.terminal_x[1]) throw std::logic_error(cell.name + ": output terminals do not line up");

    // vmid_p leaves downward past the end of the n strip
    const Coord vmid_p_contact = std::max({down_contact + contact_pitch, stage.n.straps[3].x1 + rule::li_3 + half_li,
                                           vmid_p_gate_left + pad_half_poly});

    band_contact(cell, nets.vmid_n, vmid_n_contact, {stage.n.gates[0]});
    band_contact(cell, nets.up, up_contact, {stage.n.gates[1], stage.p.gates[0]});
    band_contact(cell, nets.down, down_contact, {stage.n.gates[2], stage.p.gates[1]});
    band_contact(cell, nets.vmid_p, vmid_p_contact, {stage.p.gates[2]});
    li_drop(cell, nets.vmid_n, vmid_n_contact, track_p1);
    li_drop(cell, nets.up, up_contact, track_n1);
    li_drop(cell, nets.down, down_contact, track_p2);
    li_drop(cell, nets.vmid_p, vmid_p_contact, track_n2);
    stage.exits = {{nets.vmid_n, {vmid_n_contact, track_p1}},
                   {nets.up, {up_contact, track_n1}},
                   {nets.down, {down_contact, track_p2}},
                   {nets.vmid_p, {vmid_p_contact, track_n2}}};

    stage.out_column = {stage.n.straps[2].x0, stage.n.straps[2].y0, stage.n.straps[2].x1, stage.p.straps[1].y1};
    cell.add(Layer::li1, stage.out_column, nets.out);

    // VMID: the n strap joins the stub just above its foot, the p strap by the top track
    const Coord stub_low = row::vmid_bottom + rule::met2_5 + rule::via_1a / 2;
    extend_strap(cell, stage.n, 0, track_n1);
    layout::mcon(cell, "VMID", stage.n.terminal_x[0], track_n1);
    layout::via1(cell, "VMID", row::vmid_x, stub_low, true);
    cell.add(Layer::met1, {row::vmid_x - rule::via_1a / 2 - rule::via_4a, track_n1 - rule::met1_1 / 2,
                           stage.n.terminal_x[0] + rule::mcon_1 / 2 + rule::met1_5, stub_low},
             "VMID");
    extend_strap(cell, stage.p, 3, track_p3);
    layout::mcon(cell, "VMID", stage.p.terminal_x[3], track_p3);
    layout::via1(cell, "VMID", row::vmid_x, track_p3, false);
    layout::wire(cell, Layer::met1, "VMID", row::vmid_x, track_p3, stage.p.terminal_x[3], track_p3, rule::met1_1);

    stage.right = std::max({stage.n.x1(), stage.p.x1(), vmid_p_contact + pad_half_li});
    return stage;
}

// COLUMN-PLANNED CELLS
int plan_decoder(layout::ColumnPlan& plan, Parts& parts, const std::string& input, int column) {
    const std::string nti = "nti_" + input, pti = "pti_" + input;
    // Fingers of one device on consecutive columns from the given one
    auto fingers = [&](Polarity polarity, const std::string& rail, const std::string& out, int count, int first) {
        std::vector<layout::Terminal> terminals;
        std::vector<std::string> gates;
        std::vector<int> columns;
        for (int f = 0; f <= count; ++f) terminals.push_back({f % 2 ? out : rail});
        for (int f = 0; f < count; ++f) {
            gates.push_back(input);
            columns.push_back(first + f);
        }
        plan.add(parts.strip(polarity, terminals, gates), columns);
    };

    // The NTI's narrow hvt pull-up hangs from the top of the p row, clear of its low-threshold pull-down
    // below by more than lvtn.9, so the pair stacks; likewise the PTI's long pull-down under its
    // low-threshold pull-up
    const int low = parts.fingers(nti, input, "VSS");
    fingers(Polarity::n, "VSS", nti, low, column);
    fingers(Polarity::p, "VDD", nti, parts.fingers(nti, input, "VDD"), column + low / 2);
    column += low;
    const int high = parts.fingers(pti, input, "VDD");
    fingers(Polarity::p, "VDD", pti, high, column);
    fingers(Polarity::n, "VSS", pti, parts.fingers(pti, input, "VSS"), column + high / 2);
    return column + high;
}

void finish_cell(Cell& cell, int sites, std::vector<layout::Strip>& strips, const std::vector<const layout::Strip*>& fixed,
                 const std::vector<std::pair<std::string, geom::Point>>& exits, const std::vector<std::string>& inputs,
                 const std::vector<layout::Pin>& outputs) {
    const std::size_t signal_pins = cell.pins.size();
    row::draw_frame(cell, sites, true);

    std::vector<const layout::Strip*> all;
    for (const auto& s : strips) all.push_back(&s);

    // An n and a p strap of one net that line up cross the contact row in li1, before any gate contact
    // takes the row
    layout::Router router(cell, cell.width);
    for (const auto& n : strips)
        for (const auto& p : strips) {
            if (n.spec.polarity != Polarity::n || p.spec.polarity != Polarity::p) continue;
            for (std::size_t a = 0; a < n.spec.terminals.size(); ++a)
                for (std::size_t b = 0; b < p.spec.terminals.size(); ++b)
                    if (n.spec.terminals[a].contacted && p.spec.terminals[b].contacted &&
                        n.spec.terminals[a].net == p.spec.terminals[b].net && n.spec.terminals[a].net != "VSS" &&
                        n.spec.terminals[a].net != "VDD" && n.terminal_x[a] == p.terminal_x[b])
                        router.bridge(n, a, p, b);
        }
    auto runs = layout::place_gate_contacts(cell, all);
    router.add_strips(all);
    router.add_runs(runs);
    for (const auto& [net, point] : exits) router.add_point(net, point.x, point.y);
    bool vmid = false;
    for (const auto& s : strips)
        for (const auto& t : s.spec.terminals) vmid = vmid || t.net == "VMID";
    if (vmid) router.add_stub("VMID", row::vmid_x);
    router.route();

    // THRESHOLD MARKERS
    std::vector<const layout::Strip*> every = all;
    every.insert(every.end(), fixed.begin(), fixed.end());
    std::vector<Rect> lvt_gates, hvt_gates, other_gates;
    for (const auto* s : every) {
        auto& list = s->spec.flavour == Flavour::lvt ? lvt_gates : s->spec.flavour == Flavour::hvt ? hvt_gates : other_gates;
        for (const auto& g : s->gates) list.push_back({g.x0, s->diff.y0, g.x1, s->diff.y1});
    }
    draw_markers(cell, cell.width, lvt_gates, hvt_gates, other_gates);

    // PINS, signals ahead of the supplies
    std::vector<layout::Pin> pins;
    for (const auto& input : inputs) {
        auto run = std::find_if(runs.begin(), runs.end(), [&](const layout::GateRun& r) { return r.net == input; });
        if (run == runs.end()) throw std::logic_error(cell.name + ": no gate contact for input " + input);
        pins.push_back({input, layout::PinDirection::input, layout::PinUse::signal,
                        {{Layer::li1, Rect{run->contact_x - pad_half_li, row::gate_contact_bottom, run->contact_x + pad_half_li,
                                           row::gate_contact_top}}}});
    }
    pins.insert(pins.end(), outputs.begin(), outputs.end());
    cell.pins.insert(cell.pins.begin() + static_cast<std::ptrdiff_t>(signal_pins), pins.begin(), pins.end());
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
