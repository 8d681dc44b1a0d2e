# TDFFRS's truth bench

TDFFRS is an edge flip-flop built from two latches. The master is open while CLK is low and the slave
while CLK is high, so Q takes D on the rising edge. SET_B low forces 2 and RESET_B low forces 0, at once
and whatever the clock does, and reset wins. Each latch stores its level on a labelled node,
`master_store` or `slave_store`, which in the hold phase sits on the latch's buffer output through a
feedback transmission gate.

The bench `tdffrs_truth` walks the cell through 178 steps in one ngspice run, compares each settled Q
with the definition in `benches/ternary.py` and with the Verilog model in Icarus, and pushes a small
current into each storage node while its latch holds. `benches/make_tdffrs_deck.py` writes the deck
and `benches/tdffrs_post.py` judges each run.

## Verilog model

| port | kind | in the model |
|---|---|---|
| D | input | trit, D[1:0] |
| CLK | input | binary, driven to VSS or VDD |
| SET_B, RESET_B | input | binary, active low |
| Q | output | trit, Q[1:0] |
| VDD, VSS, VMID, VPB, VNB | supply | under USE_POWER_PINS |

| condition | Q |
|---|---|
| RESET_B low | 0 at once |
| SET_B low, RESET_B high | 2 at once |
| both high, CLK rises | D, or 2'bxx where D is 2'b11, x or z |
| both high, otherwise | holds |
| SET_B or RESET_B at x or z, reset not low | 2'bxx |
| CLK rises to or from x or z | 2'bxx, unless Q already equals D |

Set and reset act on their levels, so releasing RESET_B while SET_B is still low gives 2.

## The walk

Every step starts with a linear 200 ps ramp on each input that changes, as in the other truth decks,
holds to its end and is sampled there. Q drives two STIs. D never moves with a clock edge, and set and
reset are released only in steps where CLK stays put.

| section | steps | what it drives |
|---|---|---|
| start | 2 | RESET_B low with CLK high, then released |
| captures | 27 | nine captures that take Q from every level to every level, D moving while CLK is high |
| band edges | 21 | D at 15, 35, 65 and 85% of VDD, each captured after D and Q sat at the nominal level across the edge's switching gap |
| set and reset | 57 | from each stored level, SET_B and then RESET_B pulled low and released once with CLK high and once with CLK low, each followed by a capture |
| both low | 13 | SET_B and RESET_B low together in each clock phase, a rising edge while both are low, and each released first once |
| hold | 58 | each level held by the master (CLK high) and then by the slave (CLK low), with 10 nA pushed into the holding latch's node |

Steps last 80 ns, and the hold steps 500 ns. For each latch and level, 10 nA flows into the node for
2 us and then out of it for 2 us, while D moves to another level every 500 ns. The slave is open while
the master holds, so Q shows the master's level throughout, and the falling edge after the push hands
that level to the slave before Q is sampled again. The run lasts 34.4 us.

- On the extracted netlist at ss, Q settles within 0.1% of VDD 36.9 ns after its slowest edge, the
  capture of D at 65% with Q at 2, so 80 ns steps give 2.17 times that. The bench times this in every
  run (see Settling below).
- The step was first 60 ns, set on the schematic, where the same edge settled in 18.4 ns at ss. On the
  extracted netlist 60 ns gave only 1.63 times the settle, and 70 ns would give about 1.9, so we went to 80.
- The deck's largest time step is 200 ps instead of the truth decks' 20 ps. With 20 ps, ngspice stopped
  at 16.3 us on a time step too small. Up to there, every sample of the 200 ps run lay within 0.01% of
  VDD of the 20 ps run.

## Judgement

| sample | counts as an error when | level figures |
|---|---|---|
| Q | it lies outside the input band of the level meant | low_max_pct, mid_dev_pct, high_min_pct |
| Q in Icarus | it differs from the level meant | none |
| storage node in a hold step | it lies outside the output band of the level meant | none |

