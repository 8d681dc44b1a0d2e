# Library

The library holds the ternary cells of the architecture plan (section Cells), drawn one at a time
through the same path: schematic, generated layout, extraction, a truth bench that signoff runs at tt
and ss, and every drawn check. STI, TMIN, THA and TDFFRS are drawn, THA and TDFFRS two rows tall on
the kit's unithddbl site. The rest are rows of `signoff/pending`.

| cell | function | rows | sites | area (um2) | note |
|---|---|---|---|---|---|
| STI | Y = 2 - A | 1 | 26 | 32.53 | doc/sti.md |
| TMIN | Y = min(A, B) | 1 | 46 | 57.56 | doc/tmin.md |
| THA | S = (A + B) mod 3, C = floor((A + B) / 3) | 2 | 58 | 145.14 | doc/tha.md |
| TDFFRS | edge flip-flop, SET_B and RESET_B active low, reset wins | 2 | 49 | 122.62 | doc/tdffrs.md |

The areas are the figures of `signoff run signoff/optern.toml` in the `make check` of the commit that
adds this table.

Each input of a ternary cell has the decoder that the energy study chose, drawn as one group of the
column planner: the paper's NTI and PTI with one low-threshold finger on the PTI pull-up, and two
inverters where the cell needs nti_b and pti_b. The note Energy study of the decoders gives the
families, the sizings and why the ratioed family stayed.

## Levels

A trit is one wire at one of three levels. VMID is a supply of its own.

| trit | level | output band, driven | input band, read correctly |
|---|---|---|---|
| 0 | VSS | at most 5% of VDD | at most 15% of VDD |
| 1 | VMID = VDD/2 | within 5% of VDD of VMID | within 15% of VDD of VMID |
| 2 | VDD | at least 95% of VDD | at least 85% of VDD |

Inputs are read correctly within their input bands, and outputs settle within their output bands,
at the two corners that the benches run: tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Every simulated
figure of the cell notes comes from these two corners. No other supply or temperature is verified,
and outside them these cases fail:

- With slow transistors at 1.60 V and 25 C, the PTI switching point of every cell falls below 65% of
  VDD, so an input at the top of the level-1 band reads as 2. Inputs within 5% of VDD of their levels,
  as the library's own outputs give, are still read correctly there.
- At the same corner, TDFFRS's Q falls from 2 to 1 more slowly after CLK than at ss at 100 C, so ss
  is not the slowest corner of that edge.
- With slow transistors at 1.60 V and -40 C, TDFFRS fails to capture a 1 that follows a 2 unless D has
  long settled before the clock edge, because the master's input gate passes VMID slowly there.

## Truth tables

`benches/ternary.py` derives the truth table of every function of the library from its definition (STI
as 2 - x, min, max, the sum and carry of the half adder, NTI, PTI and the multiplexer). The truth
benches, the Verilog tests and the audit of printed tables all read it. `tools/published_tables.py`
reads the truth tables printed in the four reference documents into `tests/fixtures/published/`, and a
test compares each with the derived table. Every row that disagrees, and every table whose function
its document leaves undefined, is a `published:` row of `signoff/pending`. The half adder of
Applications of XOR Gate Using Ternary Logic (Table 5) disagrees at 1+1, 1+2, 2+1 and 2+2.

## Cells to come

| cell | function | rule it must keep |
|---|---|---|
| TMAX | max of A and B | decoders of both inputs, networks to VSS, VMID and VDD |
| TLATCH | D-latch, open while CLK is high | storage nodes labelled in the top cell |
| TGATE | Y follows A while EN is high | two STIs in series ahead of the gate, so a band-edge input leaves in the output band; A is an input and Y an output |
| NTI, PTI | the decoders as cells | binary outputs |
| INV_1, INV_2 | binary inverters | no VMID |
| TAP, FILL | taps, and rails only | no met2 |

## Characterisation to come

- Delays and slews are timed at the last crossing of the midpoint next to the final level (VDD/4 or
  3VDD/4), in the characteriser and the plain arc decks alike.
- A setup, hold, recovery or removal trial passes only if Q settles and stays in the band of the level
  meant, and each D transition runs from both other starting levels of Q.
- The array's truth bench takes errors and levels from all 81 input states at nominal and band-edge
  levels, as well as from the 20 increments of the comparison.
