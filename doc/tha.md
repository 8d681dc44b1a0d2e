# THA, the ternary half adder

S = (A + B) mod 3 and C = floor((A + B) / 3). Each input has STI's decoder with its two inverters, which
give four decodes: nti (input is 0), nti_b (input is not 0), pti (input is not 2) and pti_b (input is 2).
The networks follow Appendix A.2 and Fig. A3 of the ternary TLG paper, factored by input: A's decode
leads from S or C to a node of its own, and from that node B's decodes pull to VSS, VMID or VDD.

| A | A's side, S to its node | n node pulled by B's side | p node pulled by B's side |
|---|---|---|---|
| 0 | nti_A (n), nti_b_A (p) | to VSS on B = 0, to VMID on B = 1 | to VDD on B = 2, to VMID on B = 1 |
| 1 | nti_b_A and pti_A (n), nti_A and pti_b_A (p) | to VSS on B = 2, to VMID on B = 0 | to VDD on B = 1, to VMID on B = 0 |
| 2 | pti_b_A (n), pti_A (p) | to VSS on B = 1, to VMID on B = 2 | to VDD on B = 0, to VMID on B = 2 |

An input at 1 takes two decodes in series (nti_b and pti on the n side, nti and pti_b on the p side).
B's branches from one node are exclusive, so a node never joins two supplies. The factored networks have
37 devices where one chain for each input pair had 45, and no series chain mixes the decodes of both
inputs past the node.

## Carry

C takes only 0 and 1. It is a reduced-swing output that swings between VSS and VMID and has no path to
VDD, as the carry network of Fig. A3 of the same paper.

| A | pulled to VSS | pulled to VMID |
|---|---|---|
| 0 | always, by nti_A alone | never |
| 1 | B below 2 | B = 2, by n and p devices |
| 2 | B = 0 | B above 0, by n and p devices |

Its band is the trit band table cut to the two levels it takes. A settled C must lie within 5% of VDD of
VSS or of VMID. A C in the band of 2 is an error, and `tha_truth` counts it as one, besides taking C into
`low_max_pct` and `mid_dev_pct`.

## Ports

| port | kind | level | pin |
|---|---|---|---|
| A | input | trit | li1, A's gate contact in the upper half |
| B | input | trit | li1, B's gate contact in the lower half |
| S | output | trit | li1, upper half |
| C | output | 0 or 1, VSS to VMID | li1, upper half |
| VDD | supply | rail | met1, y 2.72, shared by both rows |
| VSS | supply | rails | met1, y 0 and y 5.44 |
| VMID | supply | VDD/2 | met2, one stub per row, joined inside |
| VPB, VNB | bodies | nwell, substrate | |

## Devices

| device | model | w / l (um) | fingers |
|---|---|---|---|
| decoders with their inverters | as STI | as STI | as STI |
| networks, n side | nfet_01v8 | 0.65 / 0.15 | 1 |
| networks, p side | pfet_01v8_lvt | 0.65 / 0.35 | 1 |

## Layout

THA is 58 sites (26.68 um) wide and two rows tall on the kit's unithddbl site, 145.14 um2 by the area
figure of the same run as the results below. The upper row holds A's decoder and A's side of every
network, the lower row B's. Each row is planned and routed as a single-row cell, and the upper one is
mirrored about the shared VDD rail (note Views, section Two-row cells).

From the left, each row holds its input's decoder as one group of the column planner, then five groups
of columns in the same order in both rows.

| group | nodes | upper row, A's side | lower row, B's side |
|---|---|---|---|
| sum, A = 0 | sum_n_a0, sum_p_a0 | S to each node | the node to VSS and VMID, and to VDD and VMID |
| sum, A = 1 | sum_n_a1, sum_p_a1 | S through two decodes to each node | as above |
| sum, A = 2 | sum_n_a2, sum_p_a2 | S to each node | as above |
| carry, A = 1 | carry_n_a1, carry_p_a1 | C through two decodes to each node | the n node to VSS and VMID, the p node to VMID |
| carry, A = 2 and A = 0 | carry_n_a2, carry_p_a2 | C to VSS on nti_A, C to each node | as above |