A storage node in hold sits on its buffer through the feedback gate, so it is held to the output band.
The inputs must sit within 1% of VDD of their vectors, or the run fails as a deck that does not match
the vectors. A missing, repeated or unreadable sample fails the run, as in `truth_post.py`.

The bench also times the six captures of the walk that move Q, from CLK at VDD/2 to Q's last crossing
of the midpoint between its two levels, and prints them as `clk_to_q_A_B_ps`. Q's crossing is measured
outside the deck's failure count, so that a Q that never arrives gives errors and not a void run. A
missing crossing in a run without errors fails it.

### Settling

The deck also writes VDD, the four inputs and Q to `tdffrs_truth_waveform.txt`, and the post times
how long Q takes to settle in each step, with the functions that time THA's settle bench.

- Each step is timed from the edge of the input that moves in it, at the middle of its ramp. That is
  CLK for a capture or a clock edge that should leave Q alone, SET_B or RESET_B for a set or a reset,
  and both where both fall together. Four steps move no input, where D already sat at the level about
  to be captured or the push into the slave's node has just stopped. They are timed from their start.
- Q has settled once it enters, for good, the band of 0.1% of VDD about its value at the step's end.
- The first step starts from the operating point and is not timed.
- The 48 hold steps of the disturbance test are not timed either. Q is meant to sit still through
  them while 10 nA is pushed, and the samples already hold Q and the storage node to their bands.

The post prints the slowest settle as `settle_max_ns` and its step as `settle_max_step`, with
`truth_step_ns` and `step_margin`, the step over the slowest settle. The row
`tdffrs_truth_step_margin` holds the margin to at least 2 at every corner.

Q's value at the end of a step stands for its final value. A Q that still moves in the second half of
a step gives a margin below 2 and fails the row, so the row itself guards that. THA's settle bench
makes the same check apart, against half of its own 100 ns step.

We time the settle in the truth bench's own run rather than in a settle bench of its own, as THA has.
A second bench would have to walk the same 34.4 us again, 24 us of it hold steps that are not timed,
and would double the flip-flop's share of CI. Writing the waveform costs one file of about 24 MB in
each corner's run folder and little run time (see Results).

A missing, short or unreadable waveform fails the run, as does an input that does not end a step at
its level. A Q that never leaves its band fails the run too, unless errors already count the flip-flop
as broken. Then the bench keeps its other figures and prints no settle figures, so that
`tdffrs_errors` fails on a value and `tdffrs_truth_step_margin` has no figure.

## Results

TDFFRS's extracted netlist, whose layout has not changed since commit 843ea25, with 80 ns steps and
`signoff sim signoff/optern.toml tdffrs_truth --corner tt,ss --out /tmp/tds_out` on the commit that
adds the settle figures.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) | bound |
|---|---|---|---|
| errors (178 steps) | 0 | 0 | 0 |
| highest Q meant as 0, % of VDD | 0.0010 | 0.0024 | 5 |
| largest distance of Q from VMID, % of VDD | 0.020 | 0.061 | 5 |
| lowest Q meant as 2, % of VDD | 99.996 | 99.992 | 95 |
| slowest settle to 0.1% of VDD, ns | 21.96 | 36.90 | none |
| step over the slowest settle | 3.64 | 2.17 | at least 2 |

| Q | clock to Q at tt, ps | clock to Q at ss, ps |
|---|---|---|
| 0 to 1 | 1926.5 | 4232.3 |
| 0 to 2 | 2973.0 | 4988.0 |
| 1 to 0 | 3436.8 | 6131.1 |
| 1 to 2 | 2770 | 4434 |
| 2 to 0 | 3935 | 7012 |
| 2 to 1 | 10548 | 17602 |

The captures of 0 from 0, 1 from 1 and 2 from 2 leave Q where it was and have no crossing to time.
Q's slowest capture, 2 to 1, waits on the slave's long input gate, which passes VMID with little gate
drive, and on the weak devices of the slave's decoder. The level figures and the other delays are those
of the 60 ns deck. Its 0 to 2 delay read 2972.8 ps at tt and 4988.4 ps at ss.

### Settling on the extracted netlist

