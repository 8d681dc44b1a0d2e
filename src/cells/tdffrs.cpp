#include <algorithm>
#include <stdexcept>

#include "cells/library.hpp"
#include "cells/parts.hpp"
#include "layout/wiring.hpp"

namespace optern::cells {

namespace {

using layout::Polarity;

// Least pitch of the latches' columns, and room between the slave's transmission gates and the logic
// beside them. At the pitches the rules allow, the slave's router found no room for set, RESET_B and
// the decodes among its contacts. Neither value is a margin: the router settles for some pitches and
// not for others near them, with and without the planted faults, and these were tried with both.
constexpr Coord latch_pitch = 600;
constexpr Coord logic_room = 1000;

// The first li1 strap of a net among the strips, where a pin or a label goes
geom::Rect strap_of(const std::vector<layout::Strip>& strips, const std::string& net) {
    for (const auto& strip : strips)
        for (std::size_t t = 0; t < strip.spec.terminals.size(); ++t)
            if (strip.spec.terminals[t].net == net && !strip.straps[t].empty()) return strip.straps[t];
    throw std::logic_error("tdffrs: no strap of " + net);
}

// An mcon on a met1 track where the output column of a latch's stage meets it, so that the router can
// take the output on to the transmission gates. The stage's own exits crowd the tracks there, so the
// mcon's pad stands across the track, and the first track where it clears them is taken.
std::pair<std::string, geom::Point> output_exit(layout::Cell& cell, const OutputStage& stage, const std::string& net) {
    const Coord x = stage.out_column.center_x();
    for (const Coord track : {layout::row::track_n2, layout::row::track_p1, layout::row::track_n1, layout::row::track_p2}) {
        layout::Cell pad;
        layout::mcon(pad, net, x, track, false);
        if (!layout::Clearance(cell).fits(pad, net)) continue;
        layout::mcon(cell, net, x, track, false);
        return {net, {x, track}};
    }
    throw std::runtime_error(cell.name + ": no track for " + net + " to leave its output stage");
}

// Centre-to-centre room from a gate to a column of set or RESET_B beside it whose poly must pass the end
// of that gate's p strip on its way to the rail
Coord passing_room(Coord gate_length, Coord passing_length) {
    return gate_length / 2 + layout::end_terminal + tech::rule::poly_4 + passing_length / 2;
}

// One latch's decoder and the devices of set and reset, from the left: the inverters of nti and pti; the
// PTI pull-up under its header over the NTI pull-down, each finger of which stands in series with a
// footer; the long weak devices; and the devices that pull nti and pti down for set and up for reset.
// Every gate of set and RESET_B has its column to itself up to the rail, so that both latches' columns
// meet there in poly. Returns the next free column.
int plan_latch(layout::ColumnPlan& plan, Parts& parts, const std::string& latch, int column) {
    const std::string suffix = "_" + latch, store = latch + "_store";
    const std::string nti = "nti" + suffix, pti = "pti" + suffix;
    auto device = [&](const std::string& base) { return "XM" + base + suffix; };
    const Coord short_gate = tech::rule::poly_1a;

    // INVERTERS
    column = plan_stacks(plan, parts, {{{device("nti_b_n"), device("pti_b_n")}, {device("nti_b_p"), device("pti_b_p")}}}, column);

    // LOW THRESHOLD
    const int c = column;
    const auto pull_up = parts.strip(Polarity::p, {{"VDD"}, {"pti_cut" + suffix, false}, {pti}}, {"set", store});
    plan.add(pull_up, {c, c + 1});
    plan.add(parts.strip(Polarity::n,
                         {{nti}, {"nti_cut1" + suffix, false}, {"VSS"}, {"nti_cut2" + suffix, false}, {nti},
                          {"nti_cut3" + suffix, false}, {"VSS"}},
                         {store, "RESET_B", "RESET_B", store, store, "RESET_B"}),
             {c + 1, c + 2, c + 3, c + 4, c + 5, c + 6});
    plan.gap_before(c + 2, passing_room(pull_up.gates[1].length, short_gate));
    column = c + 7;

    // LONG WEAK
    column = plan_stacks(plan, parts, {{{device("pti_n")}, {device("nti_p")}}}, column);

    // SET AND RESET
    plan.add(parts.strip(Polarity::n, {{nti}, {"VSS"}, {pti}}, {"set", "set"}), {column, column + 1});
    plan.add(parts.strip(Polarity::p, {{nti}, {"VDD"}, {pti}}, {"RESET_B", "RESET_B"}), {column + 2, column + 3});
    plan.gap_before(column + 2, passing_room(short_gate, short_gate));
    return column + 4;
}

// A latch's input and feedback transmission gates: CLK then clk_b, the storage node between them in both
// rows. Both latches draw them alike, so that CLK and clk_b run in poly through the rail and master_out is
// the last p terminal of both, one above the other.
int plan_gates(layout::ColumnPlan& plan, Parts& parts, const std::string& latch, const std::string& input,
               const std::string& feedback, int column) {
    const std::string store = latch + "_store";
    const auto n = parts.strip(Polarity::n, {{feedback}, {store}, {input}}, {"CLK", "clk_b"});
    const auto p = parts.strip(Polarity::p, {{input}, {store}, {feedback}}, {"CLK", "clk_b"});
    plan.add(n, {column, column + 1});
    plan.add(p, {column, column + 1});

    // One gate of each column is long, in different rows, and a single contact row serves both columns,
    // so the columns stand apart by both long halves and the poly spacing
    const Coord clk = std::max(n.gates[0].length, p.gates[0].length), clk_b = std::max(n.gates[1].length, p.gates[1].length);
    plan.gap_before(column + 1, clk / 2 + tech::rule::poly_2 + clk_b / 2);
    return column + 2;
}

}  // namespace

// Q takes D on the rising edge of CLK, SET_B low forces 2 and RESET_B low forces 0, and reset wins. Two
// rows tall: the master latch and the clock, set and reset logic below the shared VDD rail, the slave
// latch above. Each latch is STI's output stage wired as a buffer beside the VMID stub, then its
// decoder, the devices of set and reset, and its two transmission gates. The gates of set, RESET_B, CLK
// and clk_b run in poly through the rail, so only master_out and VMID cross it in li1.
layout::Cell tdffrs(const io::Subcircuit& schematic) {
    Parts parts(schematic);
    layout::Cell upper, lower;
    upper.name = lower.name = schematic.name;
    layout::ColumnPlan upper_plan, lower_plan;

    // LOWER HALF: the master, then the clock inverter
    const OutputStage master = draw_output_stage(
        lower, parts, {"master_out", "nti_b_master", "pti_master", "nti_master", "pti_b_master", "mid_n_master", "mid_p_master"});
    const int gates = plan_latch(lower_plan, parts, "master", 0);
    const int logic = plan_gates(lower_plan, parts, "master", "D", "master_out", gates);
    plan_stacks(lower_plan, parts, {{{"XMclk_b_n"}, {"XMclk_b_p"}}}, logic);

    // UPPER HALF: the slave, whose feedback gate is the one on Q, then the reset inverter and the set gate
    const OutputStage slave =
        draw_output_stage(upper, parts, {"Q", "nti_b_slave", "pti_slave", "nti_slave", "pti_b_slave", "mid_n_slave", "mid_p_slave"});
    plan_latch(upper_plan, parts, "slave", 0);
    plan_gates(upper_plan, parts, "slave", "Q", "master_out", gates);
    plan_stacks(upper_plan, parts, {{{"XMreset_n"}, {"XMreset_p"}}, {{"XMset_n1", "XMset_n2"}, {"XMset_p1", "XMset_p2"}}}, logic);
    upper_plan.gap_before(logic, logic_room);
    parts.all_taken();
    for (int k = 1; k < logic; ++k) {
        lower_plan.gap_before(k, latch_pitch);
        upper_plan.gap_before(k, latch_pitch);
    }

    lower_plan.beside(master.n);
    lower_plan.beside(master.p);
    upper_plan.beside(slave.n);
    upper_plan.beside(slave.p);
    auto lower_strips = lower_plan.draw(lower, master.right + tech::rule::difftap_3);
    auto upper_strips = upper_plan.draw(upper, slave.right + tech::rule::difftap_3);
    for (int k = 0; k < logic; ++k)
        if (lower_plan.centre(k) != upper_plan.centre(k))
            throw std::logic_error(schematic.name + ": the latches' columns do not line up at column " + std::to_string(k));
    const int sites = std::max(lower_plan.sites(), upper_plan.sites());

    // CROSSINGS: master_out between the two gates' last p terminals, and VMID
    const auto crossings =
        place_crossings(lower, lower_strips, upper, upper_strips, {"VMID", "master_out"}, sites * layout::row::site);

    // PINS: D on a strap of the master's input gate, Q on the slave's output column
    const std::set<std::string> poly{"set", "RESET_B", "CLK", "clk_b"};
    const Coord through = (lower_plan.centre(logic - 1) + lower_plan.centre(logic)) / 2;
    const geom::Rect q_pad{slave.out_column.x0, layout::row::gate_contact_bottom, slave.out_column.x1,
                           layout::row::gate_contact_top};
    auto lower_exits = master.exits;
    lower_exits.push_back(output_exit(lower, master, "master_out"));
    auto upper_exits = slave.exits;
    upper_exits.push_back(output_exit(upper, slave, "Q"));
    finish_cell(lower, sites, lower_strips, {&master.n, &master.p}, lower_exits, {"CLK"},
                {{"D", layout::PinDirection::input, layout::PinUse::signal, {{tech::Layer::li1, strap_of(lower_strips, "D")}}}},
                crossings, {poly, {"CLK", "clk_b"}, through});
    finish_cell(upper, sites, upper_strips, {&slave.n, &slave.p}, upper_exits, {"SET_B", "RESET_B"},
                {{"Q", layout::PinDirection::output, layout::PinUse::signal, {{tech::Layer::li1, q_pad}}}}, crossings,
                {poly, {"set", "RESET_B"}, through});

    // STORAGE NODES, labelled so that benches can reach them
    lower.labels.push_back({tech::Layer::li1, strap_of(lower_strips, "master_store"), "master_store"});
    upper.labels.push_back({tech::Layer::li1, strap_of(upper_strips, "slave_store"), "slave_store"});

    layout::Cell cell = layout::row::stack_halves(lower, upper);
    order_pins(cell, schematic);
    return cell;
}

}  // namespace optern::cells
