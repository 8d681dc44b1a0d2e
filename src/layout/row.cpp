#include "layout/row.hpp"

namespace optern::layout::row {

using tech::Layer;

void draw_frame(Cell& cell, int sites, bool ternary) {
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
    cell.add(Layer::li1, {0, height - rail_li_half, width, height + rail_li_half}, "VDD");
    for (int s = 0; s < sites; ++s) {
        const Coord x = s * site + site / 2;
        cell.add(Layer::mcon, geom::centered(x, 0, rule::mcon_1, rule::mcon_1), "VSS");
        cell.add(Layer::mcon, geom::centered(x, height, rule::mcon_1, rule::mcon_1), "VDD");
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

}  // namespace optern::layout::row
