# Energy study of the decoders

Every ternary cell decodes each input into four binary decodes, nti (the input is 0), nti_b, pti (the
input is not 2) and pti_b, and drives its output through networks to VSS, VMID and VDD that those
decodes gate. The decoder sets both input bands and nearly all of a cell's static current, and every
cell repeats it once per input. We chose it on STI before drawing THA and TDFFRS, by energy per
operation at 100 MHz with one input change in four cycles, and redrew STI and TMIN with the winner.

The study kept the ratioed family, re-sized with one PTI pull-up finger instead of three. The best
half-rail sizings used about a third of its energy per operation, but none of the 24 read an input at
the edge of its band within a 10 ns cycle.

## The two families

| family | NTI | PTI | full-swing decodes | static current at a settled input |
|---|---|---|---|---|
| ratioed | weak long pfet_01v8_hvt against a strong nfet_01v8_lvt, VSS to VDD | strong pfet_01v8_lvt against a weak long nfet_01v8, VSS to VDD | nti and pti directly, nti_b and pti_b through two inverters | both devices of NTI and PTI conduct with A at VMID |
| half-rail | nfet_01v8_lvt to VSS and pfet_01v8_lvt from VMID, VSS to VMID | pfet from VDD and nfet_01v8_lvt to VMID, VMID to VDD | a half-rail inverter on each half and a level shifter that gives both polarities | leakage only |

In the ratioed family a strong and a weak device set each switching point, and the weak device also
pulls its node on every edge. Longer weak devices cut the current with A at VMID, but slow the edges
they pull, and the inverters behind them then conduct for longer.

The half-rail shifters came in three forms.

| form | shifter | decoder devices |
|---|---|---|
| plain | two inputs against two cross-coupled keepers | 16 |
| limited | each keeper in series with a limiter gated like the input on its side | 20 |
| buffered | a plain core that drives four inverters | 24 |

A plain keeper must stay weaker than inputs that get only VDD/2 of gate drive, so the edge it pulls
is slow and the two sides fight while an input pulls. A limiter sits half on while the input on its side
pulls, since its gate is at VMID then, and fully on once that input lets go, so no output edge of the
limited form waits on a weak device.

## Method

The sizings are a fixed list in `benches/energy_sizings.toml`, 24 for each family. A sizing gives
each device of the decoder its model, width, length and fingers. STI's output stage is the same in
every sizing. `make energy` runs `benches/energy_study.py`.

- Each STI drives two copies of itself. The loads have supplies of their own, so only the cell's own
  current is counted.
- DC: A sweeps from 0 to 100% of VDD and back in 0.1% steps, each sizing in an ngspice process of its
  own. Every crossing of VDD/2 by nti or pti is a switching point. The currents from VDD and out of
  VMID, and Y, are read at 0, 15, 35, 50, 65, 85 and 100% of VDD.
- Transient: A takes every move between two nominal levels once, and every move from a nominal level
  to an input band edge and back, as the truth bench drives it. Ramps take 200 ps, each step 20 ns,
  with a 20 ps maximum step and Gear integration. All sizings of a family share one process and one
  netlist at each corner.
- Delay runs from the input's last crossing of the midpoint of its two levels to the output's last
  crossing of the midpoint of its two levels. An output passes a third level when it stays inside
  that level's band for longer than the rest of its 20 to 80% edge, or turns back by more than 5% of
  VDD. Such an arc is timed at the midpoint next to its final level. We compare with the rest of the
  edge because a 20 to 80% slew taken across a pause contains the pause. `benches/waveform.py` holds
  the rule.
- Energy from a supply is its voltage times the current out of it. Current pushed back into VMID is
  never a credit and is kept apart. A second figure counts VMID current at VDD, as from a linear
  regulator.
- A step's switching energy is the step's energy less the static power of the new state over the
  20 ns. It can come out slightly negative where the new state's static current builds up after the
  edge.
- Energy per operation is the mean static power over the three levels times 10 ns, plus a quarter of
  the mean switching energy over the six moves between nominal levels.

A sizing counts only where, at both tt and ss, every switching point lies within 15 to 35% (NTI) or
65 to 85% (PTI) of VDD, Y sits in its output band at every DC point, and Y settles into its band
within one 10 ns cycle after every step of A, band edges included. The study refuses a size with no
valid model at a corner, and a device that the row template cannot draw. The counting sizing of least
energy per operation at tt wins. It then runs again alone, and its figures must agree with the shared
run within 1% and 0.1% of VDD.

## Results

From run energy-20261221T013415Z-09f8157 of `make energy`, on the schematics. Every sizing is in
`doc/energy_results.md`, written by the same run, and in the plot below.

| sizing | form | counts | energy per op at 100 MHz, one input change in four cycles, fJ, tt / ss | the same activity with regulator, fJ, tt | static current, A at VMID, nA, tt | worst delay, ps, tt / ss | worst settle, ns, tt / ss |
|---|---|---|---|---|---|---|---|
| pti_single_pull_up, chosen | ratioed | yes | 22.20 / 14.50 | 24.62 | 1412 | 1362 / 2328 | 5.71 / 8.50 |
| ratioed_drawn, as drawn before | ratioed | yes | 23.52 / 15.56 | 26.36 | 1413 | 1402 / 2382 | 4.01 / 8.49 |
| lean_short_nti_pull_up | ratioed | no | 19.53 / 12.68 | 21.19 | 1251 | 802 / 1336 | 4.72 / 13.04 |
| limited_moderate_hvt_pull_up | limited | no | 8.15 / 7.08 | 8.96 | 9.3 | 2968 / 5534 | no settle |
| limited_base | limited | no | 8.50 / 6.87 | 9.36 | 9.3 | 1305 / 2610 | 16.26 / no settle |
| buffered_weak_keepers | buffered | no | 21.43 / 18.09 | 22.03 | 10.7 | 2300 / 4328 | 15.58 / no settle |
| plain_wide_inputs | plain | no | 29.36 / 25.51 | 30.90 | 13.2 | 2024 / 4039 | 19.78 / no settle |

