#include "layout/row.hpp"

#include <algorithm>
#include <stdexcept>

#include "layout/wiring.hpp"

namespace optern::layout::row {

using tech::Layer;

geom::Rect draw_crossing(Cell& cell, const std::string& net, Coord x) {
    const Coord half = rule::li_1 / 2;
    const geom::Rect column{x - half, crossing_bottom, x + half, height};
    cell.add(Layer::li1, column, net);
    return column;
}

void draw_frame(Cell& cell, int sites, bool ternary, const std::vector<Coord>& crossings) {
    const Coord width = sites * site;
    cell.width = width;
    cell.height = height;

    // BOUNDARY
    cell.add(Layer::pr_boundary, {0, 0, width, height});
    cell.add(Layer::areaid_sc, {0, 0, width, height});

    // RAILS
    const geom::Rect vss_rail{0, -rail_width / 2, width, rail_width / 2};
    const geom::Rect vdd_rail{0, height - rail_width / 2, width, height + rail_width / 2};
    cell.add(Layer::met1, vss_rail, "VSS");
    cell.add(Layer::met1, vdd_rail, "VDD");
    cell.add(Layer::li1, {0, -rail_li_half, width, rail_li_half}, "VSS");

    // The li1 VDD rail in pieces between the crossings, each piece with its own mcons
    std::vector<Coord> gaps = crossings;
    std::sort(gaps.begin(), gaps.end());
    std::vector<std::pair<Coord, Coord>> pieces;
    Coord start = 0;
    for (Coord x : gaps) {
        if (x - crossing_gap > start) pieces.push_back({start, x - crossing_gap});
        start = std::max(start, x + crossing_gap);
    }
    if (start < width) pieces.push_back({start, width});
    // A piece narrower than li.1 between two close crossings is left out, and their gaps merge
    pieces.erase(std::remove_if(pieces.begin(), pieces.end(), [](const auto& piece) { return piece.second - piece.first < rule::li_1; }),
                 pieces.end());
    for (const auto& [x0, x1] : pieces) cell.add(Layer::li1, {x0, height - rail_li_half, x1, height + rail_li_half}, "VDD");
    for (int s = 0; s < sites; ++s) {
        const Coord x = s * site + site / 2;
        cell.add(Layer::mcon, geom::centered(x, 0, rule::mcon_1, rule::mcon_1), "VSS");
        const bool on_li = std::any_of(pieces.begin(), pieces.end(), [&](const auto& piece) {
            return piece.first <= x - rule::mcon_1 / 2 && x + rule::mcon_1 / 2 <= piece.second;
        });
        if (on_li) cell.add(Layer::mcon, geom::centered(x, height, rule::mcon_1, rule::mcon_1), "VDD");
    }

    // WELLS AND IMPLANTS
    cell.add(Layer::nwell, {-well_overhang, nwell_bottom, width + well_overhang, nwell_top});
    cell.add(Layer::nsdm, {0, nsdm_bottom, width, nsdm_top});
    cell.add(Layer::psdm, {0, psdm_bottom, width, psdm_top});
    cell.add(Layer::npc, {0, npc_bottom, width, npc_top});

    // SUPPLY PINS
    const geom::Rect corner_pad = geom::centered(site / 2, 0, rule::li_1, rule::li_1);
    cell.pins.push_back({"VDD", PinDirection::inout, PinUse::power, {{Layer::met1, vdd_rail}}});
    cell.pins.push_back({"VSS", PinDirection::inout, PinUse::ground, {{Layer::met1, vss_rail}}});
    if (ternary) {
        const geom::Rect stub = {vmid_x - rule::met2_1 / 2, vmid_bottom, vmid_x + rule::met2_1 / 2, vmid_top};
        cell.add(Layer::met2, stub, "VMID");
        cell.pins.push_back({"VMID", PinDirection::inout, PinUse::power, {{Layer::met2, stub}}});
    }
    cell.pins.push_back({"VPB", PinDirection::inout, PinUse::power, {{Layer::nwell, corner_pad.moved(0, height)}}});
    cell.pins.push_back({"VNB", PinDirection::inout, PinUse::ground, {{std::nullopt, corner_pad}}});
}

Cell stack_halves(const Cell& lower, const Cell& upper) {
    if (lower.width != upper.width || lower.height != height || upper.height != height)
        throw std::logic_error(lower.name + ": the halves of a two-row cell differ in size");
    Cell cell;
    cell.name = lower.name;
    cell.width = lower.width;
    cell.height = double_height;
    auto flip = [](const geom::Rect& r) { return geom::Rect{r.x0, double_height - r.y1, r.x1, double_height - r.y0}; };
    auto frame = [](Layer layer) { return layer == Layer::pr_boundary || layer == Layer::areaid_sc; };

    // SHAPES, with one boundary for both halves
    cell.add(Layer::pr_boundary, cell.boundary());
    cell.add(Layer::areaid_sc, cell.boundary());
    for (const auto& shape : lower.shapes)
        if (!frame(shape.layer)) cell.shapes.push_back(shape);
    for (const auto& shape : upper.shapes)
        if (!frame(shape.layer)) cell.shapes.push_back({shape.layer, flip(shape.rect), shape.net});
    for (const auto& label : lower.labels) cell.labels.push_back(label);
    for (const auto& label : upper.labels) cell.labels.push_back({label.layer, flip(label.rect), label.text});

    // PINS: a pin of both halves takes the places of both, once each
    auto merge = [&](const Pin& pin, bool mirrored) {
        auto found = std::find_if(cell.pins.begin(), cell.pins.end(), [&](const Pin& p) { return p.name == pin.name; });
        if (found == cell.pins.end()) {
            cell.pins.push_back({pin.name, pin.direction, pin.use, {}});
            found = cell.pins.end() - 1;
        }
        for (PinPlace place : pin.places) {
            if (mirrored) place.rect = flip(place.rect);
            const bool known = std::any_of(found->places.begin(), found->places.end(), [&](const PinPlace& p) {
                return p.layer == place.layer && p.rect == place.rect;
            });
            if (!known) found->places.push_back(place);
        }
    };
    for (const auto& pin : lower.pins) merge(pin, false);
    for (const auto& pin : upper.pins) merge(pin, true);
    return cell;
}

}  // namespace optern::layout::row
