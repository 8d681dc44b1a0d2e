# TDFFRS, the ternary flip-flop with set and reset

Q takes D on the rising edge of CLK. SET_B low forces Q to 2 and RESET_B low forces it to 0, both
without the clock. With both low, reset wins and Q is 0.

TDFFRS is a master latch, open while CLK is low, followed by a slave latch, open while CLK is high.
Each latch is one restoring ternary buffer closed into a loop by a feedback transmission gate. The
buffer is the chosen decoder of the storage node, the same NTI, PTI and two inverters as STI, driving
STI's output stage wired as a buffer. An input transmission gate writes the storage node while the
latch is open, and the feedback gate returns the buffer's output to it while the latch holds.

## Ports

| port | kind | level |
|---|---|---|
| D | input | trit |
| CLK | input | binary, rising edge |
| SET_B | input | binary, active low, asynchronous |
| RESET_B | input | binary, active low, asynchronous, wins over SET_B |
| Q | output | trit |
| VDD, VSS | supply | rails |
| VMID | supply | VDD/2 |
| VPB, VNB | bodies | nwell, substrate |

## The latches

STI's output stage drives 2 for an input of 0 and 0 for an input of 2. The buffer gates the same
six devices with the other polarity of each decode, pti where STI has nti_b and nti where STI has
pti_b, so the storage node's level comes back out. It needs no more devices than STI's stage.

| net | storage node at 0 | at 1 | at 2 |
|---|---|---|---|
| nti | 2 | 0 | 0 |
| pti | 2 | 2 | 0 |
| nti_b | 0 | 2 | 2 |
| pti_b | 0 | 0 | 2 |
| path to the buffer's output | VSS (nti high) | VMID (pti and nti_b high, nti and pti_b low) | VDD (pti low) |

| latch | storage node | buffer's output | open while | input gate | feedback gate |
|---|---|---|---|---|---|
| master | master_store | master_out | CLK low | D to master_store | master_out to master_store |
| slave | slave_store | Q | CLK high | master_out to slave_store | Q to slave_store |

Each latch holds all three levels on one decoder. A level near a band edge is read by the decoder
and driven back at its nominal level, so the storage node settles in the output band once the
latch holds.

## Clocking

One inverter inside the cell makes clk_b from CLK, and every transmission gate takes CLK on one
device and clk_b on the other.

| CLK | master | slave | Q |
|---|---|---|---|
| low | open, master_store follows D | holds | the level taken at the last rising edge |
| high | holds the level D had at the edge | open, slave_store follows master_out | master_out |

## Set and reset

Set and reset act on both decoders at once, and on nothing else. A forced decoder drives its
buffer's output to the forced level. A holding latch returns that level to its storage node through
its feedback gate, and an open slave takes it from the master, so Q keeps it once SET_B and RESET_B
return high. An open master goes on following D.

- An inverter makes reset from RESET_B. A NOR of SET_B and reset makes set, which is therefore high
  only while SET_B is low and RESET_B is high.
- Reset turns off three footers, one in series with each finger of the NTI pull-down, and two pfets
  pull nti and pti to VDD. Those are the decodes of 0, and the buffer drives its output to VSS.
- Set turns off the header in series with the PTI pull-up, and two nfets pull nti and pti to VSS.
  Those are the decodes of 2, and the buffer drives its output to VDD.
- With both low, set stays low and the header stays on, so the decoders take the decodes of 0.

The footers and the header cut the two strong devices of the decoder that would pull against the
forcing devices. The forcing devices then meet only the weak NTI pull-up (2 um long) or the weak PTI
pull-down (4 um long), which they overpower whatever the storage node holds.

## Devices

From the schematic, per latch unless the count says otherwise.