"No settle" means that Y was not in its band by the end of a 20 ns step.

![Energy per operation against worst delay](energy.png)

- Of the 24 ratioed sizings, 14 count. The leanest ones, with one NTI pull-down finger and small
  inverters, save another 12% but take 12 to 15 ns at ss after A steps from 0 to 35% of VDD, where the
  single pull-down has little drive against the NTI pull-up.
- The chosen sizing keeps the drawn one except for the PTI pull-up, one low-threshold finger instead
  of three. That moves the PTI switching point from 74.8 to 68.1% of VDD at tt and cuts the input
  charge, for 5.6% less energy per operation at tt and 6.8% at ss.
- At tt, 38% of the chosen sizing's energy per operation is static power at VMID, 8.5 of 22.2 fJ. The
  rest is switching. The moves that raise Y from 0 or 1 to 2 cost the most (161 and 103 fJ). On both,
  A falls to 0 and the weak NTI pull-up raises nti.

## Why the ratioed family stays

The figures of this section come from the same run, energy-20261221T013415Z-09f8157, except where a
line says otherwise.

The half-rail sizings draw 9 to 17 nA from VDD at any level, against 1.4 uA for the ratioed ones at
VMID, and the best of them used 8.2 to 8.5 fJ per operation at tt, about a third of the chosen sizing.
They fail at the input band edges.

- With A at 85% of VDD, the half-rail PTI's pull-down to VMID has 0.63 V of gate drive at tt, against
  a threshold that the body effect raises, since its source sits at VMID. pti_half then falls slowly,
  and the upper shifter flips only once pti_half is well below VDD. At ss no half-rail sizing settled
  within the 20 ns step after A stepped from 0 to 85%. At tt most took 12.7 to 19.8 ns.
- Stronger pull-downs and easier upper shifters (the four sizings under BAND EDGES in the list) moved
  the PTI point up towards 85% rather than down. The strongest settled in 8.3 ns at tt, but its PTI
  point reached 85.2% at ss and it did not settle there.
- An hvt PTI pull-up centres the PTI point near 74%, but at 65% of VDD the hvt device has almost no
  drive. limited_hvt_pull_up did not settle within the step after A stepped from VDD to 65%. In a
  schematic run outside the study, which is not kept, limited_moderate_hvt_pull_up took 127 ns at tt
  after the same step.
- The plain form could not hold its keepers weak enough for VDD/2 of input drive without slow edges.
  With the keepers at L 1 um and the default inputs (plain_trial), the upper shifter did not flip at
  all.

An input anywhere inside its band must be read within the cycle at which the energy is counted, so
the study counts only sizings that settle within it. That rule leaves the ratioed family.

## STI and TMIN before and after

Extracted netlists. "After" is the `signoff run signoff/optern.toml` of the `make check` of the commit
that adds this note (benches sti_dc, tmin_dc, sti_energy and tmin_energy). "Before" is sti_energy and
tmin_energy run with `signoff sim` at tt and ss on a clone of commit 98e0919, the last one before this
study, with the energy benches of this commit copied in. Both read the switching points and the
currents with every input tied to one level.

| figure | STI before | STI after | TMIN before | TMIN after |
|---|---|---|---|---|
| sites, area um2 | 26, 32.53 | 26, 32.53 | 54, 67.57 | 46, 57.56 |
| NTI switching point, % of VDD, tt / ss | 28.60 / 29.36 | 28.60 / 29.36 | 28.60 / 29.36 | 28.60 / 29.36 |
| PTI switching point, % of VDD, tt / ss | 74.82 / 75.88 | 68.11 / 69.19 | 74.82 / 75.88 | 68.11 / 69.19 |
| current from VDD, inputs at 0, nA, tt / ss | 1.36 / 3.80 | 1.36 / 3.80 | 2.52 / 6.89 | 2.52 / 6.89 |
| current from VDD, inputs at VMID, uA, tt / ss | 1.413 / 0.681 | 1.412 / 0.681 | 2.825 / 1.359 | 2.823 / 1.358 |
| current from VDD, inputs at VDD, nA, tt / ss | 9.98 / 27.26 | 5.00 / 13.65 | 16.3 / 44.7 | 6.35 / 17.42 |
| energy per operation at 100 MHz, one input change in four cycles, fJ, tt / ss | 28.49 / 19.57 | 26.54 / 18.00 | 30.83 / 18.52 | 29.00 / 16.94 |
| the same activity with regulator, fJ, tt / ss | 31.94 / 22.20 | 29.50 / 20.26 | 33.17 / 20.32 | 30.96 / 18.45 |

TMIN's energy per operation counts every change of one input from every one of its nine states. The
extracted STI uses 20 to 26% more energy per operation than its schematic in run
energy-20261221T013415Z-09f8157, the charge of its extracted wiring and junctions.

## Open

- The study ran at tt and ss, the CI corners. The fast corner was not run.
- The transients of a family share one netlist. Only the winner is checked against a run of its own.
- The chosen PTI switching point sits 3.1% of VDD above the 65% band edge at tt (the signoff run
  above). At 65% of VDD pti is not quite at VDD, which moves a settled VMID output of THA by 0.6% of
  VDD on its schematic, in the runs that THA's note gives.
