# STI, the standard ternary inverter

Y = 2 - A. The cell decodes A with a negative and a positive ternary inverter (NTI and PTI), inverts
both decodes, and drives Y from one of three paths: a pfet to VDD for A = 0, an nfet to VSS for A = 2,
and two series pairs, one of nfets and one of pfets, to VMID for A = 1. Only one path conducts in each
state, so a settled Y sits on its supply and draws no current.

| net | A = 0 | A = 1 | A = 2 |
|---|---|---|---|
| nti | 2 | 0 | 0 |
| pti | 2 | 2 | 0 |
| nti_b | 0 | 2 | 2 |
| pti_b | 0 | 0 | 2 |
| path to Y | VDD (nti_b low) | VMID (pti and nti_b high, nti and pti_b low) | VSS (pti_b high) |

## Ports

| port | kind | level |
|---|---|---|
| A | input | trit |
| Y | output | trit |
| VDD, VSS | supply | rails |
| VMID | supply | VDD/2, met2 stub |
| VPB, VNB | bodies | nwell, substrate |

## Devices

| device | model | w / l (um) | fingers |
|---|---|---|---|
| NTI pull-down | nfet_01v8_lvt | 0.50 / 0.25 | 3 |
| NTI pull-up | pfet_01v8_hvt | 0.42 / 2.0 | 1 |
| PTI pull-up | pfet_01v8_lvt | 0.65 / 0.35 | 1 |
| PTI pull-down | nfet_01v8 | 0.42 / 4.0 | 1 |
| inverters | nfet_01v8, pfet_01v8_hvt | 0.65 / 0.15, 1.0 / 0.15 | 1 |
| pull-up to VDD, p pair to VMID | pfet_01v8_lvt | 0.65 / 0.35 | 1 |
| pull-down to VSS, n pair to VMID | nfet_01v8 | 0.65 / 0.15 | 1 |

We started from the plan's second sizing. The PTI pull-down sets nearly all of the static current with
A at VMID, which falls as 1/L, so it stays long. The VMID pfets are low-threshold: near VMID an hvt pfet
has little gate drive, and in our sizing runs on the schematic, which were not kept, a step from 2 into
the middle band settled about twice as slowly at ss with hvt pfets. Low-threshold
pfets must stay below y 2.16 um (see Layout), so they are 0.65 um wide, and the energy study left the
PTI pull-up at one finger of that width; likewise the NTI pull-down keeps above y 0.37 um with fingers
of 0.50 um.

## Layout

From the left: the output stage beside the VMID stub, then A's decoder as one group of the column
planner, in three stacks.

| stack | n row | p row |
|---|---|---|
| inverters | nti_b_n and pti_b_n, sharing VSS | nti_b_p and pti_b_p, sharing VDD |
| low threshold | NTI pull-down, its fingers on one strip | PTI pull-up |
| long weak | PTI pull-down | NTI pull-up |

- Both output strips share the nti_b and pti_b gate columns, with the Y terminals between them, so Y
  crosses the gate contact row as one li1 column and is the output pin.
- Each gate net of the stage leaves the gate contact row by li1 over uncontacted diffusion or an empty
  row, onto one of five met1 tracks: nti_b and nti over the n row, pti, pti_b and VMID over the p row.
- The n side of VMID joins the stub just above its foot; the p side comes over the top track.
- nti_b leaves the inverters at their left end and pti_b at their right, each crossing the gate
  contact row in li1 between its two drains. nti_b runs to the stage on the n tracks, with a step
  along the gate contact row, and pti_b on the middle p track.
- The NTI pull-down's drains and the NTI pull-up's drain meet in li1 across the contact row between
  the two decoder stacks, and nti runs from there to the stage on the lower n track. The nti
  inverter's gate takes its poly from the stage's nti gate contact.
- pti runs on the upper n track from the PTI pull-down, taking in the PTI pull-up and the pti
  inverter's gate contact, and then on met2 along the lower p track to the stage.
- The gates of A in both decoder stacks form one run with one gate contact, which is the pin A.
- hvtp runs flush to both sides and along the whole top edge, with a hole around the stage's pfets and
  one around the decoder's low-threshold stack. Low-threshold gates keep lvtn.9 from every hvt pfet
  gate, 0.40 um from each side, and below y 2.16 um, which keeps lvtn.9 across the VDD rail from a
  mirrored row.

## Results

Measured by `signoff run signoff/optern.toml` (the `make check` of the commit that adds this note), on
the netlist that `signoff extract` writes from the layout.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| NTI switching point, % of VDD, up and down | 28.60 | 29.36 | 15 to 35 |
| PTI switching point, % of VDD, up and down | 68.11 | 69.19 | 65 to 85 |
| current from VDD, A at 0, nA | 1.36 | 3.80 | above 0, a measured value |
| current from VDD, A at VMID, uA | 1.412 | 0.681 | above 0, a measured value |
| current from VDD, A at 65% of VDD, uA | 3.952 | 2.017 | above 0, a measured value |
| current from VDD, A at VDD, nA | 5.00 | 13.65 | above 0, a measured value |
| current out of VMID, A at VMID, uA | -0.0013 | -0.0038 | none, never a credit |
| highest output meant as 0, % of VDD | 0.0002 | 0.0010 | 5 |
| largest distance from VMID, % of VDD | 0.0035 | 0.0183 | 5 |
| lowest output meant as 2, % of VDD | 99.9995 | 99.9977 | 95 |
| truth errors (31 samples) | 0 | 0 | 0 |
| energy per operation at 100 MHz, one input change in four cycles, fJ | 26.54 | 18.00 | above 0, a measured value |
| the same activity with VMID drawn from VDD, fJ | 29.50 | 20.26 | above 0, a measured value |

The cell's area is 32.53 um2. The static current peaks with A at the 65% band edge, where the PTI
pull-up is still on and the PTI pull-down is well on. The negative VMID current is the leakage of the
low-threshold pull-up flowing into VMID through the pass pairs. The note Energy study of the
decoders, section STI and TMIN before and after, compares these figures with the cell as drawn before.

## Open

- Liberty, arcs and a datasheet wait for the characteriser.
- signoff's logic check cannot drive a three-level pin, so `sti_truth` stands in (a 'tool:' row).
- A Y rising from 0 to 2 crosses 3VDD/4 282 ps after VDD/2 at tt (bench `sti_pause` in the run of
  Results). Its edge is slow enough that the delay rule times it at VDD/2 (the energy study's run
  energy-20261221T013415Z-09f8157), so the characteriser must apply the same rule.
