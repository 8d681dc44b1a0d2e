# THA, the ternary half adder

S = (A + B) mod 3 and C = floor((A + B) / 3). The schematic follows Appendix A.2 of the ternary TLG
paper. Each input has STI's decoder with its two inverters, which give four decodes: nti (input is 0),
nti_b (input is not 0), pti (input is not 2) and pti_b (input is 2). Series chains of decodes then pull
each output to VSS, VMID or VDD, one chain for each input pair that sets that level.

| S | input pairs (A B) | chains |
|---|---|---|
| 0 | 0 0, 1 2, 2 1 | nfets to VSS |
| 1 | 0 1, 1 0, 2 2 | nfets and pfets to VMID |
| 2 | 0 2, 1 1, 2 0 | pfets to VDD |

An input at 1 takes two decodes in series (nti_b and pti), so the chain for A = B = 1 to VDD is four
pfets long.

## Carry

C takes only 0 and 1. It is a reduced-swing output that swings between VSS and VMID and has no path
to VDD, as the carry network of Fig. A3 of the same paper.

| C | input pairs (A B) | chains |
|---|---|---|
| 0 | A = 0, B = 0, or A = 1 and B below 2 | nfets to VSS |
| 1 | 1 2, 2 1, 2 2 | nfets and pfets to VMID |

Its band is the trit band table cut to the two levels it takes. A settled C must lie within 5% of VDD
of VSS or of VMID. A C in the band of 2 is an error, and `tha_truth` counts it as one, besides taking
C into `low_max_pct` and `mid_dev_pct`.

## Ports

| port | kind | level |
|---|---|---|
| A, B | input | trit |
| S | output | trit |
| C | output | 0 or 1, VSS to VMID |
| VDD, VSS | supply | rails |
| VMID | supply | VDD/2, met2 stub |
| VPB, VNB | bodies | nwell, substrate |

## Devices

| device | model | w / l (um) | fingers |
|---|---|---|---|
| decoders with their inverters | as STI | as STI | as STI |
| chains, n side | nfet_01v8 | 0.65 / 0.15 | 1 |
| chains, p side | pfet_01v8_lvt | 0.65 / 0.35 | 1 |
| p chains to VMID for 0 1 and 1 0 | pfet_01v8_lvt | 0.65 / 0.35 | 2 |

The two p chains to VMID for 0 1 and 1 0 take two fingers. They pull S down from 2 when an input
leaves 1 for 0, against the A = B = 1 pull-up, which holds on until the weak NTI pull-up has raised
its gate. In sizing runs on the schematic at ss, which are not kept, S took about 35 ns to settle within
0.1% of VDD with one finger, longer than a step of `tha_truth`, and about 25 ns with two. More fingers
elsewhere only loaded the weak NTI and PTI outputs further.

## Results on the schematic

The layout is not drawn yet, so signoff has no extracted netlist to judge. We ran the benches on the
schematic of commit 1aca497, in a copy of the project that lists THA as a cell and `tha_truth` as a
bench, with `signoff sim signoff/optern.toml BENCH --corner tt,ss --schematic` for `tha_truth` and
`tha_dc`, and with `--corner tt` and `--corner ss` in two runs for `tha_settle`. This is no sign-off.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| highest output meant as 0, % of VDD | 0.0012 | 0.0056 | 5 |
| largest distance from VMID, % of VDD | 1.14 | 0.77 | 5 |
| lowest output meant as 2, % of VDD | 99.990 | 99.969 | 95 |
| truth errors (48 steps) | 0 | 0 | 0 |
| slowest settle to 0.1% of VDD, ns | 19.3 | 29.9 | none |
| step of `tha_truth` over the slowest settle | 1.56 | 1.00 | at least 2 |

The largest distance from VMID comes where an input sits at 65% of VDD, 3% of VDD below the PTI switching
point of the chosen decoder, so that input's pti has not reached VDD and S settles a little off VMID.

### Settling

`tha_settle` walks the vectors of `tha_truth` with steps of 100 ns and times each output from the input
edge until it stays within 0.1% of VDD of its value at the end of the step. The slowest is S at step 44
at both corners, from 2 to 1 with A at 0 as B falls from 100% to 65% of VDD. At ss, S is still 9% of
VDD above its final level 10 ns after the edge and 1% after 20 ns, and enters the 0.1% band at 29.9 ns.
The next slowest at ss are also band-edge steps of S, at 28.3 ns and 27.4 ns. The slowest step between
nominal levels takes 20.7 ns. A run of `tha_settle` took 2.4 minutes at tt and 2.7 at ss.

`tha_truth` samples each step at its end, 30 ns after its ramp starts, so at ss it reads S just as it
enters the band. Twice the slowest settle asks for a step of at least 60 ns on the schematic. We propose
80 ns, to leave room for the wiring of the layout, and keep 30 ns until `tha_settle` has run on the
extracted netlist.

### Static current

`tha_dc` reads the current of each pair of nominal input levels, without a load. An input at level 1 costs
what STI's decoder costs at VMID, 1.41 uA at tt, and the networks add next to nothing.

| A B | from VDD, tt (uA) | from VDD, ss (uA) | out of VMID, tt (uA) | out of VMID, ss (uA) |
|---|---|---|---|---|
| 0 0 | 0.0073 | 0.0200 | -0.0027 | -0.0075 |
| 0 1 | 1.416 | 0.691 | -0.0056 | -0.0141 |
| 0 2 | 0.0069 | 0.0194 | -0.0044 | -0.0125 |
| 1 0 | 1.416 | 0.691 | -0.0056 | -0.0140 |
| 1 1 | 2.827 | 1.369 | -0.0060 | -0.0148 |
| 1 2 | 1.420 | 0.704 | -0.0027 | -0.0075 |
| 2 0 | 0.0069 | 0.0194 | -0.0044 | -0.0125 |
| 2 1 | 1.421 | 0.705 | -0.0040 | -0.0094 |
| 2 2 | 0.0093 | 0.0258 | -0.0043 | -0.0122 |

A negative current out of VMID flows into it, and is never counted as a credit.

## Layout

The layout is the open item of this cell. Every chain carries decodes of both inputs, so wherever the
chains are placed, the eight decode nets, S, C and VMID all run along the cell. A row has six met1
tracks and met2 beside them, and the gate contacts of dense chains take most of the room for vertical
access.

We drew a version with the decodes first combined into AOI gates (S is 0, S is 2, C is 1) and STI's
output stage, with the stack nodes of the AOI gates joined in li1. At its densest point eight nets
still cross the AOI gates, and the cell's router did not converge: after 60 passes nine nets still
shared room. That version is not in the library. A drawable THA needs either fewer nets crossing the
gates or more routing room inside the row, for example li1 routing over the diffusion as the kit's own
cells use it.
