#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "io/cdl.hpp"
#include "layout/cell.hpp"
#include "layout/columns.hpp"
#include "layout/devices.hpp"
#include "layout/router.hpp"
#include "layout/row.hpp"
#include "tech/rules.hpp"

namespace optern::cells {

using geom::Coord;
using layout::end_terminal;
using layout::inner_contacted;
using layout::inner_plain;
using layout::row::track_n1;
using layout::row::track_n2;
using layout::row::track_p1;
using layout::row::track_p2;
using layout::row::track_p3;

// Half widths of a gate contact's li1 and poly pads, and the closest pitch of two gate contacts
inline constexpr Coord pad_half_li = tech::rule::licon_1 / 2 + tech::rule::li_5;
inline constexpr Coord pad_half_poly = tech::rule::licon_1 / 2 + tech::rule::licon_8;
inline constexpr Coord contact_pitch = 2 * pad_half_li + tech::rule::li_3;

// The schematic's devices, looked up by name and checked against the nets a cell draws for them
class Parts {
public:
    explicit Parts(const io::Subcircuit& schematic) : schematic_(schematic) {}

    const io::Device& expect(const std::string& name, const std::string& drain, const std::string& gate,
                             const std::string& source);
    // A strip through the schematic: the gate between two terminals takes one finger of the one device
    // that the schematic puts there, and the strip takes its width and flavour from those devices
    layout::StripSpec strip(layout::Polarity polarity, const std::vector<layout::Terminal>& terminals,
                            const std::vector<std::string>& gates);
    layout::Flavour flavour(const io::Device& device) const;
    // Every device of the schematic must have been taken
    void all_taken() const;
    const io::Subcircuit& schematic() const { return schematic_; }

private:
    const io::Subcircuit& schematic_;
    std::set<std::string> taken_;
    std::map<std::string, int> fingers_;
};

// A gate contact in the contact row at x, with a poly bar that reaches every gate listed
void band_contact(layout::Cell& cell, const std::string& net, Coord x, const std::vector<geom::Rect>& gates);

// li1 from a gate contact's pad at x down or up to an mcon on a met1 track
void li_drop(layout::Cell& cell, const std::string& net, Coord x, Coord track);

// Lengthens a terminal's li1 strap so that it holds an mcon on a track
void extend_strap(layout::Cell& cell, const layout::Strip& strip, std::size_t terminal, Coord track);

// OUTPUT STAGE of a ternary output: a pull-up, a pull-down and two series pairs to VMID, on two strips
// that share two gate columns, with the output's terminals between them
struct OutputNets {
    std::string out;
    // Gate of the n pass device on the VMID side
    std::string vmid_n;
    // Gate of the n pass device on the output side and of the pull-up
    std::string up;
    // Gate of the pull-down and of the p pass device on the output side
    std::string down;
    // Gate of the p pass device on the VMID side
    std::string vmid_p;
    std::string mid_n;
    std::string mid_p;
};

struct OutputStage {
    layout::Strip n;
    layout::Strip p;
    // Where each gate net leaves the stage: an mcon on a met1 track
    std::vector<std::pair<std::string, geom::Point>> exits;
    geom::Rect out_column;
    Coord right = 0;
};

// Draws the stage beside the VMID stub, its gate contacts and the li1 that takes each gate net out of the
// contact row: vmid_n up to the first p track, up down to the first n track, down up to the second p
// track and vmid_p down to the second n track. The output crosses the contact row in one li1 column, and
// both VMID terminals are joined to the stub.
OutputStage draw_output_stage(layout::Cell& cell, Parts& parts, const OutputNets& nets);

// COLUMN-PLANNED CELLS

// Devices that share a run of columns, each row's in the order they are drawn
struct Stack {
    std::vector<std::string> n;
    std::vector<std::string> p;
};

// Lays each row's devices out finger by finger, sharing diffusion with the device before wherever net,
// width and flavour agree; a stack starts fresh strips. The columns of each stack follow those of the
// one before, in the order whose strips, bridges and gate contacts come out narrowest once each router
// pin is charged as width. Returns the next free column.
int plan_stacks(layout::ColumnPlan& plan, Parts& parts, const std::vector<Stack>& stacks, int column);

enum class Inverters { left_out, drawn };

// One input's decoder, an NTI and a PTI, and on request the inverters of their outputs, named and
// netted as in the schematic with the suffix appended (_A, _B, or none). The NTI and PTI draw from the
// low and high nets given, the rails unless a cell cuts them. Returns the next free column.
int plan_decoder(layout::ColumnPlan& plan, Parts& parts, const std::string& input, const std::string& suffix,
                 Inverters inverters, int column, const std::string& low = "VSS", const std::string& high = "VDD");

// Gate nets that a two-row cell carries from one half to the other in poly. Their p gates run on to the
// shared rail, where they meet the same column of the other half. Where a half gives a net no contact,
// it joins each column's n and p gates straight across the contact row instead.
struct PolyNets {
    std::set<std::string> nets;
    std::set<std::string> contacted;
    // Only gates left of this x run through; gates further right are the half's own
    geom::Coord before = 0;
};

// Gate contacts, output bridges and routing of a column-planned cell, then its markers, frame and pins.
// The planned strips are routed; the fixed ones are wired already and take part in markers only; exits
// are mcons on met1 tracks that the router must reach, and columns li1 across the contact row that it
// reaches as straps, such as an output stage's output where other devices use it. Inputs are pinned on
// their gate contact. In a half of a two-row cell, each crossing to the other half is drawn and routed to
// as well.
void finish_cell(layout::Cell& cell, int sites, std::vector<layout::Strip>& strips,
                 const std::vector<const layout::Strip*>& fixed,
                 const std::vector<std::pair<std::string, geom::Point>>& exits, const std::vector<std::string>& inputs,
                 const std::vector<layout::Pin>& outputs, const std::vector<layout::row::Crossing>& crossings = {},
                 const PolyNets& poly = {}, const std::vector<std::pair<std::string, geom::Rect>>& columns = {});

// The cell's pins in the schematic's port order; a port without a pin is an error
void order_pins(layout::Cell& cell, const io::Subcircuit& schematic);

// TWO-ROW CELLS

// Places one crossing for each net, in the order of the mean x of the net's terminals and gates in both halves,
// or of the x the cell gives for it, each as near that x as the strips of both halves and the crossings
// placed before allow. VMID crosses nearest its stubs.
std::vector<layout::row::Crossing> place_crossings(const layout::Cell& lower, const std::vector<layout::Strip>& lower_strips,
                                                   const layout::Cell& upper, const std::vector<layout::Strip>& upper_strips,
                                                   const std::vector<std::string>& nets, Coord width,
                                                   const std::map<std::string, Coord>& near = {});

// lvtn over the low-threshold gates; hvtp over the p row except around them, flush to both sides
void draw_markers(layout::Cell& cell, Coord width, const std::vector<geom::Rect>& lvt_gates,
                  const std::vector<geom::Rect>& hvt_gates, const std::vector<geom::Rect>& other_gates);

}  // namespace optern::cells
