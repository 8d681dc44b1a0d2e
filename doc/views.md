# Views

Each cell has a schematic, a layout, a LEF abstract and a Verilog model. The schematic is source in
`cells/`. The layout is drawn by the cell's C++ code from the schematic's device sizes, with wiring of
its own, so LVS compares two descriptions written apart.

| view | file | made by |
|---|---|---|
| schematic | cells/NAME.cdl | source; `optern cell` copies it beside the other views |
| layout | build/cells/NAME.gds, NAME.mag | `optern cell` |
| LEF | lef/NAME.lef, committed | `optern cell`, from the drawn layout; `make lef` copies it |
| Verilog model | verilog/optern.v | source for now; the characteriser will add specify blocks |
| extracted netlist | build/extracted/NAME.spice | `signoff extract`, the one netlist that benches and characterisation use |

## Trits on pins

A trit pin P is one wire in the GDS, the LEF and the schematic. In the Verilog model, and later in
Liberty, it is the bus P[1:0]:

| trit | wire | P[1] | P[0] |
|---|---|---|---|
| 0 | VSS | 0 | 0 |
| 1 | VMID | 0 | 1 |
| 2 | VDD | 1 | 0 |

P[1] is high for 2 and P[0] for 1. The code 2'b11 never occurs, and a model that sees it, or an x or z,
drives 2'bxx on every output it affects.

A binary pin of a ternary cell, such as TDFFRS's CLK, SET_B and RESET_B, is driven to VSS or VDD and is
one bit in the model.

## Port order

Signals first, then VDD, VSS, VMID, VPB and VNB. A binary cell has no VMID. The cells are tapless, so
VPB and VNB are the nwell and the substrate, labelled as the kit's hd cells label them.

## Layout rules

Every dimension the generator draws comes from `src/tech/rules.inc`, which `tools/rules_from_tech.py`
writes from the drc section of the kit's Magic tech file, keeping each rule's deck name. Cut sizes come
from the same file's GDS output style, and the threshold markers' growth and bridging from its LVTN and
HVTP rules. Before a view is written, the generator checks width, spacing, enclosure and area on the
layers it draws; a cell that fails is not written and the message names the rule and the place.

## Placement and routing inside a cell

Each ternary cell draws its output stage beside the VMID stub with code of its own and places the
rest by column:

- A cell lists its diffusion strips, each a run of terminals and gates, and gives every gate a column.
  Gates in one column line up in the n and p rows and carry one net, so they share one gate contact.
- A group of devices is given as stacks, each naming the devices of the n row and of the p row in the
  order they are drawn. A device's fingers share diffusion with the device before wherever net, width
  and flavour agree, and each stack starts new strips. Of every order of a stack's columns we keep
  the narrowest, counting each pin the router must reach as extra width.
- One input's decoder is such a group, placed by `plan_decoder`: the inverters of nti and pti where
  the cell uses nti_b and pti_b, then the low-threshold stack (NTI pull-down under PTI pull-up), then
  the long weak stack (PTI pull-down under NTI pull-up). Every width, length, finger count and flavour
  comes from the schematic.
- The columns are placed left to right as close as the diffusion, the gate contact pitch and the
  flavour spacings (lvtn.3a, lvtn.9, hvtp.4, also across the rows and from the output stage) allow.
  Where an n and a p terminal of one net fall between the same two columns, li1 joins them across the
  contact row, with a jog where they do not line up, and the gate contacts on either side get room
  to step clear of it.
- The router then joins each net over six met1 tracks (two over the n row, one along the gate contact
  row, three over the p row) and met2 along and across them. A pin is reached by lengthening its li1
  strap, by li1 from a gate contact, or by an mcon on the contact. Pins that li1 already joins are
  reached as one.
- met2 costs as much as met1 along a track, so a net that crosses a busy stretch takes met2 over it and
  leaves met1 to the pins there. No met2 comes within its spacing of the VMID stub, and a signal's met2
  is an obstruction in the LEF, so the stub is the cell's only met2 pin.
- Nets are routed one at a time by the cheapest path. Where no clean path exists, nets may share room
  for a while, at a price that grows with each pass and where sharing happened before, until none
  does. After 100 passes the cell is given up and the message names the nets that still share.

## Two-row cells

A cell whose wiring one row cannot carry is drawn on the kit's unithddbl site, 5.44 um tall, as two
halves. Each half is planned, routed and given its markers as a single-row cell, and the upper one is
then mirrored about the shared VDD rail at y 2.72 um. The union of both frames is the two-row template.

| item | where |
|---|---|
| VSS rails | met1 and li1, centred on y 0 and y 5.44 |
| VDD rail | met1, centred on y 2.72 and shared by both halves; li1 under it, with gaps |
| nwell | one region from y 1.305 to 4.135 |
| VMID | one met2 stub per half at x 0.23, y 0.38 to 2.34 and y 3.10 to 5.06, both labelled and both pins |
| boundary | one prBoundary and areaid.sc from 0, 0 to width, 5.44 |
| LEF | SITE unithddbl, SIZE width BY 5.44 |

- A net that both halves use crosses the VDD rail in li1, never in met2 or met3, because pdngen may drop
  a via stack with met2 and met3 pads anywhere along the rail. The li1 VDD rail leaves a gap 0.255 um
  either side of each crossing and keeps its mcons off the gaps. A VDD strap keeps li.3 from the
  crossing, so it still meets the rail beside the gap.
- A crossing is a column of li1 from the rail down to the top met1 track of each half. Where a strap of
  its own net lies right below, in the p row or in the n row, the column reaches down to it, and the net
  needs no other wiring. Otherwise the router reaches the column as it reaches a strap.
- Crossings are placed one per net, as near the mean x of the net's terminals in both halves as the
  strips of both halves allow, each 0.34 um from the next. VMID crosses nearest its stubs, and each
  half's router joins its stub to the crossing.
- Both halves take the width of the wider one. A crossing keeps 0.17 um of li1 spacing from a side, so
  that a kit cell's li1 rail, which runs up to its boundary, stays clear of it.
