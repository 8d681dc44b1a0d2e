#include <algorithm>
#include <map>
#include <cstdlib>
#include <stdexcept>

#include "cells/library.hpp"
#include "cells/parts.hpp"

namespace optern::cells {

namespace {

using layout::Polarity;
using layout::Terminal;

// Centre-to-centre room of the gates on either side of an n node, so that their contacts clear its li1
constexpr Coord node_room = 900;
// Least pitch of the lower half's network columns. At the pitch the rules allow, the router did not
// find room for VMID and B's four decodes among the lower half's contacts.
constexpr Coord lower_pitch = 800;

// One strip of a group, with its columns counted from the group's first
struct Piece {
    Polarity polarity;
    std::vector<Terminal> terminals;
    std::vector<std::string> gates;
    std::vector<int> columns;
};

// The devices around two of A's nodes, an n one and a p one: A's side in the upper half, B's side in the
// lower. Neither half draws a p terminal over the n node, so that its li1 runs straight up to the rail.
struct Group {
    std::vector<Piece> upper;
    std::vector<Piece> lower;
    std::string n_node;
    std::string p_node;
};

// A terminal of a node as the plan holds it: its strip, and the column of the gate that places it
struct Anchor {
    std::size_t strip = 0;
    std::size_t terminal = 0;
    int column = 0;
};

struct Half {
    layout::ColumnPlan plan;
    std::map<std::string, Anchor> anchors;
};

void add_group(Half& half, Parts& parts, const std::vector<Piece>& pieces, const Group& group, int& column) {
    int used = 0;
    for (const auto& piece : pieces) {
        std::vector<int> columns;
        for (int c : piece.columns) columns.push_back(column + c);
        half.plan.add(parts.strip(piece.polarity, piece.terminals, piece.gates), columns);
        for (std::size_t t = 0; t < piece.terminals.size(); ++t) {
            const std::string& net = piece.terminals[t].net;
            if (net != group.n_node && net != group.p_node) continue;
            const int gate = t == 0 ? 0 : static_cast<int>(t) - 1;
            half.anchors[net] = {half.plan.size() - 1, t, columns[static_cast<std::size_t>(gate)]};
        }
        used = std::max(used, piece.columns.back() + 1);
    }
    // The gate contacts beside the n node step aside for its li1, which takes the gap next to the gate
    // before it
    const int before = half.anchors.at(group.n_node).column;
    half.plan.gap_before(before, node_room);
    half.plan.gap_before(before + 1, node_room);
    column += used;
}

// The first li1 strap of a net among the strips, where its pin is labelled
layout::Pin output_pin(const std::vector<layout::Strip>& strips, const std::string& net) {
    for (const auto& strip : strips)
        for (std::size_t t = 0; t < strip.spec.terminals.size(); ++t)
            if (strip.spec.terminals[t].net == net && !strip.straps[t].empty())
                return {net, layout::PinDirection::output, layout::PinUse::signal, {{tech::Layer::li1, strip.straps[t]}}};
    throw std::logic_error("tha: no strap of " + net + " to pin");
}

}  // namespace

// S = (A + B) mod 3 and C = floor((A + B) / 3), two rows tall. Each of A's decodes leads from S or C to a
// node of its own, and B's decodes pull that node to a rail or VMID, so the upper half holds A's decoder
// and A's side of every network, the lower half B's, and only those nodes and VMID cross the shared VDD
// rail. Both halves run from the decoder at the left to the networks, one group of columns for each pair
// of nodes, and the halves are spread until every node's terminals line up across the rail.
layout::Cell tha(const io::Subcircuit& schematic) {
    const Polarity n = Polarity::n, p = Polarity::p;
    const std::vector<Group> groups{
        {{{n, {{"S"}, {"sum_n_a0"}}, {"nti_A"}, {0}}, {p, {{"S"}, {"sum_p_a0"}}, {"nti_b_A"}, {1}}},
         {{n, {{"VSS"}, {"sum_n_a0"}, {"sum_n_a0_b1", false}, {"VMID"}}, {"nti_B", "nti_b_B", "pti_B"}, {0, 1, 2}},
          {p, {{"VDD"}, {"sum_p_a0"}, {"sum_p_a0_b1", false}, {"VMID"}}, {"pti_B", "nti_B", "pti_b_B"}, {2, 3, 4}}},
         "sum_n_a0", "sum_p_a0"},
        {{{n, {{"S"}, {"sum_n_a1_inner", false}, {"sum_n_a1"}}, {"nti_b_A", "pti_A"}, {0, 1}},
          {p, {{"S"}, {"sum_p_a1_inner", false}, {"sum_p_a1"}}, {"nti_A", "pti_b_A"}, {2, 3}}},
         {{n, {{"VSS"}, {"sum_n_a1"}, {"VMID"}}, {"pti_b_B", "nti_B"}, {0, 1}},
          {p, {{"VDD"}, {"sum_p_a1_b1", false}, {"sum_p_a1"}, {"VMID"}}, {"pti_b_B", "nti_B", "nti_b_B"}, {0, 1, 2}}},
         "sum_n_a1", "sum_p_a1"},
        {{{n, {{"S"}, {"sum_n_a2"}}, {"pti_b_A"}, {0}}, {p, {{"S"}, {"sum_p_a2"}}, {"pti_A"}, {1}}},
         {{n, {{"VSS"}, {"sum_n_a2_b1", false}, {"sum_n_a2"}, {"VMID"}}, {"pti_B", "nti_b_B", "pti_b_B"}, {0, 1, 2}},
          {p, {{"VDD"}, {"sum_p_a2"}, {"VMID"}}, {"nti_b_B", "pti_B"}, {3, 4}}},
         "sum_n_a2", "sum_p_a2"},
        {{{n, {{"C"}, {"carry_n_a1_inner", false}, {"carry_n_a1"}}, {"nti_b_A", "pti_A"}, {0, 1}},
          {p, {{"C"}, {"carry_p_a1_inner", false}, {"carry_p_a1"}}, {"nti_A", "pti_b_A"}, {2, 3}}},
         {{n, {{"VSS"}, {"carry_n_a1"}, {"VMID"}}, {"pti_B", "pti_b_B"}, {0, 1}},
          {p, {{"carry_p_a1"}, {"VMID"}}, {"pti_B"}, {2}}},
         "carry_n_a1", "carry_p_a1"},
        {{{n, {{"VSS"}, {"C"}, {"carry_n_a2"}}, {"nti_A", "pti_b_A"}, {0, 1}}, {p, {{"C"}, {"carry_p_a2"}}, {"pti_A"}, {2}}},
         {{n, {{"VSS"}, {"carry_n_a2"}, {"VMID"}}, {"nti_B", "nti_b_B"}, {0, 1}},
          {p, {{"carry_p_a2"}, {"VMID"}}, {"nti_B"}, {2}}},
         "carry_n_a2", "carry_p_a2"},
    };

    Parts parts(schematic);
    Half upper, lower;
    int upper_column = plan_decoder(upper.plan, parts, "A", "_A", Inverters::drawn, 0);
    int lower_column = plan_decoder(lower.plan, parts, "B", "_B", Inverters::drawn, 0);
    const int lower_first = lower_column;
    for (const auto& group : groups) {
        add_group(upper, parts, group.upper, group, upper_column);
        add_group(lower, parts, group.lower, group, lower_column);
    }
    for (int k = lower_first + 1; k < lower_column; ++k) lower.plan.gap_before(k, lower_pitch);
    parts.all_taken();

    // ALIGNMENT: the half whose node lies further left moves the gate that places it, and all columns
    // after that gate, right. A move can shift a node already lined up, so the pass runs again until
    // none moves, at most a few times over.
    const Coord left = layout::row::side_diff;
    auto node_x = [&](Half& half, const std::string& net) {
        layout::Cell scratch;
        scratch.name = schematic.name;
        const auto strips = half.plan.draw(scratch, left);
        const Anchor& a = half.anchors.at(net);
        return strips.at(a.strip).terminal_x.at(a.terminal);
    };
    const int most_moves = 8 * static_cast<int>(groups.size());
    int moves = 0;
    for (bool moved = true; moved;) {
        moved = false;
        for (const auto& group : groups)
            for (const std::string& net : {group.n_node, group.p_node}) {
                const Coord upper_x = node_x(upper, net), lower_x = node_x(lower, net);
                if (upper_x == lower_x) continue;
                Half& behind = upper_x < lower_x ? upper : lower;
                const int column = behind.anchors.at(net).column;
                behind.plan.gap_before(column, behind.plan.centre(column) - behind.plan.centre(column - 1) +
                                                   std::llabs(upper_x - lower_x));
                moved = true;
                if (++moves > most_moves) throw std::runtime_error(schematic.name + ": the halves do not line up at " + net);
            }
    }

    layout::Cell upper_cell, lower_cell;
    upper_cell.name = lower_cell.name = schematic.name;
    auto upper_strips = upper.plan.draw(upper_cell, left);
    auto lower_strips = lower.plan.draw(lower_cell, left);
    const int sites = std::max(upper.plan.sites(), lower.plan.sites());
    const Coord width = sites * layout::row::site;

    // CROSSINGS: every node that A's side shares with B's, over its terminals, and VMID, which only B's
    // side uses, nearest the stubs
    std::vector<std::string> shared{"VMID"};
    for (const auto& group : groups) {
        shared.push_back(group.n_node);
        shared.push_back(group.p_node);
    }
    auto crossings = place_crossings(lower_cell, lower_strips, upper_cell, upper_strips, shared, width);
    for (auto& crossing : crossings)
        for (const auto& group : groups) crossing.to_n_row = crossing.to_n_row || crossing.net == group.n_node;
    finish_cell(upper_cell, sites, upper_strips, {}, {}, {"A"},
                {output_pin(upper_strips, "S"), output_pin(upper_strips, "C")}, crossings);
    finish_cell(lower_cell, sites, lower_strips, {}, {}, {"B"}, {}, crossings);

    layout::Cell cell = layout::row::stack_halves(lower_cell, upper_cell);
    order_pins(cell, schematic);
    return cell;
}

}  // namespace optern::cells
