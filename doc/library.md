# Library

The library holds the ternary cells of the architecture plan (section Cells), drawn one at a time
through the same path: schematic, generated layout, extraction, a truth bench that signoff runs at tt
and ss, and every drawn check. STI is drawn; the rest are rows of `signoff/pending`.

## Cells to come

| cell | function | rule it must keep |
|---|---|---|
| TMIN, TMAX | min and max of A and B | decoders of both inputs, networks to VSS, VMID and VDD |
| THA | sum and carry of A and B | the carry takes only 0 and 1, a reduced-swing output with the same band table |
| TDFFRS | edge flip-flop, SET_B and RESET_B active low, reset wins | too wide to be served by taps beside it, so well and substrate taps go inside, shown as VPB-VDD and VNB-VSS ties in its schematic; storage nodes labelled in the top cell |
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
