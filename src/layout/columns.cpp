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

void ColumnPlan::beside(const Strip& strip) { beside_.push_back(&strip); }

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
    // contact row in li1. The gate contacts on either side step away from it, by as much as the strap
    // beside the column's shorter gate asks, and the columns around the gap make room for the step.
    // Gap k lies before column k.
    std::vector<Coord> room(count + 1, 0);
    std::vector<Coord> left_step(count, 0), right_step(count, 0);
    std::vector<char> crossing(count + 1, 0);
    auto longest = [&](int k) {
        Coord length = 0;
        for (const auto& g : gates[k]) length = std::max(length, g.length);
        return length / 2;
    };
    {
        // A column of the same net with no gate in the terminal's row may share a centre with its
        // neighbour, so a terminal beside such a pair stands in every gap around it
        auto in_row = [&](int k, Polarity row) {
            return std::any_of(gates[k].begin(), gates[k].end(), [&](const GateInfo& g) { return g.row == row; });
        };
        std::map<int, std::vector<std::pair<Polarity, std::string>>> in_gap;
        for (const auto& s : strips_)
            for (std::size_t t = 0; t < s.spec.terminals.size(); ++t) {
                const auto& terminal = s.spec.terminals[t];
                if (!terminal.contacted || terminal.net == "VSS" || terminal.net == "VDD") continue;
                const Polarity row = s.spec.polarity;
                int low = t == 0 ? s.columns.front() : s.columns[t - 1] + 1, high = low;
                if (t == 0)
                    while (low > 0 && gates[low - 1].front().net == gates[low].front().net && !in_row(low - 1, row)) --low;
                else
                    while (high < count && gates[high].front().net == gates[high - 1].front().net && !in_row(high, row)) ++high;
                for (int gap = low; gap <= high; ++gap) in_gap[gap].push_back({row, terminal.net});
            }
        auto shortest = [&](int k) {
            Coord length = gates[k].front().length;
            for (const auto& g : gates[k]) length = std::min(length, g.length);
            return length / 2;
        };
        const Coord pad = rule::li_3 + rule::licon_1 / 2 + rule::li_5;
        const Coord poly_pad = rule::licon_1 / 2 + rule::licon_8;
        for (const auto& [gap, terminals] : in_gap)
            for (const auto& [row, net] : terminals) {
                if (row != Polarity::n) continue;
                const bool crossed = std::any_of(terminals.begin(), terminals.end(), [&](const auto& other) {
                    return other.first == Polarity::p && other.second == net;
                });
                if (!crossed) continue;
                crossing[gap] = 1;
                // A contact of the bridge's own net may touch it
                if (gap > 0 && gates[gap - 1].front().net != net)
                    left_step[gap - 1] = std::max<Coord>(0, pad - shortest(gap - 1) - rule::licon_11);
                if (gap < count && gates[gap].front().net != net)
                    right_step[gap] = std::max<Coord>(0, pad - shortest(gap) - rule::licon_11);
            }
        // Two columns of one net whose gates sit in different rows may share a centre, and then a bridge
        // beside one is beside both
        auto may_meet = [&](int k) {
            if (gates[k].front().net != gates[k + 1].front().net) return false;
            for (const auto& g : gates[k])
                if (in_row(k + 1, g.row)) return false;
            return true;
        };
        for (int k = 0; k + 1 < count; ++k)
            if (may_meet(k)) right_step[k + 1] = std::max(right_step[k + 1], right_step[k]);
        for (int k = count - 2; k >= 0; --k)
            if (may_meet(k)) left_step[k] = std::max(left_step[k], left_step[k + 1]);
        // A run of one net takes one contact, so where one of its columns has no bridge beside it the
        // others need not step
        for (int a = 0; a < count;) {
            int b = a;
            while (b + 1 < count && gates[b + 1].front().net == gates[a].front().net) ++b;
            bool free = false;
            for (int k = a; k <= b; ++k)
                free = free || (!crossing[k] && !crossing[k + 1] && left_step[k] == 0 && right_step[k] == 0);
            if (free && b > a)
                for (int k = a; k <= b; ++k) left_step[k] = right_step[k] = 0;
            a = b + 1;
        }
        // Neighbouring contacts of different nets keep their pitch, and their poly pads poly.2 from the
        // other column's gates, which include those of columns that may share its centre
        auto shift = [&](int k) { return right_step[k] - left_step[k]; };
        auto run_longest = [&](int k, int step) {
            Coord length = longest(k);
            for (int j = k; j + step >= 0 && j + step < count && may_meet(std::min(j, j + step)); j += step)
                length = std::max(length, longest(j + step));
            return length;
        };
        for (int k = 1; k < count; ++k) {
            if (gates[k].front().net == gates[k - 1].front().net) continue;
            if (shift(k - 1) == 0 && shift(k) == 0) continue;
            room[k] = std::max({contact_pitch + shift(k - 1) - shift(k),
                                shift(k - 1) + poly_pad + rule::poly_2 + run_longest(k, 1),
                                poly_pad + rule::poly_2 + run_longest(k - 1, -1) - shift(k)});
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
        // A strap in a crossed gap may sit against either column's gate, and the contact beyond it keeps
        // li.3 from it
        if (k > 0 && crossing[k]) {
            const Coord reach = rule::licon_11 + rule::licon_1 + rule::li_3 + rule::licon_1 / 2 + rule::li_5;
            x = std::max({x, centre[k - 1] + longest(k - 1) + reach - right_step[k],
                          centre[k - 1] - left_step[k - 1] + reach + longest(k)});
        }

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
            for (const Strip* strip : beside_)
                for (std::size_t f = 0; f < strip->gates.size(); ++f) {
                    const GateInfo other{strip->spec.polarity, strip->spec.flavour, strip->spec.gates[f].length,
                                         strip->diff.y0, strip->diff.y1, strip->spec.gates[f].net};
                    const Coord space = flavour_spacing(g, other);
                    const Coord dy = std::max(g.y0 - other.y1, other.y0 - g.y1);
                    if (space > 0 && dy < space) x = std::max(x, strip->gates[f].x1 + space + g.length / 2);
                }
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

    centres_ = centre;

    // STRIPS
    std::vector<Strip> drawn;
    Coord right = 0;
    Coord lvt_right = 0, lvt_p_right = 0;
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
        if (spec.flavour == Flavour::lvt && spec.polarity == Polarity::p)
            lvt_p_right = std::max(lvt_p_right, drawn.back().gates.back().x1);
    }
    // hvtp runs flush to the side past the hole around low-threshold pfets, at least as wide as its bridge
    Coord width = std::max({right + row::side_diff, lvt_right + row::side_lvt_gate,
                            lvt_p_right + rule::cif_lvtn_grow + rule::cif_hvtp_bridge_width});
    sites_ = static_cast<int>((width + row::site - 1) / row::site);
    cell.width = sites_ * row::site;
    cell.height = row::height;
    return drawn;
}

}  // namespace optern::layout
