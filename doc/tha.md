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
schematic of commit bec3408, unchanged since, with `signoff sim signoff/optern.toml tha_truth --corner
tt --schematic`, the same for `tha_dc`, and both again at ss, in a copy of the project that lists THA
as a cell. This is no sign-off.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| highest output meant as 0, % of VDD | 0.0021 | 0.0081 | 5 |
| largest distance from VMID, % of VDD | 0.60 | 0.39 | 5 |
| lowest output meant as 2, % of VDD | 99.986 | 99.945 | 95 |
| truth errors (48 steps) | 0 | 0 | 0 |
| current from VDD, both inputs at VMID, uA | 2.827 | 1.371 | none |
| current out of VMID, both inputs at VMID, uA | -0.0058 | -0.0160 | none, never a credit |

The largest distance from VMID comes where an input sits at 65% of VDD, 3% of VDD below the PTI switching
point of the chosen decoder, so that input's pti has not reached VDD and S settles a little off VMID.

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
