#include "cells/library.hpp"
#include "cells/parts.hpp"

namespace optern::cells {

// Y = 2 - A. From the left: the output stage beside the VMID stub, then A's decoder with the inverters of
// nti and pti.
layout::Cell sti(const io::Subcircuit& schematic) {
    Parts parts(schematic);
    layout::Cell cell;
    cell.name = schematic.name;
    layout::ColumnPlan plan;

    // OUTPUT STAGE: nti_b pulls up, pti_b pulls down, and both pass pairs conduct to VMID for A = 1
    const OutputStage stage = draw_output_stage(cell, parts, {"Y", "pti", "nti_b", "pti_b", "nti", "mid_n", "mid_p"});

    // DECODER
    plan_decoder(plan, parts, "A", "", Inverters::drawn, 0);
    parts.all_taken();

    plan.beside(stage.n);
    plan.beside(stage.p);
    auto strips = plan.draw(cell, stage.right + tech::rule::difftap_3);
    const geom::Rect y_pad{stage.out_column.x0, layout::row::gate_contact_bottom, stage.out_column.x1,
                           layout::row::gate_contact_top};
    finish_cell(cell, plan.sites(), strips, {&stage.n, &stage.p}, stage.exits, {"A"},
                {{"Y", layout::PinDirection::output, layout::PinUse::signal, {{tech::Layer::li1, y_pad}}}});
    return cell;
}

}  // namespace optern::cells
