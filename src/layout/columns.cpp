#include "layout/columns.hpp"

#include <algorithm>
#include <map>
#include <stdexcept>

#include "layout/row.hpp"
#include "tech/rules.hpp"

namespace optern::layout {

using geom::Coord;
using geom::Rect;
namespace rule = tech::rule;

namespace {

// Centre-to-centre pitch of two gate contacts with their li1 pads
constexpr Coord contact_pitch = 2 * (rule::licon_1 / 2 + rule::li_5) + rule::li_3;

struct GateInfo {
    Polarity row;
    Flavour flavour;
    Coord length;
    Coord y0;
    Coord y1;
    std::string net;
};

// Vertical extent of a gate, as draw_strip anchors its strip in the row
std::pair<Coord, Coord> gate_span(Polarity row, Flavour flavour, Coord width) {
    const bool lvt = flavour == Flavour::lvt;
    if (row == Polarity::n) return lvt ? std::make_pair(row::n_top - width, row::n_top) : std::make_pair(row::n_bottom, row::n_bottom + width);
    return lvt ? std::make_pair(row::p_bottom, row::p_bottom + width) : std::make_pair(row::p_top - width, row::p_top);
}

// Spacing two gates of these flavours keep, or zero where no rule asks for one
Coord flavour_spacing(const GateInfo& a, const GateInfo& b) {
    const bool a_lvt = a.flavour == Flavour::lvt, b_lvt = b.flavour == Flavour::lvt;
    const bool a_hvt_p = a.row == Polarity::p && a.flavour == Flavour::hvt;
    const bool b_hvt_p = b.row == Polarity::p && b.flavour == Flavour::hvt;
    Coord space = 0;
    if ((a_lvt && b_hvt_p) || (b_lvt && a_hvt_p)) space = std::max<Coord>(space, rule::lvtn_9);
    if (a_lvt != b_lvt) space = std::max<Coord>(space, rule::lvtn_3a);
    if (a.row == Polarity::p && b.row == Polarity::p && a_hvt_p != b_hvt_p) space = std::max<Coord>(space, rule::hvtp_4);
    return space;
}

Coord terminal_base(const StripSpec& spec, std::size_t index) {
    const bool end = index == 0 || index + 1 == spec.terminals.size();
    if (end) return end_terminal;
    return spec.terminals[index].contacted ? inner_contacted : inner_plain;
}

}  // namespace

void ColumnPlan::add(const StripSpec& spec, const std::vector<int>& columns) {
    if (columns.size() != spec.gates.size()) throw std::logic_error("a column for every gate of a strip");
    for (std::size_t g = 1; g < columns.size(); ++g)
        if (columns[g] <= columns[g - 1]) throw std::logic_error("a strip's columns must rise left to right");
    strips_.push_back({spec, columns});
}

void ColumnPlan::gap_before(int column, Coord space) { gaps_.push_back({column, space}); }

std::vector<Strip> ColumnPlan::draw(Cell& cell, Coord left) {
    int count = 0;
    for (const auto& s : strips_) count = std::max(count, s.columns.back() + 1);

    // GATES BY COLUMN
    std::vector<std::vector<GateInfo>> gates(count);
    for (const auto& s : strips_) {
        const auto [y0, y1] = gate_span(s.spec.polarity, s.spec.flavour, s.spec.width);
        for (std::size_t g = 0; g < s.columns.size(); ++g) {
            auto& column = gates[s.columns[g]];
            for (const auto& other : column)
                if (other.row == s.spec.polarity)
                    throw std::logic_error(cell.name + ": two gates in one row of column " + std::to_string(s.columns[g]));
                else if (other.net != s.spec.gates[g].net)
                    throw std::logic_error(cell.name + ": column " + std::to_string(s.columns[g]) + " holds " + other.net +
                                           " and " + s.spec.gates[g].net);
            column.push_back({s.spec.polarity, s.spec.flavour, s.spec.gates[g].length, y0, y1, s.spec.gates[g].net});
        }
    }
    for (int k = 0; k < count; ++k)
        if (gates[k].empty()) throw std::logic_error(cell.name + ": column " + std::to_string(k) + " holds no gate");

    // Strips of each row in column order, each clear of the one before
    std::map<Polarity, std::vector<const PlacedStrip*>> rows;
    for (const auto& s : strips_) rows[s.spec.polarity].push_back(&s);
    for (auto& [row, list] : rows) {
        std::sort(list.begin(), list.end(), [](const PlacedStrip* a, const PlacedStrip* b) { return a->columns.front() < b->columns.front(); });
        for (std::size_t i = 1; i < list.size(); ++i)
            if (list[i]->columns.front() <= list[i - 1]->columns.back())
                throw std::logic_error(cell.name + ": strips of one row overlap in columns");
    }

    // CROSSINGS: an n and a p terminal of one net, not a rail, in the same gap between columns cross the
    // contact row in li1. The gate contacts on either side step away from it, so the columns around the
    // gap need room. Gap k lies before column k.
    std::vector<Coord> room(count + 1, 0);
    {
        std::map<int, std::vector<std::pair<Polarity, std::string>>> in_gap;
        for (const auto& s : strips_)
            for (std::size_t t = 0; t < s.spec.terminals.size(); ++t) {
                const auto& terminal = s.spec.terminals[t];
                if (!terminal.contacted || terminal.net == "VSS" || terminal.net == "VDD") continue;
                const int gap = t == 0 ? s.columns.front() : s.columns[t - 1] + 1;
                in_gap[gap].push_back({s.spec.polarity, terminal.net});
            }
        const Coord pad = rule::li_3 + rule::licon_1 / 2 + rule::li_5;
        for (const auto& [gap, terminals] : in_gap)
            for (const auto& [row, net] : terminals) {
                if (row != Polarity::n) continue;
                const bool crossed = std::any_of(terminals.begin(), terminals.end(), [&](const auto& other) {
                    return other.first == Polarity::p && other.second == net;
                });
                if (!crossed) continue;
                Coord longest = 0;
                for (int k : {gap - 1, gap})
                    if (k >= 0 && k < count)
                        for (const auto& g : gates[k]) longest = std::max(longest, g.length);
                const Coord step = std::max<Coord>(0, pad - longest / 2 - rule::licon_11);
                if (gap > 0 && gap < count) room[gap] = std::max(room[gap], contact_pitch + 2 * step);
                if (gap - 1 > 0) room[gap - 1] = std::max(room[gap - 1], contact_pitch + 2 * step);
                if (gap + 1 < count) room[gap + 1] = std::max(room[gap + 1], contact_pitch + 2 * step);
            }
    }

    // COLUMN CENTRES
    auto half = [](const std::vector<GateInfo>& column) {
        Coord longest = 0;
        for (const auto& g : column) longest = std::max(longest, g.length);
        return longest / 2;
    };
    std::vector<Coord> centre(count, 0);
    std::map<Polarity, Coord> row_end;
    for (int k = 0; k < count; ++k) {
        Coord x = left + half(gates[k]);
        for (const auto& [column, space] : gaps_)
            if (column == k && k > 0) x = std::max(x, centre[k - 1] + space);
        if (k > 0) x = std::max(x, centre[k - 1] + room[k]);

        for (const auto& s : strips_) {
            for (std::size_t g = 0; g < s.columns.size(); ++g) {
                if (s.columns[g] != k) continue;
                const Coord length = s.spec.gates[g].length;
                if (g == 0) {
                    // A strip starts a diffusion space after the row's last strip, or at the left edge
                    Coord start = left;
                    if (row_end.count(s.spec.polarity)) start = row_end[s.spec.polarity] + rule::difftap_3;
                    x = std::max(x, start + end_terminal + length / 2);
                } else {
                    const int previous = s.columns[g - 1];
                    const Coord before = s.spec.gates[g - 1].length;
                    x = std::max(x, centre[previous] + before / 2 + terminal_base(s.spec, g) + length / 2);
                }
            }
        }
        // Neighbouring columns on different nets each need a gate contact, whose poly pad also keeps
        // poly.2 from the other column's gate
        if (k > 0 && gates[k].front().net != gates[k - 1].front().net) {
            const Coord pad = rule::licon_1 / 2 + rule::licon_8;
            x = std::max({x, centre[k - 1] + contact_pitch, centre[k - 1] + pad + rule::poly_2 + half(gates[k]),
                          centre[k - 1] + half(gates[k - 1]) + rule::poly_2 + pad});
        }
        for (const auto& g : gates[k]) {
            if (g.flavour == Flavour::lvt) x = std::max(x, row::side_lvt_gate + g.length / 2);
            for (int j = 0; j < k; ++j)
                for (const auto& other : gates[j]) {
                    const Coord space = flavour_spacing(g, other);
                    const Coord dy = std::max(g.y0 - other.y1, other.y0 - g.y1);
                    if (space > 0 && dy < space) x = std::max(x, centre[j] + other.length / 2 + space + g.length / 2);
                }
        }
        x = geom::snap_up(x);
        centre[k] = x;

        // Close the strips that end here
        for (const auto& s : strips_)
            if (s.columns.back() == k) {
                const Coord end = x + s.spec.gates.back().length / 2 + end_terminal;
                row_end[s.spec.polarity] = std::max(row_end.count(s.spec.polarity) ? row_end[s.spec.polarity] : end, end);
            }
    }

    // STRIPS
    std::vector<Strip> drawn;
    Coord right = 0;
    Coord lvt_right = 0;
    for (const auto& s : strips_) {
        StripSpec spec = s.spec;
        spec.extra.assign(spec.terminals.size(), 0);
        const Coord first_left = centre[s.columns.front()] - spec.gates.front().length / 2;
        spec.x0 = first_left - end_terminal;
        for (std::size_t g = 1; g < s.columns.size(); ++g) {
            const Coord from = centre[s.columns[g - 1]] + spec.gates[g - 1].length / 2;
            const Coord to = centre[s.columns[g]] - spec.gates[g].length / 2;
            spec.extra[g] = (to - from) - terminal_base(spec, g);
            if (spec.extra[g] < 0) throw std::logic_error(cell.name + ": columns too close for a strip");
        }
        drawn.push_back(draw_strip(cell, spec));
        right = std::max(right, drawn.back().x1());
        if (spec.flavour == Flavour::lvt) lvt_right = std::max(lvt_right, drawn.back().gates.back().x1);
    }
    Coord width = std::max(right + row::side_diff, lvt_right + row::side_lvt_gate);
    sites_ = static_cast<int>((width + row::site - 1) / row::site);
    cell.width = sites_ * row::site;
    cell.height = row::height;
    return drawn;
}

}  // namespace optern::layout
