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
    void single_finger(const io::Device& device) const;
    // Fingers of the device between two nets on a gate, whichever of the two is its drain
    int fingers(const std::string& terminal, const std::string& gate, const std::string& other) const;
    // A strip through the schematic: the gate between two terminals takes one finger of the one device
    // that the schematic puts there, and the strip takes its width and flavour from those devices
    layout::StripSpec strip(layout::Polarity polarity, const std::vector<layout::Terminal>& terminals,
                            const std::vector<std::string>& gates);
    layout::Flavour flavour(const io::Device& device) const;
    void same_flavour(const std::vector<const io::Device*>& devices, const std::string& where) const;
    // Every device of the schematic must have been taken
    void all_taken() const;

private:
    const io::Subcircuit& schematic_;
    std::set<std::string> taken_;
    std::map<std::string, int> fingers_;
};

// A gate contact in the contact row at x, with a poly bar that reaches every gate listed
void band_contact(layout::Cell& cell, const std::string& net, Coord x, const std::vector<geom::Rect>& gates);

// li1 from a gate contact's pad at x down or up to an mcon on a met1 track
void li_drop(layout::Cell& cell, const std::string& net, Coord x, Coord track);

// met1 from an mcon on a gate contact's pad at x to a track
void band_mcon_to_track(layout::Cell& cell, const std::string& net, Coord x, Coord track);

// Lengthens a terminal's li1 strap so that it holds an mcon on a track
void extend_strap(layout::Cell& cell, const layout::Strip& strip, std::size_t terminal, Coord track);

struct Inverter {
    layout::Strip n;
    layout::Strip p;
    Coord right = 0;
    Coord out_x = 0;
    geom::Rect out_column;
};

// An n and a p device on one gate net, rails on the left, the output li1 column on the right
Inverter stacked_inverter(layout::Cell& cell, Coord x0, const Parts& parts, const io::Device& n, const io::Device& p,
                          const std::string& in, const std::string& out);

// The fingers of one device: source, gate, drain, gate, source, ...
layout::StripSpec fingers(layout::Polarity polarity, layout::Flavour flavour, Coord x0, const io::Device& device,
                          const std::string& source, const std::string& drain, const std::string& gate);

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

// One input's NTI and PTI, each pair stacked on its own columns; returns the next free column
int plan_decoder(layout::ColumnPlan& plan, Parts& parts, const std::string& input, int column);

// Gate contacts, output bridges and routing of a column-planned cell, then its markers, frame and pins.
// The planned strips are routed; the fixed ones are wired already and take part in markers only; exits
// are mcons on met1 tracks that the router must reach. Inputs are pinned on their gate contact.
void finish_cell(layout::Cell& cell, int sites, std::vector<layout::Strip>& strips,
                 const std::vector<const layout::Strip*>& fixed,
                 const std::vector<std::pair<std::string, geom::Point>>& exits, const std::vector<std::string>& inputs,
                 const std::vector<layout::Pin>& outputs);

// lvtn over the low-threshold gates; hvtp over the p row except around them, flush to both sides
void draw_markers(layout::Cell& cell, Coord width, const std::vector<geom::Rect>& lvt_gates,
                  const std::vector<geom::Rect>& hvt_gates, const std::vector<geom::Rect>& other_gates);

}  // namespace optern::cells
