#include "layout/router.hpp"

#include <algorithm>
#include <functional>
#include <queue>
#include <set>
#include <stdexcept>
#include <tuple>

#include "geom/region.hpp"
#include "layout/row.hpp"
#include "layout/wiring.hpp"
#include "tech/rules.hpp"

namespace optern::layout {

using geom::Coord;
using geom::Rect;
using tech::Layer;
namespace rule = tech::rule;

namespace {

Coord spacing_of(Layer layer) {
    switch (layer) {
    case Layer::diff: return rule::difftap_3;
    case Layer::poly: return rule::poly_2;
    case Layer::licon: return rule::licon_2;
    case Layer::li1: return rule::li_3;
    case Layer::mcon: return rule::mcon_2;
    case Layer::met1: return rule::met1_2;
    case Layer::via: return rule::via_2;
    case Layer::met2: return rule::met2_2;
    default: return 0;
    }
}

// Both gaps under the rule: the square halo, which also holds at corners
bool too_close(const Rect& a, const Rect& b, Coord space) {
    const Coord gap_x = std::max(a.x0 - b.x1, b.x0 - a.x1);
    const Coord gap_y = std::max(a.y0 - b.y1, b.y0 - a.y1);
    return gap_x < space && gap_y < space;
}

const std::vector<Coord>& tracks() {
    static const std::vector<Coord> all{row::track_n1, row::track_n2, row::gate_contact_y,
                                        row::track_p1, row::track_p2, row::track_p3};
    return all;
}

bool in_n_row(Coord track) { return track < row::gate_contact_bottom; }
bool in_p_row(Coord track) { return track > row::gate_contact_top; }

// mcon with its met1 pad long along the track
void track_mcon(Cell& shapes, const std::string& net, Coord x, Coord y) { mcon(shapes, net, x, y, true); }

// A via between a met1 track and a met2 column, with both pads long along the track, so that a met2
// wire on the next track keeps its spacing
void jump_via(Cell& shapes, const std::string& net, Coord x, Coord y) {
    const Rect cut = geom::centered(x, y, rule::via_1a, rule::via_1a);
    shapes.add(Layer::via, cut, net);
    shapes.add(Layer::met1, cut.grown(rule::via_5a, rule::via_4a), net);
    shapes.add(Layer::met2, cut.grown(rule::met2_5, rule::met2_4), net);
}

// A stub's via: both pads run along the track, so the met2 pad stays within the stub's height
void stub_via(Cell& shapes, const std::string& net, Coord x, Coord y) {
    const Rect cut = geom::centered(x, y, rule::via_1a, rule::via_1a);
    shapes.add(Layer::via, cut, net);
    shapes.add(Layer::met1, cut.grown(rule::via_5a, rule::via_4a), net);
    shapes.add(Layer::met2, cut.grown(rule::met2_5, rule::met2_4), net);
}

void track_wire(Cell& shapes, const std::string& net, Coord track, Coord x0, Coord x1) {
    if (x0 == x1) return;
    wire(shapes, Layer::met1, net, std::min(x0, x1), track, std::max(x0, x1), track, rule::met1_1);
}

void append(Cell& into, const Cell& from) { into.shapes.insert(into.shapes.end(), from.shapes.begin(), from.shapes.end()); }

}  // namespace

// CLEARANCE
namespace {

constexpr Coord bucket = 1000;
constexpr double highest_price = 1e12;
constexpr Coord widest_space = 300;

long long bucket_of(Coord x) { return static_cast<long long>((x >= 0 ? x : x - bucket + 1) / bucket); }

}  // namespace

Clearance::Clearance(const Cell& cell) : cell_(cell) { refresh(); }

void Clearance::refresh() {
    if (cell_.shapes.size() < indexed_) {
        buckets_.clear();
        indexed_ = 0;
    }
    for (; indexed_ < cell_.shapes.size(); ++indexed_) {
        const Rect& r = cell_.shapes[indexed_].rect;
        for (long long b = bucket_of(r.x0); b <= bucket_of(r.x1); ++b) buckets_[b].push_back(indexed_);
    }
}

bool Clearance::fits(Layer layer, const Rect& rect, const std::string& net) const {
    const Coord space = spacing_of(layer);
    const Coord reach = std::max(space, rule::poly_4.value) + widest_space;
    auto check = [&](auto&& test) {
        for (long long b = bucket_of(rect.x0 - reach); b <= bucket_of(rect.x1 + reach); ++b) {
            auto found = buckets_.find(b);
            if (found == buckets_.end()) continue;
            for (std::size_t index : found->second)
                if (!test(cell_.shapes[index])) return false;
        }
        return true;
    };
    // Cuts keep their spacing even within one net, unless they are the same cut
    const bool cut = layer == Layer::licon || layer == Layer::mcon || layer == Layer::via;
    auto apart = [&](const Shape& shape) {
        if (shape.layer != layer || !too_close(rect, shape.rect, space)) return true;
        return cut ? shape.rect == rect : shape.net == net;
    };
    if (!check(apart)) return false;
    // New poly keeps poly.4 from all diffusion
    if (layer == Layer::poly)
        return check([&](const Shape& shape) { return shape.layer != Layer::diff || !too_close(rect, shape.rect, rule::poly_4); });
    return true;
}

std::vector<std::string> Clearance::clashes(const Cell& extra, const std::string& net) const {
    std::vector<std::string> out;
    for (const auto& candidate : extra.shapes) {
        const Coord space = spacing_of(candidate.layer);
        const Rect& rect = candidate.rect;
        for (long long b = bucket_of(rect.x0 - space - widest_space); b <= bucket_of(rect.x1 + space + widest_space); ++b) {
            auto found = buckets_.find(b);
            if (found == buckets_.end()) continue;
            for (std::size_t index : found->second) {
                const Shape& shape = cell_.shapes[index];
                if (shape.layer == candidate.layer && shape.net != net && too_close(rect, shape.rect, space) &&
                    std::find(out.begin(), out.end(), shape.net) == out.end())
                    out.push_back(shape.net);
            }
        }
    }
    return out;
}

bool Clearance::fits(const Cell& extra, const std::string& net) const {
    for (const auto& shape : extra.shapes)
        if (!fits(shape.layer, shape.rect, net)) return false;
    return true;
}

// GATE CONTACTS
std::vector<GateRun> place_gate_contacts(Cell& cell, const std::vector<const Strip*>& strips,
                                         const std::set<std::string>& left_out) {
    struct Entry {
        Rect gate;
        std::string net;
    };
    std::vector<Entry> gates;
    for (const Strip* strip : strips)
        for (std::size_t g = 0; g < strip->gates.size(); ++g) gates.push_back({strip->gates[g], strip->spec.gates[g].net});
    std::sort(gates.begin(), gates.end(), [](const Entry& a, const Entry& b) { return a.gate.x0 < b.gate.x0; });

    std::vector<GateRun> runs;
    Coord reach = 0;
    for (const auto& entry : gates) {
        if (!runs.empty() && runs.back().net == entry.net) {
            runs.back().gates.push_back(entry.gate);
        } else {
            if (!runs.empty() && entry.gate.x0 < reach + rule::poly_2)
                throw std::runtime_error(cell.name + ": gates of " + runs.back().net + " and " + entry.net +
                                         " overlap in x at " + geom::to_um(entry.gate.x0) +
                                         " um and cannot share the gate contact row");
            runs.push_back({entry.net, {entry.gate}, 0});
        }
        reach = std::max(reach, entry.gate.x1);
    }

    const Coord bar_bottom = row::gate_contact_bottom - rule::licon_8a;
    const Coord bar_top = row::gate_contact_top + rule::licon_8a;
    const Coord half_cut = rule::licon_1 / 2;
    const Coord pad_li = half_cut + rule::li_5;
    const Coord pad_poly = half_cut + rule::licon_8;
    const Coord width = cell.width;
    Clearance clear(cell);
    for (auto& run : runs) {
        if (left_out.count(run.net)) continue;
        Coord left = run.gates.front().x0, right = run.gates.front().x1;
        for (const auto& g : run.gates) {
            left = std::min(left, g.x0);
            right = std::max(right, g.x1);
        }
        const Coord centre = geom::snap_down((left + right) / 2);
        // A contact where li1 can also leave the row, up over the p row or down over the n row, gives the
        // router a way out besides the contact row's own track, so one within reach is preferred
        auto leaves_row = [&](Coord x) {
            const Coord half_li = rule::li_1 / 2;
            Cell down, up;
            down.add(Layer::li1, {x - half_li, row::track_n1 - rule::mcon_1 / 2, x + half_li, row::gate_contact_top}, run.net);
            up.add(Layer::li1, {x - half_li, row::gate_contact_bottom, x + half_li, row::track_p3 + rule::mcon_1 / 2}, run.net);
            return clear.fits(down, run.net) || clear.fits(up, run.net);
        };
        // A pad on li1 of its own net, a bridge or a strap that reaches the row, joins it there
        std::vector<Rect> own;
        for (const auto& shape : cell.shapes)
            if (shape.layer == Layer::li1 && shape.net == run.net && shape.rect.y1 >= row::gate_contact_bottom &&
                shape.rect.y0 <= row::gate_contact_top)
                own.push_back(shape.rect);
        auto joins = [&](Coord x) {
            return std::any_of(own.begin(), own.end(), [&](const Rect& r) { return r.x0 <= x + pad_li && r.x1 >= x - pad_li; });
        };
        const Coord reach = 3 * row::site;
        bool placed = false;
        // Candidates step out from the run's centre by the manufacturing grid, first among those that join
        // li1 of the run's net, then among those that let li1 leave the row, then among all
        for (int pass = 0; pass < 3 && !placed; ++pass)
        for (Coord step = 0; step <= (pass < 2 ? reach : 4000) && !placed; step += geom::grid) {
            for (Coord sign : {1, -1}) {
                const Coord x = centre + sign * step;
                if (pass == 0 && !joins(x)) continue;
                if (pass == 1 && !leaves_row(x)) continue;
                if (x - pad_li < row::side_li1 || (width > 0 && x + pad_li > width - row::side_li1)) continue;
                // The bar stays clear of every other run's gates, which reach the contact row later
                const Coord bar_left = std::min(left, x - pad_poly), bar_right = std::max(right, x + pad_poly);
                if (std::any_of(gates.begin(), gates.end(), [&](const Entry& e) {
                        return e.net != run.net && e.gate.x0 < bar_right + rule::poly_2 && e.gate.x1 > bar_left - rule::poly_2;
                    }))
                    continue;
                Cell shapes;
                shapes.name = cell.name;
                gate_contact(shapes, run.net, x);
                shapes.add(Layer::poly, {bar_left, bar_bottom, bar_right, bar_top}, run.net);
                // Each gate reaches the bar from the end of its cap, without coming nearer its diffusion
                for (const auto& g : run.gates) {
                    if (g.y1 < bar_bottom) shapes.add(Layer::poly, {g.x0, g.y1, g.x1, bar_bottom}, run.net);
                    if (g.y0 > bar_top) shapes.add(Layer::poly, {g.x0, bar_top, g.x1, g.y0}, run.net);
                }
                if (!clear.fits(shapes, run.net)) continue;
                append(cell, shapes);
                clear.refresh();
                run.contact_x = x;
                placed = true;
                break;
            }
        }
        if (!placed) {
            std::string where;
            for (const auto& g : run.gates) where += " " + geom::to_string(g);
            throw std::runtime_error(cell.name + ": no room for a gate contact of " + run.net + " on gates" + where);
        }
    }
    runs.erase(std::remove_if(runs.begin(), runs.end(), [&](const GateRun& run) { return left_out.count(run.net) > 0; }),
               runs.end());
    return runs;
}

// PINS
void Router::add_strap(const Strip& strip, std::size_t terminal) {
    const std::string& net = strip.spec.terminals.at(terminal).net;
    if (strip.straps.at(terminal).empty()) throw std::logic_error("no strap to route on " + net);
    if (!nets_.count(net)) order_.push_back(net);
    nets_[net].push_back({Kind::strap, strip.terminal_x[terminal], strip.straps[terminal], strip.spec.polarity});
}

void Router::add_contact(const std::string& net, Coord x) {
    if (!nets_.count(net)) order_.push_back(net);
    nets_[net].push_back({Kind::contact, x, {}, Polarity::n});
}

void Router::add_stub(const std::string& net, Coord x) {
    if (!nets_.count(net)) order_.push_back(net);
    nets_[net].push_back({Kind::stub, x, {}, Polarity::n});
}

void Router::add_point(const std::string& net, Coord x, Coord track) {
    if (!nets_.count(net)) order_.push_back(net);
    nets_[net].push_back({Kind::point, x, {x, track, x, track}, Polarity::n});
}

void Router::add_column(const std::string& net, const Rect& li, Polarity row) {
    if (!nets_.count(net)) order_.push_back(net);
    nets_[net].push_back({Kind::strap, li.center_x(), li, row});
}

bool Router::bridge(const Strip& n, std::size_t n_terminal, const Strip& p, std::size_t p_terminal) {
    const std::string& net = n.spec.terminals.at(n_terminal).net;
    if (p.spec.terminals.at(p_terminal).net != net) throw std::logic_error("a bridge joins two straps of one net");
    const Rect& low = n.straps.at(n_terminal);
    const Rect& high = p.straps.at(p_terminal);
    const Coord x0 = std::max(low.x0, high.x0), x1 = std::min(low.x1, high.x1);
    Cell column;
    if (x1 - x0 >= rule::li_1) {
        column.add(Layer::li1, {x0, low.y0, x1, high.y1}, net);
    } else {
        // Straps that do not line up meet in a jog along the contact row
        column.add(Layer::li1, {low.x0, low.y0, low.x1, row::gate_contact_top}, net);
        column.add(Layer::li1, {high.x0, row::gate_contact_bottom, high.x1, high.y1}, net);
        column.add(Layer::li1, {std::min(low.x0, high.x0), row::gate_contact_bottom, std::max(low.x1, high.x1),
                                row::gate_contact_top}, net);
    }
    if (!Clearance(cell_).fits(column, net)) return false;
    append(cell_, column);
    return true;
}

void Router::add_strips(const std::vector<const Strip*>& strips) {
    for (const Strip* strip : strips) {
        const std::string rail = strip->spec.polarity == Polarity::n ? "VSS" : "VDD";
        for (std::size_t t = 0; t < strip->spec.terminals.size(); ++t) {
            if (strip->spec.terminals[t].contacted && strip->spec.terminals[t].net != rail) add_strap(*strip, t);
        }
    }
}

void Router::add_runs(const std::vector<GateRun>& runs) {
    for (const auto& run : runs) add_contact(run.net, run.contact_x);
}

std::vector<std::vector<Router::Pin>> Router::joined(const std::string& net) const {
    std::vector<Rect> li;
    for (const auto& shape : cell_.shapes)
        if (shape.layer == Layer::li1 && shape.net == net) li.push_back(shape.rect);
    std::vector<std::size_t> parent(li.size());
    for (std::size_t i = 0; i < li.size(); ++i) parent[i] = i;
    std::function<std::size_t(std::size_t)> root = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    auto touch = [](const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; };
    for (std::size_t i = 0; i < li.size(); ++i)
        for (std::size_t j = i + 1; j < li.size(); ++j)
            if (touch(li[i], li[j])) parent[root(i)] = root(j);

    std::vector<std::vector<Pin>> groups;
    std::map<std::size_t, std::size_t> group_of;
    const Coord pad = rule::licon_1 / 2 + rule::li_5;
    for (const auto& pin : nets_.at(net)) {
        Rect seed;
        if (pin.kind == Kind::strap) seed = pin.strap;
        else if (pin.kind == Kind::contact) seed = {pin.x - pad, row::gate_contact_bottom, pin.x + pad, row::gate_contact_top};
        auto found = std::find_if(li.begin(), li.end(), [&](const Rect& r) { return !seed.empty() && touch(r, seed); });
        if (found == li.end()) {
            groups.push_back({pin});
            continue;
        }
        const std::size_t component = root(static_cast<std::size_t>(found - li.begin()));
        if (!group_of.count(component)) {
            group_of[component] = groups.size();
            groups.push_back({});
        }
        groups[group_of[component]].push_back(pin);
    }
    return groups;
}

// Ways for one pin onto a track, each with the shapes it needs
std::vector<Router::Access> Router::accesses(const std::string& net, const Pin& pin, const Clearance& clear) const {
    std::vector<Access> out;
    const Coord half = rule::mcon_1 / 2;
    const auto& all = tracks();
    for (int t = 0; t < static_cast<int>(all.size()); ++t) {
        const Coord track = all[t];
        Access access{t, pin.x, {}};
        if (pin.kind == Kind::strap) {
            const bool n = pin.row == Polarity::n;
            if (n ? !in_n_row(track) : !in_p_row(track)) continue;
            Rect strap = pin.strap;
            strap.y0 = std::min(strap.y0, track - half);
            strap.y1 = std::max(strap.y1, track + half);
            access.shapes.add(Layer::li1, strap, net);
            track_mcon(access.shapes, net, pin.x, track);
        } else if (pin.kind == Kind::contact) {
            if (track != row::gate_contact_y) {
                const Coord y0 = in_n_row(track) ? track - half : row::gate_contact_bottom;
                const Coord y1 = in_n_row(track) ? row::gate_contact_top : track + half;
                access.shapes.add(Layer::li1, {pin.x - rule::li_1 / 2, y0, pin.x + rule::li_1 / 2, y1}, net);
            }
            track_mcon(access.shapes, net, pin.x, track);
        } else if (pin.kind == Kind::point) {
            if (track != pin.strap.y0) continue;
        } else {
            stub_via(access.shapes, net, pin.x, track);
        }
        if (clear.fits(access.shapes, net)) out.push_back(std::move(access));
    }
    return out;
}

// MAZE
namespace {

struct Grid {
    std::vector<Coord> columns;
    int index(Coord x) const {
        return static_cast<int>(std::lower_bound(columns.begin(), columns.end(), x) - columns.begin());
    }
};

// Node: column, track, layer (0 met1, 1 met2)
struct Node {
    int column;
    int track;
    int layer;
};

}  // namespace

namespace {

// Two shapes of one net closer than the layer's spacing, and not touching, break the rule as two nets
// would; the gap between them is filled so that they merge. The fill lies between two shapes that
// already keep their spacing to every other net.
void heal(Cell& cell) {
    for (Layer layer : {Layer::li1, Layer::met1, Layer::met2}) {
        const Coord space = spacing_of(layer);
        bool changed = true;
        for (int round = 0; round < 4 && changed; ++round) {
            changed = false;
            std::map<std::string, std::vector<Rect>> by_net;
            for (const auto& shape : cell.shapes)
                if (shape.layer == layer && !shape.net.empty()) by_net[shape.net].push_back(shape.rect);
            std::vector<Shape> fills;
            for (const auto& [net, rects] : by_net)
                for (std::size_t i = 0; i < rects.size(); ++i)
                    for (std::size_t j = i + 1; j < rects.size(); ++j) {
                        const Rect& a = rects[i];
                        const Rect& b = rects[j];
                        const Coord gap_x = std::max(a.x0 - b.x1, b.x0 - a.x1);
                        const Coord gap_y = std::max(a.y0 - b.y1, b.y0 - a.y1);
                        if (gap_x <= 0 && gap_y > 0 && gap_y < space)
                            fills.push_back({layer, {std::max(a.x0, b.x0), std::min(a.y1, b.y1), std::min(a.x1, b.x1), std::max(a.y0, b.y0)}, net});
                        else if (gap_y <= 0 && gap_x > 0 && gap_x < space)
                            fills.push_back({layer, {std::min(a.x1, b.x1), std::max(a.y0, b.y0), std::max(a.x0, b.x0), std::min(a.y1, b.y1)}, net});
                    }
            for (auto& fill : fills)
                if (!fill.rect.empty()) {
                    cell.shapes.push_back(fill);
                    changed = true;
                }
        }
    }
}

// Each net's conductors on a layer become the rectangles of their union, so that the guard and the
// views see a few hundred shapes rather than one for every step of every path. Cuts stay as drawn,
// each once.
void compact(Cell& cell) {
    std::map<std::pair<Layer, std::string>, std::vector<Rect>> conductors;
    std::set<std::tuple<Layer, Coord, Coord, Coord, Coord, std::string>> seen;
    std::vector<Shape> kept;
    for (const auto& shape : cell.shapes) {
        const bool conductor = shape.layer == Layer::li1 || shape.layer == Layer::met1 || shape.layer == Layer::met2;
        const Rect& r = shape.rect;
        if (conductor && !shape.net.empty())
            conductors[{shape.layer, shape.net}].push_back(r);
        else if (seen.insert({shape.layer, r.x0, r.y0, r.x1, r.y1, shape.net}).second)
            kept.push_back(shape);
    }
    // A hole that a net's wires enclose, with nothing of another net inside, is filled: such rings are
    // never meant, and a small one breaks met1.7 or met2.7
    for (const auto& [key, rects] : conductors) {
        geom::Region region(rects);
        const Rect outline = region.extent();
        for (const auto& hole : (geom::Region({outline}) - region).pieces()) {
            const Rect box = geom::Region(hole).extent();
            if (box.x0 == outline.x0 || box.y0 == outline.y0 || box.x1 == outline.x1 || box.y1 == outline.y1) continue;
            const bool foreign = std::any_of(conductors.begin(), conductors.end(), [&](const auto& other) {
                if (other.first.first != key.first || other.first.second == key.second) return false;
                return std::any_of(other.second.begin(), other.second.end(), [&](const Rect& r) {
                    return r.x0 < box.x1 && box.x0 < r.x1 && r.y0 < box.y1 && box.y0 < r.y1;
                });
            });
            if (!foreign)
                for (const auto& r : hole) region.add(r);
        }
        for (const auto& r : region.rectangles()) kept.push_back({key.first, r, key.second});
    }
    cell.shapes = std::move(kept);
}

}  // namespace

bool Router::route_net(const std::string& net, const std::vector<std::vector<Pin>>& groups, Clearance& clear,
                       const Clearance& others, Cell& drawn) {
    const auto& all = tracks();
    const int track_count = static_cast<int>(all.size());

    // Columns every quarter site, and at every pin of the net
    Grid grid;
    for (Coord x = row::site / 2; x + row::site / 2 <= width_; x += row::site / 4) grid.columns.push_back(x);
    for (const auto& group : groups)
        for (const auto& pin : group) grid.columns.push_back(pin.x);
    std::sort(grid.columns.begin(), grid.columns.end());
    grid.columns.erase(std::unique(grid.columns.begin(), grid.columns.end()), grid.columns.end());
    const int column_count = static_cast<int>(grid.columns.size());
    auto id = [&](int c, int t, int l) { return (c * track_count + t) * 2 + l; };
    auto node_of = [&](int n) { return Node{n / 2 / track_count, (n / 2) % track_count, n % 2}; };
    const int node_count = column_count * track_count * 2;

    // Shapes of one step between neighbouring nodes
    auto step_shapes = [&](const Node& a, const Node& b, Cell& out) {
        if (a.layer != b.layer) {
            jump_via(out, net, grid.columns[a.column], all[a.track]);
        } else if (a.layer == 0 && a.track != b.track) {
            const Coord x = grid.columns[a.column];
            out.add(Layer::met1, {x - rule::met1_1 / 2, std::min(all[a.track], all[b.track]) - rule::met1_1 / 2, x + rule::met1_1 / 2,
                                  std::max(all[a.track], all[b.track]) + rule::met1_1 / 2},
                    net);
        } else if (a.layer == 0) {
            track_wire(out, net, all[a.track], grid.columns[a.column], grid.columns[b.column]);
        } else if (a.track == b.track) {
            wire(out, Layer::met2, net, std::min(grid.columns[a.column], grid.columns[b.column]), all[a.track],
                 std::max(grid.columns[a.column], grid.columns[b.column]), all[a.track], rule::met2_1);
        } else {
            const Coord x = grid.columns[a.column];
            out.add(Layer::met2, {x - rule::met2_1 / 2, std::min(all[a.track], all[b.track]), x + rule::met2_1 / 2,
                                  std::max(all[a.track], all[b.track])},
                    net);
        }
    };
    // Wires on met2 also keep their spacing from the VMID stub, VMID's own included, so that the stub
    // stays a bare pin and the slice tiler can line it up with its neighbours
    const Coord stub_clear = row::vmid_x + rule::met2_1 / 2 + rule::met2_2;
    auto legal = [&](const Cell& shapes) {
        for (const auto& shape : shapes.shapes)
            if (shape.layer == Layer::met2 && (shape.rect.y0 < row::vmid_bottom || shape.rect.y1 > row::vmid_top ||
                                               shape.rect.x0 < stub_clear || shape.rect.x1 > width_ - row::side_met1))
                return false;
        return clear.fits(shapes, net);
    };
    // Sharing room with other nets is allowed at a price that grows with each pass and with the node's
    // history of being shared
    auto shared = [&](const Cell& shapes, const std::vector<Node>& nodes) {
        Coord past = 0;
        for (const auto& node : nodes) {
            auto found = history_.find({grid.columns[node.column], node.track, node.layer});
            if (found != history_.end()) past += found->second;
        }
        const auto crossed = others.clashes(shapes, net);
        const double now = crossed.empty() ? 0.0 : present_ * static_cast<double>(crossed.size());
        // The price stops growing well short of the integer range, where a path's sum of prices would wrap
        const double price = static_cast<double>(row::site) * (static_cast<double>(past) + now * (1 + past));
        return static_cast<Coord>(std::min(price, highest_price));
    };
    auto remember = [&](const Cell& shapes, const std::vector<Node>& nodes) {
        if (others.clashes(shapes, net).empty()) return;
        for (const auto& node : nodes) ++history_[{grid.columns[node.column], node.track, node.layer}];
    };

    // Every access of a group of pins that li1 already joins, each at its own pin's column
    auto group_accesses = [&](const std::vector<Pin>& group) {
        std::vector<Access> out;
        for (const auto& pin : group)
            for (auto& access : accesses(net, pin, clear)) out.push_back(std::move(access));
        return out;
    };
    auto node_at = [&](const Access& access) { return id(grid.index(access.x), access.track, 0); };

    // The tree grows from the first group, whose access is drawn only once a path leaves it; each later
    // group joins the tree by the cheapest legal path
    std::vector<char> in_tree(node_count, 0);
    const auto first = group_accesses(groups.front());
    if (first.empty()) return false;
    std::vector<int> source_access(node_count, -1);
    for (std::size_t a = 0; a < first.size(); ++a) source_access[node_at(first[a])] = static_cast<int>(a);
    bool started = false;

    // A group whose strap li1 of the tree already meets, or meets once lengthened straight up or down,
    // is joined there. A drop from a gate contact that ends just under a crossing is such a case, where
    // an mcon on the crossing would sit too close to the drop's own.
    auto met_by_tree = [&](const std::vector<Pin>& group) {
        for (const auto& pin : group) {
            if (pin.kind != Kind::strap) continue;
            for (const auto& shape : drawn.shapes) {
                if (shape.layer != Layer::li1) continue;
                if (shape.rect.touches(pin.strap)) return true;
                if (shape.rect.x1 <= pin.strap.x0 || shape.rect.x0 >= pin.strap.x1) continue;
                Cell reach;
                reach.add(Layer::li1, {pin.strap.x0, std::min(pin.strap.y0, shape.rect.y1), pin.strap.x1, std::max(pin.strap.y1, shape.rect.y0)},
                          net);
                if (!clear.fits(reach, net)) continue;
                append(cell_, reach);
                append(drawn, reach);
                clear.refresh();
                return true;
            }
        }
        return false;
    };

    for (std::size_t p = 1; p < groups.size(); ++p) {
        if (started && met_by_tree(groups[p])) continue;
        auto targets = group_accesses(groups[p]);
        if (targets.empty()) return false;
        std::vector<int> target_access(node_count, -1);
        for (std::size_t a = 0; a < targets.size(); ++a) target_access[node_at(targets[a])] = static_cast<int>(a);

        // A wire of the net that already passes over the pin takes its access directly
        auto passing = std::find_if(targets.begin(), targets.end(), [&](const Access& a) { return in_tree[node_at(a)] != 0; });
        if (started && passing != targets.end()) {
            remember(passing->shapes, {node_of(node_at(*passing))});
            append(cell_, passing->shapes);
            append(drawn, passing->shapes);
            clear.refresh();
            continue;
        }

        // Dijkstra from every node of the tree, or from the first pin's accesses at their own price. A
        // target's access is priced on arrival, so the search runs on until nothing cheaper is left.
        std::vector<Coord> cost(node_count, -1);
        std::vector<int> from(node_count, -1);
        using Item = std::pair<Coord, int>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (int n = 0; n < node_count; ++n) {
            if (started ? in_tree[n] == 0 : source_access[n] < 0) continue;
            cost[n] = started ? 0 : shared(first[source_access[n]].shapes, {node_of(n)});
            queue.push({cost[n], n});
        }
        int reached = -1;
        Coord best = -1;
        while (!queue.empty()) {
            auto [c, n] = queue.top();
            queue.pop();
            if (c != cost[n]) continue;
            if (best >= 0 && c >= best) break;
            if (target_access[n] >= 0 && !in_tree[n]) {
                const Coord total = c + shared(targets[target_access[n]].shapes, {node_of(n)});
                if (best < 0 || total < best) {
                    best = total;
                    reached = n;
                }
            }
            const Node here = node_of(n);
            const int layer = here.layer, track = here.track, column = here.column;
            std::vector<std::pair<Node, Coord>> next;
            // met1 runs along a track or jogs to the next; met2 jumps two tracks or more, since the via pads
            // of neighbouring tracks would sit closer than met1.2
            if (layer == 0) {
                if (column > 0) next.push_back({{column - 1, track, 0}, grid.columns[column] - grid.columns[column - 1]});
                if (column + 1 < column_count) next.push_back({{column + 1, track, 0}, grid.columns[column + 1] - grid.columns[column]});
                if (track > 0) next.push_back({{column, track - 1, 0}, 2 * (all[track] - all[track - 1])});
                if (track + 1 < track_count) next.push_back({{column, track + 1, 0}, 2 * (all[track + 1] - all[track])});
                next.push_back({{column, track, 1}, 3 * row::site});
            } else {
                // met2 also runs along the tracks at met1's cost. A net that crosses a busy stretch then
                // takes met2 over it and leaves met1 to the pins there; the vias keep short nets on met1.
                if (column > 0) next.push_back({{column - 1, track, 1}, grid.columns[column] - grid.columns[column - 1]});
                if (column + 1 < column_count)
                    next.push_back({{column + 1, track, 1}, grid.columns[column + 1] - grid.columns[column]});
                for (int other = 0; other < track_count; ++other)
                    if (std::abs(other - track) >= 2) next.push_back({{column, other, 1}, 2 * std::llabs(all[other] - all[track])});
                next.push_back({{column, track, 0}, 3 * row::site});
            }
            for (const auto& [node, weight] : next) {
                const int m = id(node.column, node.track, node.layer);
                if (cost[m] >= 0 && cost[m] <= c + weight) continue;
                Cell shapes;
                step_shapes(here, node, shapes);
                if (!legal(shapes)) continue;
                const Coord price = c + weight + shared(shapes, {here, node});
                if (cost[m] >= 0 && cost[m] <= price) continue;
                cost[m] = price;
                from[m] = n;
                queue.push({price, m});
            }
        }
        if (reached < 0) return false;

        // Draw the path and the pin's access
        Cell path;
        const Access& target = targets[target_access[reached]];
        remember(target.shapes, {node_of(reached)});
        append(path, target.shapes);
        int start = reached;
        for (int n = reached; from[n] >= 0; n = from[n]) {
            const int m = from[n];
            Cell step;
            step_shapes(node_of(m), node_of(n), step);
            remember(step, {node_of(m), node_of(n)});
            append(path, step);
            in_tree[n] = 1;
            start = m;
        }
        if (!started) {
            remember(first[source_access[start]].shapes, {node_of(start)});
            append(path, first[source_access[start]].shapes);
            started = true;
        }
        in_tree[start] = 1;
        append(cell_, path);
        append(drawn, path);
        clear.refresh();
    }
    return true;
}

void Router::route() {
    // Pins that li1 already joins, through a bridge or a gate contact on a strap, form one group
    std::map<std::string, std::vector<std::vector<Pin>>> groups;
    for (const auto& name : order_) groups[name] = joined(name);

    // Nets spanning most of the cell go first, while the tracks are still open
    std::vector<std::string> order;
    for (const auto& name : order_)
        if (groups[name].size() > 1) order.push_back(name);
    auto span = [&](const std::string& name) {
        Coord low = nets_[name].front().x, high = low;
        for (const auto& pin : nets_[name]) {
            low = std::min(low, pin.x);
            high = std::max(high, pin.x);
        }
        return high - low;
    };
    std::stable_sort(order.begin(), order.end(), [&](const std::string& a, const std::string& b) { return span(a) > span(b); });

    // NEGOTIATION: every pass routes each net again with the others' wires as a cost rather than an
    // obstacle. Sharing costs more with each pass and where nets were shared before, so that nets spread
    // out until none shares room with another. The number of passes is bounded.
    const std::vector<Shape> base = cell_.shapes;
    std::map<std::string, Cell> routed;
    history_.clear();
    present_ = 0.5;
    for (int pass = 0; pass < route_passes; ++pass) {
        for (const auto& net : order) {
            routed.erase(net);
            Cell others;
            for (const auto& [name, shapes] : routed) append(others, shapes);
            cell_.shapes = base;
            Clearance hard(cell_);
            Clearance soft(others);
            Cell drawn;
            if (!route_net(net, groups[net], hard, soft, drawn)) {
                cell_.shapes = base;
                throw std::runtime_error(cell_.name + ": no way to route " + net + " past the devices and contacts");
            }
            routed[net] = std::move(drawn);
        }

        // Done once no net shares room with another
        std::vector<std::string> sharing;
        for (const auto& [name, shapes] : routed) {
            Cell others;
            for (const auto& [other, wires] : routed)
                if (other != name) append(others, wires);
            if (!Clearance(others).clashes(shapes, name).empty()) sharing.push_back(name);
        }
        cell_.shapes = base;
        for (const auto& [name, shapes] : routed) append(cell_, shapes);
        if (sharing.empty()) {
            compact(cell_);
            heal(cell_);
            compact(cell_);
            return;
        }
        present_ *= 1.5;
        if (pass + 1 == route_passes) {
            std::string names;
            for (const auto& name : sharing) names += " " + name;
            cell_.shapes = base;
            throw std::runtime_error(cell_.name + ": after " + std::to_string(route_passes) +
                                     " passes these nets still share room:" + names);
        }
    }
}

}  // namespace optern::layout
