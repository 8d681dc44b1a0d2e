# Cost of characterising the drawn cells

The decoder is chosen and THA and TDFFRS are drawn and extracted, so we timed the transients that the
characteriser will run on them before writing it. The architecture plan (section CI) gives
characterisation 12 minutes on two cores, for every cell at tt and ss.

## Method

`benches/char_cost.py` runs one ngspice process for each cell and corner, with one thread, the kit's
combined models and the extracted netlist that `make` leaves in build/extracted.

- Each output drives two extracted STIs and a capacitor.
- One process runs nine transients, 3 input slews (50, 200 and 800 ps) by 3 loads (2, 10 and 50 fF),
  stepping through them with alterparam and reset, as the characteriser will. The maximum step is 20 ps.
- One slow arc stands for every arc of its cell. Its input edge comes a quarter of the way into the
  transient.
- The figures are ngspice's own resource report: the netlist loading time, and each transient's analysis
  time and time points. A run is refused unless loading and transients add up to between half and all of
  the elapsed time that ngspice reports.
- Each process's estimate is its loading time plus its cell's transient count times the mean of its nine
  transients. The stage estimate hands the eight processes, longest first, to two workers.

| cell | arc timed |
|---|---|
| STI | A from 0 to 2 |
| TMIN | A from 0 to 2, B at 2 |
| THA | A from 0 to 2, B at 1, so S falls from 1 to 0 and C rises from 0 to 1 |
| TDFFRS | CLK rising with D at 1 and Q at 2, after SET_B held Q at 2 for the operating point |

## Counts

The counts come from the truth tables in `benches/ternary.py`. An arc is one input's level transition
that moves an output. Arcs whose side states give the same output move are merged into one, since side
states that do not change a result are left out (design review, finding 13). Each merged arc takes 9 grid points.

| cell | arcs over every side state | merged arcs | timing-check searches | transients a corner |
|---|---|---|---|---|
| STI | 6 | 6 | 0 | 54 |
| TMIN | 20 | 16 | 0 | 144 |
| THA | 52 | 48 | 0 | 432 |
| TDFFRS | 10 | 10 | 16 | 186 |

- THA's S moves on every move of either input at every level of the other, 36 arcs that all differ in
  their output move, so merging leaves them all.
- TDFFRS has six CLK to Q arcs, two from SET_B and two from RESET_B. Its searches are setup and hold of
  each captured level from both other stored levels (12), and recovery and removal of SET_B and RESET_B
  (4), each at most 6 bisection steps.

## Results

From `taskset -c 0,1 python3 char_cost.py --out /tmp/cost40 --jobs 2`, run in benches/, in run
cost-20261220T145947Z-8f44001 (40 ns transients), and the same with `--stop 10` in run
cost-20261220T150124Z-8f44001 (10 ns transients). `make cost` runs the 40 ns set into build/cost.

| cell | corner | loading, s | one 40 ns transient, s | one 10 ns transient, s | estimate at 40 ns, s | estimate at 10 ns, s |
|---|---|---|---|---|---|---|
| STI | tt | 6.29 | 0.589 | 0.245 | 38 | 20 |
| STI | ss | 8.27 | 0.719 | 0.196 | 47 | 17 |
| TMIN | tt | 6.72 | 0.870 | 0.272 | 132 | 46 |
| TMIN | ss | 10.19 | 0.918 | 0.337 | 142 | 56 |
| THA | tt | 6.41 | 1.851 | 0.589 | 806 | 259 |
| THA | ss | 7.02 | 2.108 | 0.540 | 918 | 240 |
| TDFFRS | tt | 6.78 | 1.581 | 0.460 | 301 | 92 |
| TDFFRS | ss | 7.20 | 1.671 | 0.403 | 318 | 81 |

| transients | CPU, s | stage on two workers, s |
|---|---|---|
| 40 ns | 2702 | 1351 |
| 10 ns | 810 | 406 |

- The 20 ps maximum step sets the time points, about 2,014 for 40 ns and 514 for 10 ns, so a transient
  costs roughly in proportion to its length.
- THA is nearly two thirds of the cost, with the most arcs and the largest netlist.
- Loading the models took 4.6 to 10.2 s a process.
- The same 40 ns decks, run once before in run cost-20261220T145723Z-9e3acea, gave a stage of 1157 s.
  Two runs of one deck set differ by about 15%.
- Finding 13 of the design review gives 1.0 s for a 10 ns transient at ss on a 96-device half-rail
  decoder netlist. THA's extracted netlist with the ratioed decoder takes 0.54 s.

## What it means for the characteriser

- With one 40 ns transient for every arc, the four drawn cells alone need about 22 minutes of the 12
  that CI gives the whole library. With 10 ns they need about 7.
- 10 ns is too short for some arcs. TDFFRS's capture of 1 with Q at 2 takes 17.6 ns from CLK to Q at ss
  into two STIs (`tdffrs_truth` in the note TDFFRS's truth bench). Most arcs are far shorter, STI's
  slowest 2.3 ns at ss on its schematic (the note Energy study of the decoders).
- The characteriser therefore sizes each transient to its arc, and the CI table is measured again once it
  runs. Pending row `library:view:liberty` carries this.

## Open

- One arc stands for every arc of a cell. Arcs that switch more of the cell cost more Newton iterations
  than this sample shows.
- TMAX, TLATCH, TGATE, NTI, PTI and the binary cells are not drawn and not counted.
