# TMIN, the ternary minimum

Y = min(A, B). Each input has STI's decoder, an NTI and a PTI. Two binary gates turn the four decodes
into the two conditions that fix Y at a rail: zero (Y = 0, either input is 0) and two (Y = 2, both
inputs are 2). The output stage is STI's: a pfet to VDD, an nfet to VSS and two series pairs to VMID,
with one device or one pair in each network.

| net | meaning | gate |
|---|---|---|
| nti_A, nti_B | input is 0 | NTI of the input |
| pti_A, pti_B | input is not 2 | PTI of the input |
| zero_b | neither input is 0 | NOR of nti_A and nti_B |
| zero | Y = 0 | inverter of zero_b |
| two | both inputs are 2 | NOR of pti_A and pti_B |
| two_b | Y is not 2 | inverter of two |

| Y | pulled by |
|---|---|
| 0 | nfet gated by zero, to VSS |
| 1 | nfets gated by two_b and zero_b, and pfets gated by zero and two, to VMID |
| 2 | pfet gated by two_b, to VDD |

This is the general structure of Appendix A.2 of the ternary TLG paper: decoders of each input, then
networks to VSS, VMID and VDD. We form the two conditions once in binary gates instead of in series
chains of decodes inside each network, so that the output stage and its drawing are STI's, shared in
`draw_output_stage`.

We also simulated TMIN with the networks written out as series chains of decodes, as the paper draws
them (28 devices, up to three in a chain). On the two schematics at ss, in a run of 217 steps of 50 ns
that is not kept, that form settled into the output band in 9.6 ns at worst against 6.0 ns for this
one, and within 0.1% of VDD in 26.4 ns against 15.6 ns, at the same static current.

## Ports

| port | kind | level |
|---|---|---|
| A, B | input | trit |
| Y | output | trit |
| VDD, VSS | supply | rails |
| VMID | supply | VDD/2, met2 stub |
| VPB, VNB | bodies | nwell, substrate |

## Devices

| device | model | w / l (um) | fingers |
|---|---|---|---|
| decoders | as STI | as STI | as STI |
| NOR pull-downs | nfet_01v8 | 0.42 / 0.15 | 1 |
| NOR pull-ups, in series | pfet_01v8_hvt | 1.0 / 0.15 | 1 |
| inverters | nfet_01v8, pfet_01v8_hvt | 0.65 / 0.15, 1.0 / 0.15 | 1 |
| output stage | as STI | as STI | 1 |

The decoders keep STI's sizes, so their switching points are STI's: at DC a gate draws no current
from the decode it loads, and `sti_dc` holds for them. Every size was simulated at tt and ss by
`tools/check_sizes.py` before it was drawn.

## Layout

From the left: the output stage beside the VMID stub, the inverters of zero_b and two, B's decoder,
the two NOR gates, and A's decoder. The NOR gates sit between the decoders so that neither decoder's
outputs cross the other.

| group | n row | p row |
|---|---|---|
| inverters | zero_n and two_b_n, sharing VSS | zero_p and two_b_p, sharing VDD |
| decoder of B, then of A | NTI pull-down, then PTI pull-down | PTI pull-up, then NTI pull-up |
| NOR gates | one strip: the four pull-downs, each output between its pair | one strip: both series pairs, sharing VDD in the middle |

- The output stage is drawn by the same code as STI's, and each decoder is STI's decoder group
  without the inverters, so nti and pti are made where STI makes them.
- zero leaves the inverters at their left end and two_b at their right, each crossing the gate
  contact row in li1, and runs to the stage: zero on the middle p track, two_b on the lower n track.
- zero_b and two run back from the NOR gates over B's decoder, on the p tracks and met2, to their
  inverters and the stage.
- nti_B reaches the NOR gates on the lower n track and pti_B on the lower p track. nti_A and pti_A come
  from the middle of A's decoder on the n tracks and cross to the NOR gates partly on met2.
- Each NOR input has its own gate contact in the contact row, in the order nti_B, nti_A, pti_A,
  pti_B, and the gates of A and of B each form one run whose contact is the pin.
- The rest is placed and routed by column as described in Views.

## Results

Measured by `signoff run signoff/optern.toml` (the `make check` of the commit that adds this note), on
the netlist that `signoff extract` writes from the layout.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| highest output meant as 0, % of VDD | 0.0002 | 0.0010 | 5 |
| largest distance from VMID, % of VDD | 0.0017 | 0.0128 | 5 |
| lowest output meant as 2, % of VDD | 99.9995 | 99.9977 | 95 |
| truth errors (50 steps) | 0 | 0 | 0 |
| current from VDD, both inputs at 0, nA | 2.52 | 6.89 | above 0, a measured value |
| current from VDD, both inputs at VMID, uA | 2.823 | 1.358 | above 0, a measured value |
| current from VDD, both inputs at VDD, nA | 6.35 | 17.42 | above 0, a measured value |
| current out of VMID, both inputs at VMID, uA | -0.0013 | -0.0038 | none, never a credit |
| energy per operation at 100 MHz, one input change in four cycles, fJ | 29.00 | 16.94 | above 0, a measured value |
| the same activity with VMID drawn from VDD, fJ | 30.96 | 18.45 | above 0, a measured value |

The cell's area is 57.56 um2, 46 sites. Both decoders conduct with their input at VMID, so the static
current is twice STI's. `tmin_dc` gives the current at all nine pairs of nominal levels. The energy per
operation takes its switching energy as the mean over every change of one input from each of the nine
states, and its static power as the mean over the nine states.

## Open

- Liberty, arcs and a datasheet wait for the characteriser.
- signoff's logic check cannot drive a three-level pin, so `tmin_truth` stands in (a 'tool:' row).