- Every node crosses the VDD rail in li1, through a gap in the li1 VDD rail. A p node runs straight up
  from its p strap in one row to its p strap in the other. An n node runs up from its n strap over the
  contact row and the p row, where neither row draws a p terminal, to the rail. These crossings need no
  routing.
- The halves are spread until each node's terminals in both rows line up: the row whose terminal lies
  further left moves the gate before it, and every column after, to the right.
- The gates on either side of an n node sit at least 0.9 um apart, so that their contacts step clear of
  the node's li1. The lower row's network columns sit at least 0.8 um apart. At the pitch the rules
  allow, its router found no room for VMID and B's four decodes among the contacts.
- The router joins A's four decodes, S and C along the upper row, and B's four decodes and VMID along
  the lower row, on met1 and met2 inside each row. No met2 crosses a rail.
- VMID's two stubs are joined by a crossing at x 1.03 um. Only the lower row has devices on VMID.

## Results

The drawn checks and the benches come from `signoff run signoff/optern.toml` in the `make check` of a
fresh clone of commit 1ecc582, on the extracted netlist. The settle times come from `signoff sim
signoff/optern.toml tha_settle --corner tt` and `--corner ss` on the extracted netlist of commit 87d3103,
whose layout is the one committed here.

| check | result |
|---|---|
| drc, lvs, pex, lef, abutment, original | pass |
| area | 145.14 um2 |

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| truth errors (48 steps) | 0 | 0 | 0 |
| highest output meant as 0, % of VDD | 0.0012 | 0.0056 | 5 |
| largest distance from VMID, % of VDD | 1.13 | 0.72 | 5 |
| lowest output meant as 2, % of VDD | 99.990 | 99.969 | 95 |
| slowest settle to 0.1% of VDD, ns | 28.0 | 42.7 | none |
| step of `tha_truth` over the slowest settle | 3.21 | 2.11 | at least 2 |

The largest distance from VMID comes where an input sits at 65% of VDD, 3% of VDD below the PTI switching
point of the chosen decoder, so that input's pti has not reached VDD and S settles a little off VMID.

### Settling

`tha_settle` walks the vectors of `tha_truth` with steps of 100 ns and times each output from the input
edge until it stays within 0.1% of VDD of its value at the end of the step.

| corner | slowest output | step | inputs |
|---|---|---|---|
| tt | S, 2 to 1 | 44 | A at 0%, B from 100% to 65% of VDD |
| ss | S, 0 to 1 | 28 | A from 85% to 15%, B at 50% of VDD |

Both are band-edge steps, where the weak NTI or PTI device of the decoder drives its decode with little
overdrive. The extracted netlist settles about 1.4 times more slowly than the schematic (29.9 ns at ss on
the schematic of commit 1aca497), because each decode now also charges the wiring along its row.
`tha_truth` steps every 90 ns, which is 2.11 times the slowest settle at ss, and the row
`tha_truth_step_margin` holds that ratio to at least 2 at every run.

### Static current

`tha_dc` reads the current of each pair of nominal input levels, without a load. An input at level 1 costs
what STI's decoder costs at VMID, and the networks add next to nothing. The worst pair is A = B = 1.

| A B | from VDD, tt (uA) | from VDD, ss (uA) | out of VMID, tt (uA) | out of VMID, ss (uA) |
|---|---|---|---|---|
| 0 0 | 0.0073 | 0.0200 | -0.0027 | -0.0075 |
| 0 1 | 1.416 | 0.691 | -0.0056 | -0.0141 |
| 0 2 | 0.0069 | 0.0194 | -0.0044 | -0.0125 |
| 1 0 | 1.416 | 0.691 | -0.0056 | -0.0140 |
| 1 1 | 2.828 | 1.369 | -0.0060 | -0.0147 |
| 1 2 | 1.420 | 0.704 | -0.0027 | -0.0075 |
| 2 0 | 0.0069 | 0.0194 | -0.0044 | -0.0125 |
| 2 1 | 1.422 | 0.705 | -0.0040 | -0.0094 |
| 2 2 | 0.0093 | 0.0258 | -0.0043 | -0.0121 |

A negative current out of VMID flows into it, and is never counted as a credit.
