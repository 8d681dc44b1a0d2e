#include "cells/parts.hpp"

#include <algorithm>
#include <functional>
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

void extend_strap(Cell& cell, const layout::Strip& strip, std::size_t terminal, Coord track) {
    const Rect& strap = strip.straps.at(terminal);
    if (strap.empty()) throw std::logic_error("no strap on an uncontacted terminal");
    const std::string& net = strip.spec.terminals[terminal].net;
    cell.add(Layer::li1,
             {strap.x0, std::min(strap.y0, track - rule::mcon_1 / 2), strap.x1, std::max(strap.y1, track + rule::mcon_1 / 2)},
             net);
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
namespace {

// Width a router pin is worth when a stack chooses its order of columns
constexpr Coord pin_cost = 250;

// One diffusion strip in the making
struct Chain {
    Polarity polarity = Polarity::n;
    Flavour flavour = Flavour::standard;
    Coord width = 0;
    std::vector<layout::Terminal> terminals;
    std::vector<std::string> gates;
    std::vector<Coord> lengths;
    std::vector<int> columns;
    std::size_t stack = 0;
    const io::Device* last = nullptr;
};

struct RowGate {
    std::size_t chain;
    std::size_t gate;
    std::string net;
};

bool is_n(const io::Device& device) { return device.model.find("nfet") != std::string::npos; }

// A net that only joins two single devices at this one terminal needs no contact
bool inner_node(const io::Subcircuit& schematic, const std::string& net, const io::Device& a, const io::Device& b) {
    if (a.m != 1 || b.m != 1) return false;
    if (std::find(schematic.ports.begin(), schematic.ports.end(), net) != schematic.ports.end()) return false;
    for (const auto& d : schematic.devices) {
        if (d.nets[1] == net) return false;
        if ((d.nets[0] == net || d.nets[2] == net) && d.name != a.name && d.name != b.name) return false;
    }
    return true;
}

// No gate of the strips lies between the two x
bool same_gap(const std::vector<layout::Strip>& strips, Coord x0, Coord x1) {
    if (x0 > x1) std::swap(x0, x1);
    for (const auto& s : strips)
        for (const auto& g : s.gates)
            if (g.x1 > x0 && g.x0 < x1) return false;
    return true;
}

// Calls visit with every order of columns for the gates of one stack: the index of the n gate and of
// the p gate in each column, or -1. Gates of one column carry one net.
void each_alignment(const std::vector<std::string>& n, const std::vector<std::string>& p,
                    const std::function<void(const std::vector<std::pair<int, int>>&)>& visit) {
    std::vector<std::pair<int, int>> columns;
    const int n_count = static_cast<int>(n.size()), p_count = static_cast<int>(p.size());
    std::function<void(int, int)> extend = [&](int i, int j) {
        if (i == n_count && j == p_count) {
            visit(columns);
            return;
        }
        if (i < n_count && j < p_count && n[i] == p[j]) {
            columns.push_back({i, j});
            extend(i + 1, j + 1);
            columns.pop_back();
        }
        if (i < n_count) {
            columns.push_back({i, -1});
            extend(i + 1, j);
            columns.pop_back();
        }
        if (j < p_count) {
            columns.push_back({-1, j});
            extend(i, j + 1);
            columns.pop_back();
        }
    };
    extend(0, 0);
}

}  // namespace

int plan_stacks(layout::ColumnPlan& plan, Parts& parts, const std::vector<Stack>& stacks, int column) {
    const io::Subcircuit& schematic = parts.schematic();

    // CHAINS, one row at a time
    std::map<Polarity, std::vector<Chain>> chains;
    // Gates of each stack in each row, in the order drawn
    std::map<Polarity, std::vector<std::vector<RowGate>>> stack_gates;
    for (Polarity polarity : {Polarity::n, Polarity::p}) {
        std::vector<std::pair<const io::Device*, std::size_t>> order;
        for (std::size_t s = 0; s < stacks.size(); ++s)
            for (const auto& name : polarity == Polarity::n ? stacks[s].n : stacks[s].p) {
                const io::Device& device = schematic.device(name);
                if (is_n(device) != (polarity == Polarity::n))
                    throw std::runtime_error(schematic.name + ": " + name + " is drawn in the wrong row for a " + device.model);
                order.push_back({&device, s});
            }

        auto& list = chains[polarity];
        auto& gates = stack_gates[polarity];
        gates.assign(stacks.size(), {});
        for (std::size_t k = 0; k < order.size(); ++k) {
            const io::Device& device = *order[k].first;
            const Flavour flavour = parts.flavour(device);
            const std::string& drain = device.nets[0];
            const std::string& source = device.nets[2];
            auto joins = [&](const Chain& chain, const io::Device& d) {
                return chain.flavour == parts.flavour(d) && chain.width == d.w;
            };

            const bool same_stack = k > 0 && order[k - 1].second == order[k].second;
            std::string start;
            if (same_stack && joins(list.back(), device) &&
                (list.back().terminals.back().net == drain || list.back().terminals.back().net == source)) {
                Chain& chain = list.back();
                start = chain.terminals.back().net;
                if (inner_node(schematic, start, *chain.last, device)) chain.terminals.back().contacted = false;
            } else {
                // A new strip turns its first device so that it ends on a net the next device can continue
                // from. A device alone in its strip starts with its source, except a single finger that
                // opens its stack's row, which turns its drain outward.
                Chain chain;
                chain.polarity = polarity;
                chain.flavour = flavour;
                chain.width = device.w;
                chain.stack = order[k].second;
                start = !same_stack && device.m == 1 ? drain : source;
                if (k + 1 < order.size() && order[k + 1].second == order[k].second && joins(chain, *order[k + 1].first)) {
                    const auto& next = order[k + 1].first->nets;
                    for (const std::string& shared : {source, drain})
                        if (shared == next[0] || shared == next[2]) {
                            const std::string& other = shared == source ? drain : source;
                            start = device.m % 2 == 0 ? shared : other;
                            break;
                        }
                }
                chain.terminals.push_back({start});
                list.push_back(chain);
            }

            Chain& chain = list.back();
            const std::string& other = start == source ? drain : source;
            for (int f = 0; f < device.m; ++f) {
                gates[order[k].second].push_back({list.size() - 1, chain.gates.size(), device.nets[1]});
                chain.gates.push_back(device.nets[1]);
                chain.lengths.push_back(device.l);
                chain.terminals.push_back({f % 2 == 0 ? other : start});
            }
            chain.last = &device;
        }
        for (auto& chain : list) chain.columns.assign(chain.gates.size(), -1);
    }

    // COLUMNS, stack by stack: of every order of columns, the one whose strips come out narrowest once
    // each pin the router must reach is charged as extra width. A pin is a gate contact, or a terminal
    // that no terminal of the other row meets across the contact row.
    auto spec_of = [](const Chain& chain) {
        layout::StripSpec spec{chain.polarity, chain.flavour, 0, chain.width, chain.terminals, {}, {}};
        for (std::size_t g = 0; g < chain.gates.size(); ++g) spec.gates.push_back({chain.gates[g], chain.lengths[g]});
        return spec;
    };
    const int first = column;
    for (std::size_t s = 0; s < stacks.size(); ++s) {
        const auto& n_gates = stack_gates[Polarity::n][s];
        const auto& p_gates = stack_gates[Polarity::p][s];
        std::vector<std::string> n_nets, p_nets;
        for (const auto& g : n_gates) n_nets.push_back(g.net);
        for (const auto& g : p_gates) p_nets.push_back(g.net);

        // Each order is drawn after the stacks placed so far, with its bridges and gate contacts; one
        // whose contacts find no room is dropped
        std::vector<std::pair<int, int>> best;
        Coord best_cost = 0;
        each_alignment(n_nets, p_nets, [&](const std::vector<std::pair<int, int>>& order) {
            for (std::size_t k = 0; k < order.size(); ++k) {
                const auto [n, p] = order[k];
                const int local = column - first + static_cast<int>(k);
                if (n >= 0) chains[Polarity::n][n_gates[n].chain].columns[n_gates[n].gate] = local;
                if (p >= 0) chains[Polarity::p][p_gates[p].chain].columns[p_gates[p].gate] = local;
            }
            layout::ColumnPlan trial;
            for (Polarity polarity : {Polarity::n, Polarity::p})
                for (const auto& chain : chains[polarity])
                    if (chain.stack <= s) {
                        std::vector<int> columns = chain.columns;
                        if (chain.stack < s)
                            for (int& c : columns) c -= first;
                        trial.add(spec_of(chain), columns);
                    }
            layout::Cell scratch;
            scratch.name = "scratch";
            std::vector<layout::Strip> drawn;
            try {
                drawn = trial.draw(scratch, 0);
            } catch (const std::logic_error&) {
                return;
            }
            Coord right = 0;
            int pins = 0, bridges = 0;
            layout::Router bridging(scratch, scratch.width);
            for (const auto& strip : drawn) {
                right = std::max(right, strip.x1());
                const std::string rail = strip.spec.polarity == Polarity::n ? "VSS" : "VDD";
                for (const auto& terminal : strip.spec.terminals) pins += terminal.contacted && terminal.net != rail;
            }
            for (const auto& n : drawn)
                for (const auto& p : drawn) {
                    if (n.spec.polarity != Polarity::n || p.spec.polarity != Polarity::p) continue;
                    for (std::size_t a = 0; a < n.spec.terminals.size(); ++a)
                        for (std::size_t b = 0; b < p.spec.terminals.size(); ++b)
                            if (n.spec.terminals[a].contacted && p.spec.terminals[b].contacted && n.spec.terminals[a].net != "VSS" &&
                                n.spec.terminals[a].net == p.spec.terminals[b].net &&
                                same_gap(drawn, n.terminal_x[a], p.terminal_x[b]) && bridging.bridge(n, a, p, b))
                                ++bridges;
                }
            std::vector<const layout::Strip*> all;
            for (const auto& strip : drawn) all.push_back(&strip);
            std::vector<layout::GateRun> runs;
            try {
                runs = layout::place_gate_contacts(scratch, all);
            } catch (const std::runtime_error&) {
                return;
            }
            pins += static_cast<int>(runs.size()) - bridges;
            const Coord cost = right + pin_cost * pins;
            if (best.empty() || cost < best_cost) {
                best = order;
                best_cost = cost;
            }
        });
        if (best.empty()) throw std::runtime_error(schematic.name + ": no order of columns for stack " + std::to_string(s));

        for (std::size_t k = 0; k < best.size(); ++k) {
            const auto [n, p] = best[k];
            if (n >= 0) chains[Polarity::n][n_gates[n].chain].columns[n_gates[n].gate] = column + static_cast<int>(k);
            if (p >= 0) chains[Polarity::p][p_gates[p].chain].columns[p_gates[p].gate] = column + static_cast<int>(k);
        }
        column += static_cast<int>(best.size());
    }

    for (Polarity polarity : {Polarity::n, Polarity::p})
        for (const auto& chain : chains[polarity]) plan.add(parts.strip(polarity, chain.terminals, chain.gates), chain.columns);
    return column;
}

int plan_decoder(layout::ColumnPlan& plan, Parts& parts, const std::string& input, const std::string& suffix,
                 Inverters inverters, int column, const std::string& low, const std::string& high) {
    auto net = [&](const std::string& base) { return base + suffix; };
    auto device = [&](const std::string& base) { return "XM" + base + suffix; };

    // TOPOLOGY
    const std::string nti = net("nti"), pti = net("pti");
    parts.expect(device("nti_n"), nti, input, low);
    parts.expect(device("nti_p"), nti, input, high);
    parts.expect(device("pti_n"), pti, input, low);
    parts.expect(device("pti_p"), pti, input, high);
    std::vector<Stack> stacks;
    if (inverters == Inverters::drawn) {
        parts.expect(device("nti_b_n"), net("nti_b"), nti, "VSS");
        parts.expect(device("nti_b_p"), net("nti_b"), nti, "VDD");
        parts.expect(device("pti_b_n"), net("pti_b"), pti, "VSS");
        parts.expect(device("pti_b_p"), net("pti_b"), pti, "VDD");
        stacks.push_back({{device("nti_b_n"), device("pti_b_n")}, {device("nti_b_p"), device("pti_b_p")}});
    }

    // PLACEMENT, from the left: the inverters, the low-threshold devices (NTI pull-down under PTI
    // pull-up) and the long weak ones (PTI pull-down under NTI pull-up), so that the decoder's
    // low-threshold gates take one lvtn piece and one hole in hvtp
    stacks.push_back({{device("nti_n")}, {device("pti_p")}});
    stacks.push_back({{device("pti_n")}, {device("nti_p")}});
    return plan_stacks(plan, parts, stacks, column);
}

void finish_cell(Cell& cell, int sites, std::vector<layout::Strip>& strips, const std::vector<const layout::Strip*>& fixed,
                 const std::vector<std::pair<std::string, geom::Point>>& exits, const std::vector<std::string>& inputs,
                 const std::vector<layout::Pin>& outputs, const std::vector<row::Crossing>& crossings, const PolyNets& poly,
                 const std::vector<std::pair<std::string, Rect>>& columns) {
    const std::size_t signal_pins = cell.pins.size();
    std::vector<Coord> crossing_x;
    for (const auto& crossing : crossings) crossing_x.push_back(crossing.x);
    row::draw_frame(cell, sites, true, crossing_x);
    // A crossing over a p strap of its own net reaches down to it in li1, and over the contact row and the
    // p row to an n strap where the cell asks for it
    std::vector<Rect> crossing_columns;
    for (const auto& crossing : crossings) {
        Rect column = row::draw_crossing(cell, crossing.net, crossing.x);
        for (const auto& strip : strips)
            for (std::size_t t = 0; t < strip.straps.size(); ++t) {
                const Rect& strap = strip.straps[t];
                if (strip.spec.terminals[t].net != crossing.net || strap.empty()) continue;
                if (strip.spec.polarity == Polarity::n && !crossing.to_n_row) continue;
                if (strap.x0 > column.x0 || strap.x1 < column.x1 || strap.y1 >= column.y0) continue;
                const Rect reach{column.x0, strap.y1 - rule::li_1, column.x1, column.y0};
                Cell shapes;
                shapes.add(Layer::li1, reach, crossing.net);
                if (!layout::Clearance(cell).fits(shapes, crossing.net))
                    throw std::runtime_error(cell.name + ": no room for li1 from " + crossing.net + " at " + geom::to_um(crossing.x) +
                                             " um up to its crossing");
                cell.add(Layer::li1, reach, crossing.net);
                column.y0 = reach.y0;
            }
        crossing_columns.push_back(column);
    }

    std::vector<const layout::Strip*> all;
    for (const auto& s : strips) all.push_back(&s);

    // An n and a p strap of one net between the same two columns cross the contact row in li1, before
    // any gate contact takes the row
    layout::Router router(cell, cell.width);
    for (const auto& n : strips)
        for (const auto& p : strips) {
            if (n.spec.polarity != Polarity::n || p.spec.polarity != Polarity::p) continue;
            for (std::size_t a = 0; a < n.spec.terminals.size(); ++a)
                for (std::size_t b = 0; b < p.spec.terminals.size(); ++b)
                    if (n.spec.terminals[a].contacted && p.spec.terminals[b].contacted &&
                        n.spec.terminals[a].net == p.spec.terminals[b].net && n.spec.terminals[a].net != "VSS" &&
                        n.spec.terminals[a].net != "VDD" && same_gap(strips, n.terminal_x[a], p.terminal_x[b]))
                        router.bridge(n, a, p, b);
        }
    // POLY BETWEEN THE HALVES, drawn before any contact takes the row
    for (const auto& strip : strips)
        for (std::size_t g = 0; g < strip.gates.size(); ++g) {
            const std::string& net = strip.spec.gates[g].net;
            const Rect& gate = strip.gates[g];
            if (!poly.nets.count(net) || gate.x1 > poly.before) continue;
            if (strip.spec.polarity == Polarity::p) {
                cell.add(Layer::poly, {gate.x0, gate.y1, gate.x1, row::height}, net);
                continue;
            }
            // An n gate with a p gate of its net above it meets that one, by the contact's bar or straight; one
            // with none runs up through the empty p row to the rail itself
            const auto above = std::find_if(strips.begin(), strips.end(), [&](const layout::Strip& other) {
                if (other.spec.polarity != Polarity::p) return false;
                for (std::size_t k = 0; k < other.gates.size(); ++k)
                    if (other.spec.gates[k].net == net && other.gates[k].x0 < gate.x1 && gate.x0 < other.gates[k].x1) return true;
                return false;
            });
            if (above == strips.end()) {
                Cell rise;
                rise.add(Layer::poly, {gate.x0, gate.y1, gate.x1, row::height}, net);
                if (!layout::Clearance(cell).fits(rise, net))
                    throw std::runtime_error(cell.name + ": the gate of " + net + " at " + geom::to_string(gate) +
                                             " finds no way up to the rail");
                cell.add(Layer::poly, rise.shapes.front().rect, net);
                continue;
            }
            if (poly.contacted.count(net)) continue;
            for (std::size_t k = 0; k < above->gates.size(); ++k) {
                const Rect& top = above->gates[k];
                if (above->spec.gates[k].net != net || top.x1 <= gate.x0 || gate.x1 <= top.x0) continue;
                cell.add(Layer::poly, {std::max(gate.x0, top.x0), gate.y1, std::min(gate.x1, top.x1), top.y0}, net);
            }
        }
    std::set<std::string> left_out;
    for (const auto& net : poly.nets)
        if (!poly.contacted.count(net)) left_out.insert(net);
    auto runs = layout::place_gate_contacts(cell, all, left_out);
    router.add_strips(all);
    router.add_runs(runs);
    for (const auto& [net, point] : exits) router.add_point(net, point.x, point.y);
    for (std::size_t c = 0; c < crossings.size(); ++c) router.add_column(crossings[c].net, crossing_columns[c], Polarity::p);
    for (const auto& [net, column] : columns) {
        router.add_column(net, column, Polarity::n);
        router.add_column(net, column, Polarity::p);
    }
    bool vmid = false;
    for (const auto& s : strips)
        for (const auto& t : s.spec.terminals) vmid = vmid || t.net == "VMID";
    for (const auto& crossing : crossings) vmid = vmid || crossing.net == "VMID";
    if (vmid) router.add_stub("VMID", row::vmid_x);
    router.route();

    // THRESHOLD MARKERS
    std::vector<const layout::Strip*> every = all;
    every.insert(every.end(), fixed.begin(), fixed.end());
    // lvtn spans each low-threshold strip from its first gate to its last, so no contact between them
    // sits half under hvtp
    std::vector<Rect> lvt_gates, hvt_gates, other_gates;
    for (const auto* s : every) {
        if (s->spec.flavour == Flavour::lvt) {
            lvt_gates.push_back(s->gate_area());
            continue;
        }
        auto& list = s->spec.flavour == Flavour::hvt ? hvt_gates : other_gates;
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

void order_pins(Cell& cell, const io::Subcircuit& schematic) {
    std::vector<layout::Pin> ordered;
    for (const auto& port : schematic.ports) {
        const layout::Pin* pin = cell.pin(port);
        if (!pin) throw std::logic_error(schematic.name + ": no pin " + port);
        ordered.push_back(*pin);
    }
    cell.pins = ordered;
}

// CROSSINGS
std::vector<row::Crossing> place_crossings(const Cell& lower, const std::vector<layout::Strip>& lower_strips,
                                           const Cell& upper, const std::vector<layout::Strip>& upper_strips,
                                           const std::vector<std::string>& nets, Coord width,
                                           const std::map<std::string, Coord>& near) {
    std::vector<std::pair<Coord, std::string>> wanted;
    for (const auto& net : nets) {
        Coord sum = 0;
        Coord count = 0;
        for (const auto* strips : {&lower_strips, &upper_strips})
            for (const auto& strip : *strips) {
                for (std::size_t t = 0; t < strip.spec.terminals.size(); ++t)
                    if (strip.spec.terminals[t].net == net) {
                        sum += strip.terminal_x[t];
                        ++count;
                    }
                for (std::size_t g = 0; g < strip.gates.size(); ++g)
                    if (strip.spec.gates[g].net == net) {
                        sum += strip.gates[g].center_x();
                        ++count;
                    }
            }
        if (near.count(net))
            wanted.push_back({near.at(net), net});
        else if (net == "VMID")
            wanted.push_back({row::vmid_x, net});
        else if (count == 0)
            throw std::logic_error(lower.name + ": " + net + " crosses between the halves but has no terminal or gate in either");
        else
            wanted.push_back({geom::snap_down(sum / count), net});
    }
    std::sort(wanted.begin(), wanted.end());

    // Each crossing keeps room for an mcon on the top track, where the router can always reach it
    const layout::Clearance lower_clear(lower), upper_clear(upper);
    Cell taken;
    layout::Clearance taken_clear(taken);
    const Coord lowest = row::crossing_side, highest = width - row::crossing_side;
    std::vector<row::Crossing> placed;
    // li1 of the net itself must touch the column or keep li.3 from it, as another net's would
    auto near_miss = [](const Cell& half, const Rect& column, const std::string& net) {
        return std::any_of(half.shapes.begin(), half.shapes.end(), [&](const layout::Shape& shape) {
            if (shape.layer != Layer::li1 || shape.net != net || shape.rect.touches(column)) return false;
            const Coord gap_x = std::max(shape.rect.x0 - column.x1, column.x0 - shape.rect.x1);
            const Coord gap_y = std::max(shape.rect.y0 - column.y1, column.y0 - shape.rect.y1);
            return gap_x < rule::li_3 && gap_y < rule::li_3;
        });
    };
    for (const auto& [centre, net] : wanted) {
        // p straps of the net come first, nearest the mean, so that the column meets one of them in li1;
        // VMID keeps to its stubs
        std::vector<Coord> candidates;
        if (net != "VMID" && !near.count(net))
            for (const auto* strips : {&lower_strips, &upper_strips})
            for (const auto& strip : *strips)
                    for (std::size_t t = 0; t < strip.straps.size(); ++t)
                        if (strip.spec.polarity == Polarity::p && strip.spec.terminals[t].net == net && !strip.straps[t].empty())
                            candidates.push_back(strip.straps[t].center_x());
        std::sort(candidates.begin(), candidates.end(),
                  [&](Coord a, Coord b) { return std::llabs(a - centre) < std::llabs(b - centre); });
        for (Coord step = 0; step <= width; step += geom::grid)
            for (Coord sign : {1, -1}) candidates.push_back(centre + sign * step);

        bool found = false;
        for (const Coord x : candidates) {
            if (x < lowest || x > highest) continue;
            Cell shapes;
            const Rect column = row::draw_crossing(shapes, net, x);
            layout::mcon(shapes, net, x, row::track_p3, true);
            if (!lower_clear.fits(shapes, net) || !upper_clear.fits(shapes, net) || !taken_clear.fits(shapes, net)) continue;
            if (near_miss(lower, column, net) || near_miss(upper, column, net)) continue;
            taken.shapes.insert(taken.shapes.end(), shapes.shapes.begin(), shapes.shapes.end());
            taken_clear.refresh();
            placed.push_back({net, x});
            found = true;
            break;
        }
        if (!found) throw std::runtime_error(lower.name + ": no room for " + net + " to cross between the halves");
    }
    std::sort(placed.begin(), placed.end(), [](const row::Crossing& a, const row::Crossing& b) { return a.x < b.x; });
    return placed;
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