| corner | slowest settle, ns | step | what moves | with 60 ns steps |
|---|---|---|---|---|
| tt | 21.96 | 50 | CLK rises with D at 65% of VDD, Q 2 to 1 | 21.96 ns, margin 2.73 |
| ss | 36.90 | 50 | CLK rises with D at 65% of VDD, Q 2 to 1 | 36.92 ns, margin 1.63 |

- The nominal capture of 1 from 2 comes next at both corners, 35.2 ns at ss at steps 17, 76, 80 and
  110. In both, Q stays near VDD for 14 to 16 ns after the clock and then needs about 20 ns more to
  come within 0.1% of VDD of VMID.
- The captures from 0 to 1 take about 18 ns at ss. Every other step settles faster.
- The slowest settle barely moves between 60 and 80 ns steps, because Q is within 0.001% of VDD of its
  final value some 48 ns after the clock.
- The waveform comes from the deck's largest time step of 200 ps. A scratch run of the same 80 ns deck
  at ss with 20 ps, stopped at 4.1 us, gave 36.88 ns at step 50 and 35.23 ns at step 17.

Each corner's run folder holds a waveform of 22.6 MB at 60 ns and 24.4 MB at 80 ns. We timed ngspice
alone on the decks that `signoff sim` wrote, one after another, twice each, with one thread.

| deck | time points at ss | ss, s | tt, s |
|---|---|---|---|
| 60 ns, no waveform | 160141 | 103.9, 104.2 | 94.1, 92.5 |
| 60 ns, waveform | 160141 | 93.2, 107.3 | 112.9, 105.3 |
| 80 ns, waveform | 173141 | 103.1, 113.1 | 111.2, 102.7 |

The 80 ns steps add 8% to the time points and about as much to the run. The spread between two runs of
one deck, up to 15%, hides the cost of writing the waveform. `signoff sim` of both corners at once
took 1 min 57 s on the 60 ns deck without the waveform, 1 min 22 s on the 60 ns deck with it, and
2 min 3 s and 1 min 39 s on the 80 ns deck.

### Capture at 65% of VDD

On the first schematic, with short gates throughout, the capture of D at 65% of VDD with Q at 2 gave
Q = 2 at tt where the definition and the model give 1, and the two samples after it followed. We wrote
the waveforms of the same walk, with 50 ns steps, in a scratch run and swept D at DC to see why. With
the master open, master_store sits at D, 1.170 V, below the master's PTI switching point of 1.215 V
(67.5% of VDD), and master_out settles at 0.930 V. At the rising edge the slave's pass gate joins
master_out to slave_store, still at 1.8 V, while the master's feedback gate joins master_out to
master_store. The slave's charge lifted all three to about 1.24 V within 1 ns, past the switching
point, and the master latched 2. At ss the switching point is 68.6% of VDD and the capture held.

The schematic now has the master's feedback gate and the slave's input gate 0.75 um long. In scratch
runs of the schematic at tt, gates 0.35 um long still gave the three errors, and gates 0.5 and 0.75 um
long gave none.

### Master feedback cut

On the first schematic, we deleted the two `XMhold_*_master` lines from a copy's `cells/tdffrs.cdl`
and ran the bench on it at tt and ss. The run counts 40 errors at tt and 55 at ss.

- In the master's hold steps, every master_store sample of levels 0 and 1 but the last, and the last
  three of level 2, leave the output band, and Q leaves its band at five samples of each of levels 0
  and 1. That makes 27 errors at tt and 28 at ss, where one more Q of level 2 reads wrong.
- At ss the node of level 2 ends at 1.001 V, which the falling edge hands to the slave, so the step at
  the edge and the slave's 16 samples that follow count too.
- Without feedback, a set or reset released while CLK is high loses its level, which gives the other 13
  at tt and 10 at ss.