| device | model | w / l (um) | fingers | count |
|---|---|---|---|---|
| NTI pull-down | nfet_01v8_lvt | 0.50 / 0.25 | 1 | 3 |
| NTI pull-up | pfet_01v8_hvt | 0.42 / 2.0 | 1 | 1 |
| PTI pull-up | pfet_01v8_lvt | 0.65 / 0.35 | 1 | 1 |
| PTI pull-down | nfet_01v8 | 0.42 / 4.0 | 1 | 1 |
| decode inverters | nfet_01v8, pfet_01v8_hvt | 0.65 / 0.15, 1.0 / 0.15 | 1 | 4 |
| pull-up to VDD, p pair to VMID | pfet_01v8_lvt | 0.65 / 0.35 | 1 | 3 |
| pull-down to VSS, n pair to VMID | nfet_01v8 | 0.65 / 0.15 | 1 | 3 |
| input and feedback gates | nfet_01v8, pfet_01v8_hvt | 0.65 / 0.15, 1.0 / 0.15 | 1 | 4 |
| footers, one for each NTI pull-down | nfet_01v8_lvt | 0.50 / 0.15 | 1 | 3 |
| header of the PTI pull-up | pfet_01v8_lvt | 0.65 / 0.35 | 1 | 1 |
| reset pull-ups on nti and pti | pfet_01v8_hvt | 0.42 / 0.15 | 1 | 2 |
| set pull-downs on nti and pti | nfet_01v8 | 0.42 / 0.15 | 1 | 2 |
| CLK and RESET_B inverters | nfet_01v8, pfet_01v8_hvt | 0.65 / 0.15, 1.0 / 0.15 | 1 | 4 in the cell |
| set gate | two nfet_01v8 in parallel, two pfet_01v8_hvt in series | 0.65 / 0.15, 1.0 / 0.15 | 1 | 4 in the cell |

That is 28 devices in each latch and 8 shared, 64 in all. The NTI pull-down is drawn as three devices,
each in series with its own footer, so that each pair shares diffusion without a contact between them.

## Against the latch of two cross-coupled STIs

The ternary TLG paper (Appendix A.3) builds its D-latch from two cross-coupled STIs, an input
transmission gate and a feedback transmission gate. We compared that latch with ours as schematics,
both with the chosen decoder.

- Ours is TDFFRS's slave latch less its set and reset devices. It keeps the decoder, the buffer and
  both gates.
- The paper's takes both STIs as STI's schematic has them, and the same two gates as ours. Q is the
  second STI's output, so both latches hold their storage node's level at Q.
- Both are open while CLK is high, take CLK and clk_b from outside and are parked with CLK low, D at
  the stored level.

The counts take in the input and feedback gates. They leave out the clock inverter, which both
latches of a flip-flop share, and set and reset, which the paper's latch does not have. TDFFRS adds 8
devices to each latch for them, and shares a RESET_B inverter and the set gate.

| latch | decoders | devices |
|---|---|---|
| one restoring buffer and a feedback gate (ours) | 1 | 18 |
| two cross-coupled STIs (Appendix A.3) | 2 | 32 |

The static currents come from `python3 benches/latch_compare.py`, which runs `benches/latch_compare.sp`
with both latches at every stored level, one ngspice run on one thread at each corner, on commit
4d79a16. It holds each storage node at its level for the operating point and lets it go
for 1 us, and it refuses the run unless every Q lies in the output band of its level.

| Q | latch | from VDD, tt (uA) | from VDD, ss (uA) | out of VMID, tt (uA) | out of VMID, ss (uA) |
|---|---|---|---|---|---|
| 0 | ours | 0.002535 | 0.006886 | -0.0000018 | -0.0000005 |
| 0 | two STIs | 0.006379 | 0.01751 | -0.001342 | -0.00376 |
| 1 | ours | 1.414 | 0.6846 | -0.002705 | -0.005662 |
| 1 | two STIs | 2.825 | 1.364 | -0.002684 | -0.007534 |
| 2 | ours | 0.003852 | 0.0106 | -0.001339 | -0.00376 |
| 2 | two STIs | 0.006364 | 0.01745 | -0.001341 | -0.003761 |

- Storing 1, every decoder whose input sits at VMID draws what STI's decoder draws there. Ours has
  one such decoder and the paper's two, so ours draws half, and a whole TDFFRS draws about what one of
  the paper's latches does.
- Storing 0 or 2, both draw leakage only. An output stage that drives 2 leaks into VMID through its
  p pair. One of the paper's STIs drives 2 whether the latch stores 0 or 2, ours only when it
  stores 2.
- The comparison covers devices and static current. We did not compare hold margins or delays.

## Static current

From `signoff sim signoff/optern.toml tdffrs_dc --corner tt,ss` on the extracted netlist of commit
843ea25, whose layout is the one committed here.

`tdffrs_dc` holds one flip-flop at each level. It parks CLK low, where the slave holds Q on its own
loop and the master reads D through its open input gate, so the check of Q looks at a level stored
by a latch rather than one passed through it. D sits at the stored level, so both decoders see it,
as they do while the master holds. Both storage nodes are held at the level for the operating point
and let go for 1 us, and the currents are read only where Q lies in the output band of its level,
so a level that does not hold voids the run.

