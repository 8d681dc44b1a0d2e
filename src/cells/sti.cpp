#include <algorithm>
#include <stdexcept>

#include "cells/library.hpp"
#include "cells/parts.hpp"
#include "layout/wiring.hpp"

namespace optern::cells {

using geom::Rect;
using layout::Cell;
using layout::Polarity;
using layout::Strip;
using layout::StripSpec;
using tech::Layer;
namespace row = layout::row;
namespace rule = tech::rule;

// The cell runs left to right as: the output stage beside the VMID stub, the inverters of the NTI
// and PTI outputs, the low-threshold column (NTI pull-down under PTI pull-up), and the long weak
// devices of both decoders. nti, pti, nti_b and pti_b run on met1 tracks, two over the n row and
// three over the p row.
layout::Cell sti(const io::Subcircuit& schematic) {
    Parts parts(schematic);
    Cell cell;
    cell.name = schematic.name;

    // OUTPUT STAGE
    const OutputStage stage = draw_output_stage(cell, parts, {"Y", "pti", "nti_b", "pti_b", "nti", "mid_n", "mid_p"});
    const Strip& p_out = stage.p;
    auto exit_of = [&](const std::string& net) {
        for (const auto& [name, point] : stage.exits)
            if (name == net) return point.x;
        throw std::logic_error("sti: no exit for " + net);
    };
    const Coord pti_contact = exit_of("pti"), nti_b_contact = exit_of("nti_b");
    const Coord pti_b_contact = exit_of("pti_b"), nti_contact = exit_of("nti");

    const auto& inv_pti_n = parts.expect("XMpti_b_n", "pti_b", "pti", "VSS");
    const auto& inv_pti_p = parts.expect("XMpti_b_p", "pti_b", "pti", "VDD");
    const auto& inv_nti_n = parts.expect("XMnti_b_n", "nti_b", "nti", "VSS");
    const auto& inv_nti_p = parts.expect("XMnti_b_p", "nti_b", "nti", "VDD");
    const auto& nti_down = parts.expect("XMnti_n", "nti", "A", "VSS");
    const auto& nti_up = parts.expect("XMnti_p", "nti", "A", "VDD");
    const auto& pti_down = parts.expect("XMpti_n", "pti", "A", "VSS");
    const auto& pti_up = parts.expect("XMpti_p", "pti", "A", "VDD");
    parts.all_taken();
    for (const auto* single : {&inv_pti_n, &inv_pti_p, &inv_nti_n, &inv_nti_p}) parts.single_finger(*single);
    parts.same_flavour({&inv_pti_p, &inv_nti_p}, "the inverters' p devices");
    parts.same_flavour({&nti_down, &pti_up}, "the low-threshold column");

    // INVERTERS
    // Each gate contact sits left of its gate, over the rail terminal, clear of the output column
    Coord inverter_left = std::max(stage.n.x1(), p_out.x1()) + rule::difftap_3;
    if (p_out.spec.flavour != parts.flavour(inv_pti_p))
        inverter_left = std::max(inverter_left, p_out.gates.back().x1 + rule::lvtn_9 - end_terminal);
    Inverter inv_pti = stacked_inverter(cell, inverter_left, parts, inv_pti_n, inv_pti_p, "pti", "pti_b");
    const Coord inv_pti_contact = inv_pti.out_column.x0 - rule::li_3 - pad_half_li;
    if (inv_pti_contact - pad_half_li < nti_contact + pad_half_li + rule::li_3 ||
        inv_pti_contact - pad_half_poly < std::max(nti_contact + pad_half_poly, p_out.gates[2].x1) + rule::poly_2)
        throw std::logic_error("sti: no room for the pti inverter's gate contact");
    band_contact(cell, "pti", inv_pti_contact, {inv_pti.n.gates[0], inv_pti.p.gates[0]});
    band_mcon_to_track(cell, "pti", inv_pti_contact, track_p1);
    extend_strap(cell, inv_pti.p, 1, track_p2);
    layout::mcon(cell, "pti_b", inv_pti.out_x, track_p2);

    Inverter inv_nti = stacked_inverter(cell, inv_pti.right + rule::difftap_3, parts, inv_nti_n, inv_nti_p, "nti", "nti_b");
    const Coord inv_nti_contact = inv_nti.out_column.x0 - rule::li_3 - pad_half_li;
    if (inv_nti_contact - pad_half_li < inv_pti.out_column.x1 + rule::li_3)
        throw std::logic_error("sti: no room for the nti inverter's gate contact");
    band_contact(cell, "nti", inv_nti_contact, {inv_nti.n.gates[0], inv_nti.p.gates[0]});
    band_mcon_to_track(cell, "nti", inv_nti_contact, track_n2);
    extend_strap(cell, inv_nti.n, 1, track_n1);
    layout::mcon(cell, "nti_b", inv_nti.out_x, track_n1);

    // LOW-THRESHOLD COLUMN
    // Its gates keep lvtn.9 from the high-threshold pfet gates on either side.
    const Coord lv_left =
        std::max(inv_nti.right + rule::difftap_3, inv_nti.p.gates[0].x1 + rule::lvtn_9 - end_terminal);
    Strip lv_n = layout::draw_strip(cell, fingers(Polarity::n, parts.flavour(nti_down), lv_left, nti_down, "VSS", "nti", "A"));
    Strip lv_p = layout::draw_strip(cell, fingers(Polarity::p, parts.flavour(pti_up), lv_left, pti_up, "VDD", "pti", "A"));
    for (std::size_t t = 1; t < lv_n.terminal_x.size(); t += 2) {
        extend_strap(cell, lv_n, t, track_n2);
        layout::mcon(cell, "nti", lv_n.terminal_x[t], track_n2);
    }
    for (std::size_t t = 1; t < lv_p.terminal_x.size(); t += 2) {
        extend_strap(cell, lv_p, t, track_p1);
        layout::mcon(cell, "pti", lv_p.terminal_x[t], track_p1);
    }
    const Coord lv_gate_right = std::max(lv_n.gates.back().x1, lv_p.gates.back().x1);

    // WEAK DEVICES
    // The hvt NTI pull-up keeps lvtn.9 from the low-threshold gates, the PTI pull-down lvtn.3a.
    const Coord hv_p_left = std::max(lv_p.x1() + rule::difftap_3, lv_gate_right + rule::lvtn_9 - end_terminal);
    const Coord hv_n_left = std::max(lv_n.x1() + rule::difftap_3, lv_n.gates.back().x1 + rule::lvtn_3a - end_terminal);
    Strip hv_p = layout::draw_strip(cell, fingers(Polarity::p, parts.flavour(nti_up), hv_p_left, nti_up, "VDD", "nti", "A"));
    Strip hv_n = layout::draw_strip(cell, fingers(Polarity::n, parts.flavour(pti_down), hv_n_left, pti_down, "VSS", "pti", "A"));

    // nti comes down from the pull-up's drain through the contact row, pti goes up from the pull-down's
    for (std::size_t t = 1; t < hv_p.terminal_x.size(); t += 2) {
        const Rect& strap = hv_p.straps[t];
        cell.add(Layer::li1, {strap.x0, track_n2 - rule::mcon_1 / 2, strap.x1, strap.y1}, "nti");
        layout::mcon(cell, "nti", hv_p.terminal_x[t], track_n2);
    }
    for (std::size_t t = 1; t < hv_n.terminal_x.size(); t += 2) {
        const Rect& strap = hv_n.straps[t];
        cell.add(Layer::li1, {strap.x0, strap.y0, strap.x1, track_p1 + rule::mcon_1 / 2}, "pti");
        layout::mcon(cell, "pti", hv_n.terminal_x[t], track_p1);
    }

    // Input A: one contact past the low-threshold column, on a bar that joins every A gate
    std::vector<Rect> a_gates = lv_n.gates;
    a_gates.insert(a_gates.end(), lv_p.gates.begin(), lv_p.gates.end());
    a_gates.insert(a_gates.end(), hv_n.gates.begin(), hv_n.gates.end());
    a_gates.insert(a_gates.end(), hv_p.gates.begin(), hv_p.gates.end());
    const Coord a_contact = lv_gate_right + rule::poly_2 + pad_half_li;
    band_contact(cell, "A", a_contact, a_gates);

    // TRACKS
    layout::wire(cell, Layer::met1, "pti", pti_contact, track_p1, hv_n.terminal_x.back(), track_p1, rule::met1_1);
    layout::wire(cell, Layer::met1, "pti_b", pti_b_contact, track_p2, inv_pti.out_x, track_p2, rule::met1_1);
    layout::wire(cell, Layer::met1, "nti_b", nti_b_contact, track_n1, inv_nti.out_x, track_n1, rule::met1_1);
    layout::wire(cell, Layer::met1, "nti", nti_contact, track_n2, hv_p.terminal_x.back(), track_n2, rule::met1_1);

    // THRESHOLD MARKERS
    const Coord cell_right = std::max(hv_n.x1(), hv_p.x1()) + row::side_diff;
    const int sites = static_cast<int>((cell_right + row::site - 1) / row::site);
    std::vector<Rect> lvt_gates, hvt_gates, other_gates;
    for (const Strip* s : std::initializer_list<const Strip*>{&stage.n, &p_out, &inv_pti.n, &inv_pti.p, &inv_nti.n, &inv_nti.p, &lv_n, &lv_p, &hv_n, &hv_p}) {
        auto& list = s->spec.flavour == layout::Flavour::lvt   ? lvt_gates
                     : s->spec.flavour == layout::Flavour::hvt ? hvt_gates
                                                               : other_gates;
        list.push_back(s->gate_area());
    }
    draw_markers(cell, sites * row::site, lvt_gates, hvt_gates, other_gates);

    // PINS
    const Rect a_pad{a_contact - pad_half_li, row::gate_contact_bottom, a_contact + pad_half_li, row::gate_contact_top};
    const Rect y_pad{stage.out_column.x0, row::gate_contact_bottom, stage.out_column.x1, row::gate_contact_top};
    cell.pins.push_back({"A", layout::PinDirection::input, layout::PinUse::signal, {{Layer::li1, a_pad}}});
    cell.pins.push_back({"Y", layout::PinDirection::output, layout::PinUse::signal, {{Layer::li1, y_pad}}});
    row::draw_frame(cell, sites, true);
    return cell;
}

}  // namespace optern::cells