| stored level, push | master_store in 2 us at tt | estimate at tt | master_store in 2 us at ss | estimate at ss |
|---|---|---|---|---|
| 0, into the node | 0 to 1.073 V | +1.30 V | 0 to 1.108 V | +1.31 V |
| 1, into the node | 0.9 to 1.815 V | +1.14 V | 0.8 to 1.738 V | +1.15 V |
| 2, out of the node | 2.211 to 1.282 V | -1.09 V | 1.952 to 1.001 V | -1.16 V |

At level 2 the push into the node stops 0.35 to 0.41 V above VDD, where the pass gate's junction to the
nwell conducts, and the push out then starts from there. The estimate takes C as the gate capacitance
of the first schematic's four decoder devices on master_store, cgg of each BSIM4 device at each
voltage in a DC sweep of the schematic with the master open, and finds how far 10 nA for 2 us, 20 fC, carries the node. That C is
12.6, 16.7 and 18.3 fF at tt with the node at 0, VMID and VDD. The node moves 80 to 85% of the
estimate. The estimate leaves out the pass gate's diffusion and the charge that the decoder's outputs
draw through their gate overlap as they swing against the node. Taking C as W·L·Cox of the four
gates, 25.8 fF, would give 0.78 V, but a device that is off shows less than its full oxide capacitance.

## Disturbance with the feedback cut, extracted

`tests/test_tdffrs_disturbance.py` checks the hold test's push against a hand calculation on the
layout. It copies the work tree, applies `tdffrs_master_feedback_cut`, builds the generator there,
draws and extracts TDFFRS, and runs `tests/cases/disturbance/tdffrs_disturbance.sp` through `signoff
sim` at tt, as a bench added to the copy's configuration alone. The deck holds one flip-flop at level 0
and one at level 1 with D at the level, raises CLK at 20 ns and pushes 10 nA into master_store from
200 ns for 2 us, 20 fC. The movement is master_store's change over the push.

The calculation divides 20 fC by a C that it reads from the copy's extracted netlist.

| part of C | taken from | level 0 (fF) | level 1 (fF) |
|---|---|---|---|
| wiring | every Cw capacitor with master_store at one end | 5.83 | 5.83 |
| gate | W·L of the six devices gated by master_store, times Cox from the models' toxe, 8.32 fF/um2 for the nfets and 8.16 for the pfets | 25.82 | 25.82 |
| junction | area, sidewall and gate edge of the four diffusions on master_store, with the models' tt junction figures at the stored level's reverse bias | 1.38 | 1.24 |
| total | | 33.03 | 32.89 |

| stored level | master_store over the push (V) | moved (V) | I·t/C (V) | moved / I·t/C |
|---|---|---|---|---|
| 0 | 0.1233 to 0.7877 | 0.6643 | 0.6055 | 1.097 |
| 1 | 0.9400 to 1.4745 | 0.5344 | 0.6080 | 0.879 |

- The test passes while the ratio lies within a factor of 1.5 either way. A calculation with C doubled
  gives 2.19 at level 0 and 1.76 at level 1. C halved, or a push of 20 nA, gives 0.55 and 0.44. The
  test checks that each of these fails, against the same run.
- The calculation takes the full oxide of every gate, also of those that are off for part of the swing,
  such as the PTI pull-down at level 0. It leaves out the cut feedback gate, which CLK turns on while the
  master holds, so its channel and the diffusion that lost its contacts hang on master_store.
- When the push starts, master_store sits 0.12 V above its level at level 0 and 0.04 V at level 1,
  where the rising clock kicked the floating node.
- An extracted copy without the fault, run once through the same deck outside the test, moved by
  0.01 mV and 0.56 mV, about a thousandth of the calculation.

The figures are from `env OMP_NUM_THREADS=1 python -m pytest -q -rP tests/test_tdffrs_disturbance.py`
on the commit that adds this section. On two cores it took between 30 s and 45 s in five runs, most
of it building the generator in the copy. We ran tt only.

## Open

- The step holds only 2.17 times the slowest settle at ss, so a change that makes that settle 8.4%
  longer fails `tdffrs_truth_step_margin`. The next step up is 90 ns.
- The hold steps are not timed. Q is held there to its input band, not to 0.1% of VDD.
