#include "cells/library.hpp"
#include "cells/parts.hpp"

namespace optern::cells {

using layout::Polarity;

// Y = min(A, B). Binary gates first form zero (Y = 0) and two (Y = 2) from the decodes, so that the
// networks to VSS, VDD and VMID are one device or one pair each, as in STI. From the left: the output
// stage beside the VMID stub, the two inverters, B's decoder, the two NOR gates and A's decoder.
layout::Cell tmin(const io::Subcircuit& schematic) {
    Parts parts(schematic);
    layout::Cell cell;
    cell.name = schematic.name;
    layout::ColumnPlan plan;

    // OUTPUT STAGE, with STI's structure: zero_b and two_b pass to VMID on the n side, zero and two on the
    // p side, two_b pulls up and zero pulls down
    const OutputStage stage = draw_output_stage(cell, parts, {"Y", "zero_b", "two_b", "zero", "two", "mid_n", "mid_p"});

    // INVERTERS
    plan.add(parts.strip(Polarity::n, {{"zero"}, {"VSS"}, {"two_b"}}, {"zero_b", "two"}), {0, 1});
    plan.add(parts.strip(Polarity::p, {{"zero"}, {"VDD"}, {"two_b"}}, {"zero_b", "two"}), {0, 1});

    // DECODER OF B
    const int nor = plan_decoder(plan, parts, "B", "_B", Inverters::left_out, 2);

    // ZERO AND TWO, with the NOR gates between the decoders so that neither decoder's outputs cross the other
    plan.add(parts.strip(Polarity::n, {{"VSS"}, {"zero_b"}, {"VSS"}, {"two"}, {"VSS"}}, {"nti_B", "nti_A", "pti_A", "pti_B"}),
             {nor, nor + 1, nor + 2, nor + 3});
    plan.add(parts.strip(Polarity::p, {{"zero_b"}, {"zero_series", false}, {"VDD"}, {"two_series", false}, {"two"}},
                         {"nti_B", "nti_A", "pti_A", "pti_B"}),
             {nor, nor + 1, nor + 2, nor + 3});

    // DECODER OF A
    plan_decoder(plan, parts, "A", "_A", Inverters::left_out, nor + 4);

    parts.all_taken();

    plan.beside(stage.n);
    plan.beside(stage.p);
    auto strips = plan.draw(cell, stage.right + tech::rule::difftap_3);
    const geom::Rect y_pad{stage.out_column.x0, layout::row::gate_contact_bottom, stage.out_column.x1,
                           layout::row::gate_contact_top};
    finish_cell(cell, plan.sites(), strips, {&stage.n, &stage.p}, stage.exits, {"A", "B"},
                {{"Y", layout::PinDirection::output, layout::PinUse::signal, {{tech::Layer::li1, y_pad}}}});
    return cell;
}

}  // namespace optern::cells
