#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "layout/cell.hpp"
#include "tech/rules.hpp"

namespace optern::layout::row {

using geom::Coord;
namespace rule = tech::rule;

// SITE AND RAILS
inline constexpr Coord site = 460;
inline constexpr Coord height = 2720;
inline constexpr Coord rail_width = 480;
inline constexpr Coord rail_li_half = rule::li_1 / 2;

// WELLS AND IMPLANTS, as the kit's hd cells draw them
inline constexpr Coord nwell_bottom = 1305;
inline constexpr Coord nwell_top = 2910;
inline constexpr Coord well_overhang = 190;
inline constexpr Coord nsdm_bottom = -190;
inline constexpr Coord nsdm_top = 1015;
inline constexpr Coord psdm_bottom = 1355;
inline constexpr Coord psdm_top = 2910;
inline constexpr Coord hvtp_side_bottom = 1250;

// DEVICE ROWS
inline constexpr Coord n_bottom = 235;
inline constexpr Coord n_top = 885;
inline constexpr Coord p_top = 2485;
inline constexpr Coord p_bottom = nwell_bottom + rule::difftap_8;
inline constexpr Coord gate_contact_bottom = n_top + rule::licon_14;
inline constexpr Coord gate_contact_top = gate_contact_bottom + rule::licon_1;
inline constexpr Coord npc_bottom = gate_contact_bottom - rule::cif_npc_grow;
inline constexpr Coord npc_top = gate_contact_top + rule::cif_npc_grow;

// Low-threshold devices keep away from the row's edges. lvtn stays half a bridge inside the bottom edge
// so that a mirrored copy below keeps lvtn.2. At the top, hvtp runs along the whole edge, as wide as
// hvtp.1 asks, so a p gate stays a bridge and the lvtn enclosure below it; that also keeps lvtn.9 from
// the hvt pfets of a mirrored row above, which reach as close to the shared rail as this row's own.
inline constexpr Coord lvt_n_bottom = rule::cif_lvtn_bridge / 2 + rule::cif_lvtn_grow;
inline constexpr Coord lvt_p_top = height - rule::cif_hvtp_bridge - rule::cif_lvtn_grow;
static_assert(height + (height - p_top) - lvt_p_top >= rule::lvtn_9, "lvtn.9 across the VDD rail");

// Lowest and highest edge of an li1 strap that must stay clear of the li1 rails
inline constexpr Coord strap_bottom = rail_li_half + rule::li_3;
inline constexpr Coord strap_top = height - rail_li_half - rule::li_3;

// MET1 TRACKS inside a cell: two over the n row, three over the p row on the kit's 0.34 um pitch,
// and one along the gate contact row. Each keeps met1.2 from the pads of contacts on its neighbours.
// The lower n track sits high enough for a via's met2 pad to clear the VSS rail's via stacks.
inline constexpr Coord track_n1 = 510;
inline constexpr Coord track_n2 = 835;
inline constexpr Coord track_p1 = 1530;
inline constexpr Coord track_p2 = 1870;
inline constexpr Coord track_p3 = 2210;
inline constexpr Coord gate_contact_y = (gate_contact_bottom + gate_contact_top) / 2;

// VMID STUB on the first met2 track, stopping a rail's half width plus met2 spacing short of each rail centre
inline constexpr Coord vmid_x = site / 2;
inline constexpr Coord vmid_bottom = rail_width / 2 + rule::met2_2;
inline constexpr Coord vmid_top = height - vmid_bottom;

// SIDE SETBACKS, so that a copy of the cell or a kit cell may abut on either side
inline constexpr Coord neighbour_device_inset = 340;
inline constexpr Coord side_diff = rule::difftap_3 / 2;
inline constexpr Coord side_poly = rule::poly_2 / 2;
inline constexpr Coord side_li1 = rule::li_3 / 2;
inline constexpr Coord side_met1 = rule::met1_2 / 2;
inline constexpr Coord side_lvt_gate = rule::lvtn_9 - neighbour_device_inset;

static_assert(p_bottom == 1485, "p devices must line up with the kit's hd cells");
static_assert(p_bottom - gate_contact_top >= rule::licon_9_plus_psdm_5a, "gate contacts too close to p diffusion");
static_assert(nwell_bottom - n_top >= rule::difftap_9, "n diffusion too close to the nwell");
static_assert(vmid_bottom == 380 && vmid_top == 2340, "VMID stub extent");

// CROSSINGS between the halves of a two-row cell: li1 from each half's p row, under the shared VDD
// rail, where the li1 rail leaves a gap. met2 never crosses a rail, because pdngen may drop a
// via stack with met2 and met3 pads anywhere along it.
struct Crossing {
    std::string net;
    Coord x = 0;
    // Whether the column runs on down over the contact row to an n strap of its net right below it
    bool to_n_row = false;
};
inline constexpr Coord crossing_bottom = track_p3 - rule::mcon_1 / 2;
inline constexpr Coord crossing_gap = rule::li_1 / 2 + rule::li_3;
// Nearest a crossing comes to a side, where a kit cell's li1 rail runs up to the boundary
inline constexpr Coord crossing_side = rule::li_1 / 2 + rule::li_3;

// The crossing's li1 in one half, from the rail down to the top track; returns it
geom::Rect draw_crossing(Cell& cell, const std::string& net, Coord x);

// Draws rails, wells, implants, boundary, the VMID stub and the supply pins, after the signal pins. The
// li1 VDD rail leaves a gap around each crossing.
void draw_frame(Cell& cell, int sites, bool ternary, const std::vector<Coord>& crossings = {});

// TWO-ROW CELLS on the unithddbl site: a lower half and an upper half, each drawn in single-row
// coordinates and the upper one mirrored about the shared VDD rail
inline constexpr Coord double_height = 2 * height;

Cell stack_halves(const Cell& lower, const Cell& upper);

}  // namespace optern::layout::row
