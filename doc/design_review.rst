Design review findings
======================

The plan was reviewed before design work began, and a second set of cases came later from a reading of
the plan and the specification. The plan was then revised, for half-rail decoders and two-row cells
among other things, and reviewed once more. Once the four central cells were drawn, the plan gained a
raised-threshold decoder family, a recipe for the routed block and a Liberty form, and was reviewed a
third time. These tables follow each finding into the project: what fails, how badly, what we changed,
and the test or run that covers it here. Where the part it concerns is not built yet, the last column
names the row of ``signoff/pending`` that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The carry of the incrementer slice would cross the met2 wall that the VMID stubs of a slice form,
       and short to VMID or break met2 spacing.
     - high
     - The carry crosses on met3 in the THA row, with via stacks to both pins. No signal crosses a slice
       boundary on met2.
     - not built; pending ``library:slice:inc4``
   * - 2
     - FILL placed after routing would land a VMID stub on a used met2 track with no via to the stripes.
     - high
     - TAP and FILL carry the rails only, with no met2.
     - not built; pending ``library:cell:tap`` and ``library:cell:fill``
   * - 3
     - STI beside a kit cell: hvtp set 0.19 um inside a side breaks hvtp.2 against the kit's flush hvtp,
       and an lvt device near a side breaks lvtn.9 against the kit's hvt pfets.
     - high
     - hvtp runs flush to both sides over y 1.25 to 2.72 um. Low-threshold gates stay 0.40 um inside
       each side (lvtn.9 less the kit's 0.34 um setback), which the generator refuses to break. The
       first abutment run showed the same fault across the VDD rail, against the hvt pfets of a
       mirrored row; low-threshold p devices now stop at y 2.16 um, below an hvtp strip kept whole
       along the top edge.
     - signoff abutment check of sti and tmin with themselves, each other and three kit cells, in every
       flip
   * - 4
     - A TDFFRS with its master feedback cut keeps its level as charge for the whole 2 us park, so the
       truth bench passes and the fault is never caught.
     - high
     - Storage nodes are labelled in the top cell, and the bench pushes 10 nA each way into each node
       during each hold.
     - ``tdffrs_truth``, which on the schematic with the master's feedback gates deleted counts 40 errors
       at tt and 55 at ss (note TDFFRS's truth bench), and signoff's ``[[fault]]`` tdffrs_master_feedback_cut,
       planted in schematic and layout alike, which must fail spec row tdffrs_errors
   * - 5
     - A copied CMake build folder keeps absolute paths, so a fault's rebuild compiles the unpatched code.
     - high
     - Each fault's build configures a fresh tree inside the copy, ``cmake -S . -B build/fault``.
     - the two ``[[fault]]`` entries of TDFFRS, each of which builds ``build/fault`` in the copy and
       redraws TDFFRS alone; the incrementer's fault waits for the tiler, pending
       ``library:fault:inc4_vmid_short``
   * - 6
     - A level-1 output at the edge of a 10% band sits on the NTI switching point, and benches that drive
       only nominal levels cannot see it.
     - high
     - Output bands of 5% of VDD, input bands of 15% read correctly, and truth benches that drive the
       input band edges. The NTI and PTI switching points must then fall within 15 to 35% and 65 to 85%
       of VDD.
     - bench ``sti_truth`` (15, 35, 65 and 85% of VDD, every move from both sides) under spec rows
       sti_errors, sti_low, sti_mid and sti_high; bench ``sti_dc`` under rows sti_nti_switch and
       sti_pti_switch; both at tt and ss on the extracted netlist. Bench ``tmin_truth`` does the same
       for TMIN, with every pair in which one input sits at a band edge, under rows tmin_errors,
       tmin_low, tmin_mid and tmin_high
   * - 7
     - VMID shorted to VDD in a slice puts two ideal sources on one node, and ngspice stops on a singular
       matrix, which is no catch.
     - medium
     - The fault names lvs of the array alone.
     - not built; pending ``library:fault:inc4_vmid_short``
   * - 8
     - pdngen's via pads on the rails overlap VMID stubs that start at y 0.07 um.
     - high
     - Stubs run from y 0.38 to 2.34 um, a rail's half width plus met2 spacing short of each rail centre.
     - a compile-time assertion in the row template, and
       ``tests/test_sti_layout.py::test_vmid_stub_stops_short_of_both_rails``, which reads the stub's
       extent from the GDS
   * - 9
     - Characterisation at 5 by 5 points with 5 ps steps takes about 83 minutes a corner on 2 cores.
     - high
     - 3 by 3 grids, a 20 ps maximum step checked against 2 ps at one point a cell, timing checks at the
       centre slews with at most 6 steps.
     - not built; pending ``library:view:liberty``
   * - 10
     - 81 increments of the 4-trit array at 10 ns each, run five times, take 12 to 30 minutes.
     - high
     - A committed set of 20 increments for delay and energy, the comparison at tt only.
     - not built; pending ``optern:spec:inc4_*`` and ``library:compare``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An output that passes a third level crosses the plan's thresholds before it arrives, so delays
       come out short. It holds for STI: with A falling from 2 to 0, Y pauses at VMID and crosses
       3VDD/4 about 325 ps after VDD/2 at tt on the extracted netlist.
     - high
     - Time each transition at its last crossing of the midpoint next to the final level, in the
       characteriser and the plain decks alike.
     - bench ``sti_pause`` under rows sti_rise_late and sti_fall_late records the gap; the
       characteriser is not built, pending ``library:char:delay_thresholds``
   * - 2
     - The array's truth bench would run only the 20 comparison increments at nominal levels, so most of
       what its locked row states is never run.
     - high
     - inc4_truth takes errors and levels from all 81 input states at nominal and band-edge levels as
       well as from the 20 increments.
     - not built; pending ``optern:spec:inc4_*``
   * - 3
     - A hold search that looks only at a delay push-out accepts a flip-flop that captured the wrong
       level, because the wrong level still crosses the 0-1 threshold on time.
     - high
     - A constraint trial passes only if Q settles and stays in the band of the level meant, and each D
       transition runs from both other starting levels of Q.
     - not built; pending ``library:char:constraint_band``
   * - 4
     - A tapless TDFFRS is wider than the 15 um that taps beside it can serve. Our STI alone is 11.96 um,
       so a flip-flop of four STIs is far wider.
     - high
     - Well and substrate taps inside every cell too wide to be served from its sides, now superseded
       by finding 11 below. Every cell is tapless and at most 59 sites wide, and TAP columns at most 60
       sites apart serve it.
     - ``tests/test_cell_widths.py``, which holds the tapless TDFFRS, two rows tall and 49 sites wide, to
       59 sites
   * - 5
     - A bare transmission gate passes a band-edge input unchanged, so its output leaves the output band.
     - high
     - Two STIs in series ahead of the gate, with A an input and Y an output, and the band-edge inputs
       kept in the bench.
     - not built; pending ``library:cell:tgate``

Review of the revised plan
--------------------------

The findings keep the reviewer's numbers, which follow on from those of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - OpenROAD's tapcell, at the distance of 14 that the sky130hd platform uses, staggers its taps from
       row to row, at x 18.86, 46.46 and 74.06 um in one row and 32.66, 60.26 and 87.86 um in the next.
       The widest span free in both rows of a pair is then 13.34 um (29 sites). A two-row THA wider than
       that, or any cell over 28 um with taps inside, finds no legal place and detailed placement fails.
       A schematic with taps inside could also tie VPB to VDD only through an ideal element, which lvs
       refuses.
     - high
     - Every cell is tapless and at most 59 sites (27.14 um) wide. The slice tiler and the block script
       place TAP columns at the same x in every row, at most 60 sites apart, before placement.
     - ``tests/test_cell_widths.py`` reads the prBoundary of every cell built into build/cells, the
       two-row THA and TDFFRS among them at 58 and 49 sites, and refuses one wider than 59 sites.
       ``tests/test_two_row_cells.py`` holds both to the two-row template. The routed check of tcount
       with a two-row THA and TDFFRS is not built, pending ``library:block:tcount``
   * - 12
     - With A falling from 2 to 0 at a 20 ps slew, STI's Y runs from 0 to 2 through the level-1 band
       without stopping. If every 0-2 output counts as passing a third level, that arc is timed at
       3VDD/4 instead of VDD/2. The two differ by about 0.42 of the output's 20 to 80% slew, some 42 ps
       at a 100 ps slew, so a characteriser and a plain deck that read the rule differently disagree by
       far more than 5% or 2 ps. Half-rail decoders may pause Y at VMID at ss and not at tt, and the
       arc would then change threshold between corners.
     - medium
     - One definition for both. An output passes a third level when it stays inside that level's output
       band for longer than its own 20 to 80% slew, or when it reverses. Only such arcs are timed at the
       midpoint next to the final level. Every other 0-2 arc is timed at VDD/2, and every arc at its
       last crossing.
     - ``benches/waveform.py``, which the energy study and its signoff benches use, and pytest cases of
       each kind of waveform in ``tests/test_energy_waveforms.py``. A 20 to 80% slew taken across a
       pause contains the pause, so we compare the time in the third level's band with the rest of that
       edge. The characteriser and the plain arc decks are not built, pending
       ``library:char:delay_thresholds``
   * - 13
     - With half-rail decoders, a model load took 8.5 to 9 s and a 10 ns transient at ss took 1.0 s on a
       96-device decoder netlist. THA alone (2 inputs, 6 transitions, 3 side states, 9 grid points, 324
       transients a corner) then needs about 11 CPU minutes. If THA and TDFFRS make up half of the 1,300
       transients, characterisation takes about 17 minutes and CI about 60.
     - medium
     - The CI stage table is measured again on the extracted THA and TDFFRS once the decoder is chosen,
       and side states that do not change a result are left out.
     - The energy study kept the ratioed decoder, so the 96-device half-rail netlist of this case does
       not arise. ``benches/char_cost.py`` timed one arc of each drawn cell on its extracted netlist and
       counts each cell's arcs after merging side states: a 10 ns transient of THA at ss takes 0.54 s,
       and with 40 ns transients the four drawn cells alone would take about 22 minutes on 2 cores (run
       cost-20261220T145947Z-8f44001, note Cost of characterising the drawn cells). The characterisation
       stage is not built, pending ``library:view:liberty``, whose row carries the figure

Review of the third plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A tcount_truth that counts up from 0000 through every carry length needs about 33 cycles. One
       TDFFRS and four THA settle in each cycle, so the period is at least 36 ns at ss, and at the
       reviewer's 0.69 s of CPU per simulated ns on about 560 extracted devices the ss run alone comes
       near 27 minutes, and CI over 60.
     - high
     - The bench loads its states through SET_B, RESET_B, INC at 2 or ``.ic`` on labelled storage nodes,
       and runs at most 16 cycles a corner. The CI table gets a row for it, measured on 2 cores.
     - not built; pending ``optern:spec:tcount_*`` and ``library:block:tcount``
   * - 15
     - A raised-threshold PTI with too strong a keeper fell at 59% of VDD (0.42 um keeper) down to 45%
       (4 um) on a ramp at tt, while it rose at 82%. A cell with it reads 65% arriving from 2 as a 2, yet
       a DC sweep in one direction and a truth bench that reaches 65% only from below both pass it.
     - high
     - Every dc bench takes both points of each decoder from slow ramps, and its rows hold both in the
       band. Every truth bench reaches 35% and 65% of VDD from above and from below.
     - For the ratioed decoder now drawn, ``sti_dc`` and ``tdffrs_switch`` sweep up and back down and
       print each point once for each direction under one row, and ``tests/test_second_runs.py`` matches
       sti_dc's points with a slow ramp within 0.3% of VDD. The walks of sti_truth, tmin_truth and
       tha_truth reach every band edge from both sides. tdffrs_truth captures 35% only after D sat at 0
       and 65% only after 2. The raised-threshold family is not studied, pending
       ``library:study:raised_threshold``, whose row carries both gaps
   * - 16
     - In a model with [1:0] ports, Icarus says "Bit selects are not currently supported in path
       declarations" and gives every bit the LSB's delay, so a 0 to 2 step took 0.9 ns where its arc
       said 1.4 ns. With scalar ports a 2 to 1 move took the 0-1 arc's delay, and the two bits of one
       output moving apart passed through 2'b11. A test that compares text passes all of it.
     - medium
     - Specify goes into a core module with scalar ports, both bits of one output move from one table
       entry, and a test runs Icarus over every transition, compares change times with Liberty and
       fails on any "sorry" line. Moves the simulator cannot select are listed as misses.
     - not built; pending ``library:view:verilog_specify``
   * - 17
     - A settle to within 5% of VDD of a level takes about 3.3 midpoint delays of a single-pole stage,
       so tcount settles in about 1.5 times the sum of its cells' delays. Any tolerance on that hand sum
       that passes the correct block also passes one twice as slow.
     - medium
     - The block's settle is compared within 30% with a second simulation of the bare path, TDFFRS and
       four THA extracted with ideal wires and the same settle rule. The hand sum is a lower bound only.
     - not built; pending ``library:block:tcount``
