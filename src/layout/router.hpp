#pragma once

#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "geom/geom.hpp"
#include "layout/cell.hpp"
#include "layout/devices.hpp"

namespace optern::layout {

// Spacing of a candidate shape to every shape of another net already drawn on its layer. Shapes of the
// same net merge, so only other nets are held to the layer's spacing rule. Shapes are kept in buckets
// along x so that a check looks only at its neighbourhood.
class Clearance {
public:
    explicit Clearance(const Cell& cell);
    bool fits(tech::Layer layer, const geom::Rect& rect, const std::string& net) const;
    bool fits(const Cell& extra, const std::string& net) const;
    // Nets other than this one whose shapes come too near any of the extra shapes
    std::vector<std::string> clashes(const Cell& extra, const std::string& net) const;
    // Follows shapes appended to the cell since the last call, or rebuilds after shapes were removed
    void refresh();

private:
    const Cell& cell_;
    std::size_t indexed_ = 0;
    std::map<long long, std::vector<std::size_t>> buckets_;
};

// A run of gates on one net that share one gate contact and one poly bar in the gate contact row
struct GateRun {
    std::string net;
    std::vector<geom::Rect> gates;
    geom::Coord contact_x = 0;
};

// Groups every gate of the strips into runs of one net, left to right, and places each run's gate
// contact as near its gates as the poly, licon and li1 already drawn allow. Runs of the nets to leave
// out get no contact and are not returned. Throws when two runs of different nets overlap in x, which
// no single contact row can serve.
std::vector<GateRun> place_gate_contacts(Cell& cell, const std::vector<const Strip*>& strips,
                                         const std::set<std::string>& left_out = {});

// Passes of the negotiation before a cell is given up
inline constexpr int route_passes = 100;

// Routes nets over a grid of met1 tracks and met2 columns, reaching pins through li1 straps, li1
// drops from gate contacts, and mcons. Each net grows from one pin to the next by the cheapest path.
// Nets may share room while they negotiate, at a price that rises with every pass, until no two do.
class Router {
public:
    explicit Router(Cell& cell, geom::Coord width) : cell_(cell), width_(width) {}

    void add_strap(const Strip& strip, std::size_t terminal);
    void add_contact(const std::string& net, geom::Coord x);
    // A met2 line of the net at x, such as the VMID stub, reached by a via at a track
    void add_stub(const std::string& net, geom::Coord x);
    // An mcon already drawn on a met1 track at x
    void add_point(const std::string& net, geom::Coord x, geom::Coord track);
    // li1 of the net already drawn into a row, reached as a strap is
    void add_column(const std::string& net, const geom::Rect& li, Polarity row);
    // Joins an n strap and a p strap of one net by li1 through the gate contact row, straight where the
    // straps overlap in x and with a jog where they do not, if nothing of another net is near
    bool bridge(const Strip& n, std::size_t n_terminal, const Strip& p, std::size_t p_terminal);
    // Every strap of the strips whose net is not a rail, and every gate run
    void add_strips(const std::vector<const Strip*>& strips);
    void add_runs(const std::vector<GateRun>& runs);

    void route();

private:
    enum class Kind { strap, contact, stub, point };
    struct Pin {
        Kind kind;
        geom::Coord x = 0;
        geom::Rect strap;
        Polarity row = Polarity::n;
    };
    struct Access {
        int track = 0;
        geom::Coord x = 0;
        Cell shapes;
    };

    std::vector<Access> accesses(const std::string& net, const Pin& pin, const Clearance& clear) const;
    // The net's pins in groups that li1 already joins
    std::vector<std::vector<Pin>> joined(const std::string& net) const;
    // Routes one net, group to group, into shapes past the fixed shapes in clear; sharing room with the
    // wires in others is allowed at a price
    bool route_net(const std::string& net, const std::vector<std::vector<Pin>>& groups, Clearance& clear,
                   const Clearance& others, Cell& drawn);
    // Times a node, by x, track and layer, was shared by two nets; each makes sharing it dearer
    std::map<std::tuple<geom::Coord, int, int>, int> history_;
    double present_ = 1;

    Cell& cell_;
    geom::Coord width_;
    std::map<std::string, std::vector<Pin>> nets_;
    std::vector<std::string> order_;
};

}  // namespace optern::layout
