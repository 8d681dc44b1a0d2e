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