| Q | from VDD, tt (uA) | from VDD, ss (uA) | out of VMID, tt (uA) | out of VMID, ss (uA) |
|---|---|---|---|---|
| 0 | 0.005059 | 0.01375 | -0.0000035 | 0.0000012 |
| 1 | 2.828 | 1.369 | -0.006955 | -0.01297 |
| 2 | 0.007724 | 0.02122 | -0.002679 | -0.007516 |

- Storing 1, both decoders sit at VMID and each draws what STI's decoder draws there.
- With CLK parked high instead, in a schematic run that is not kept, every figure moved by less than
  0.15%.
- A negative current out of VMID flows into it, and is never counted as a credit.

## Layout

TDFFRS is 49 sites (22.54 um) wide and two rows tall on the kit's unithddbl site, 122.62 um2 by the area
figure of `signoff run signoff/optern.toml` in the `make check` of a fresh clone of commit 2c888b5. The
master latch takes the lower row and the slave the upper one. Each row is planned and routed as a
single-row cell, and the upper one is mirrored about the shared VDD rail (note Views, section Two-row
cells).

| row | from the left |
|---|---|
| upper | the slave's output stage, its decoder, set and reset, its transmission gates, the RESET_B inverter and the set gate |
| lower | the master's output stage, its decoder, set and reset, its transmission gates, the clock inverter |

- Both latches draw the same columns in the same places, up to their transmission gates. Every gate of
  set, RESET_B, CLK and clk_b has its column to itself from its n gate up to the rail, so the two
  latches' columns meet there in poly and these four nets cross the rail without any routing. The
  lower row contacts CLK and clk_b, the upper row set and RESET_B, and the other row leaves them
  without contacts.
- In the decoder, the PTI pull-up stands under its header, and each finger of the NTI pull-down shares
  diffusion with its footer. The footers' columns stand far enough from the PTI strip that their poly
  passes its end on the way to the rail, and so do the set pull-downs' columns beside the reset pull-ups.
- The transmission gates take CLK and then clk_b in both rows, with the storage node between them. Their
  last p terminal is master_out in both latches, one above the other, so master_out crosses the rail as
  one li1 column from strap to strap. VMID's two stubs are joined by a second crossing.
- master_out leaves the master's output stage by an mcon whose pad stands across its track, since the
  stage's own exits crowd the tracks there. Q leaves the slave's stage the same way.
- The latches' columns sit at least 0.6 um apart, and the slave's logic stands 1 um from its gates. At
  the pitches the rules allow, the slave's router found no room for set, RESET_B and the decodes among
  its contacts. Neither value is a margin. The router settles at some pitches and not at others near
  them, and we kept values that route both with and without the planted faults.
- master_store and slave_store are labelled on li1 in the top cell, so that benches reach them on the
  extracted netlist.

## Faults

Two faults of the specification are planted by patches in tests/faults, each in the schematic and in
the layout code alike, so that LVS of the faulted copy passes and only the function bench can catch
it. signoff's faults check applies each to a copy, builds the generator there in a fresh CMake tree,
redraws and extracts TDFFRS alone, and runs tdffrs_truth at tt and ss.

| fault | what it plants | tdffrs_errors at tt | at ss |
|---|---|---|---|
| tdffrs_d_set_swap | D and SET_B swapped inside the cell | 131 | 131 |
| tdffrs_master_feedback_cut | the master's feedback gate loses its contacts on master_out | 37 | 39 |

The figures come from `signoff run signoff/optern.toml --only faults` on commit 60ebcc1. The same
command gave the same counts with tdffrs_truth's 80 ns steps, on the commit that lengthens them.

## Switching points

The header of the PTI pull-up and the footers of the NTI fingers move the decoder's switching points
from STI's. `tdffrs_switch` sweeps D up and down with CLK low, where the master's storage node
follows D through its open input gate, and reads where the master's nti and pti cross VDD/2. The
figures come from `signoff sim signoff/optern.toml tdffrs_switch --corner tt,ss` on the extracted
netlist of commit 2c888b5, and STI's from the note Energy study of the decoders, section STI and
TMIN before and after.

| switching point, % of VDD | tt | ss | band | STI, tt | STI, ss |
|---|---|---|---|---|---|
| NTI | 28.62 | 29.38 | 15 to 35 | 28.60 | 29.36 |
| PTI | 66.75 | 67.95 | 65 to 85 | 68.11 | 69.19 |

The sweeps up and down give the same points. The PTI point sits 1.75% of VDD above the 65% band edge at
tt, where STI's sits 3.1% above it.

## Open

- Liberty, arcs, setup, hold, recovery and removal wait for the characteriser.
