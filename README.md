# optern

optern draws, verifies and characterises a library of ternary standard cells on SKY130 (sky130A). A trit is one wire with three levels: VSS for 0, VMID = VDD/2 for 1 and VDD for 2, with VMID as a supply of its own. The cells sit on the kit's unithd site, so they place in sky130hd rows and abut the kit's own cells.

The generator is one C++17 program, `optern`. It reads each cell's schematic from `cells/`, places the devices with the schematic's sizes, draws its own wiring, checks the shapes against rules generated from the kit's Magic tech file, and writes GDS, Magic, LEF and CDL views.

## Cells

| cell | function | status |
|---|---|---|
| sti | Y = 2 - A | drawn and signed off in its drawn checks and benches |
| tmin | Y = min(A, B) | drawn and signed off in its drawn checks and benches |
| tha | S = (A + B) mod 3, C = floor((A + B) / 3) | drawn two rows tall and signed off in its drawn checks and benches |
| tdffrs | Q takes D on the rising edge of CLK, SET_B low forces 2, RESET_B low forces 0 and wins | drawn two rows tall and signed off in its drawn checks and benches, with two planted faults caught |

Every other cell, slice, view and flow of the specification is still to come; `signoff/pending` lists each with its reason.

## Setting up

The project needs a machine with the sky130A kit under `PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Icarus Verilog, CMake, g++ and Boost, and the sign-off command `signoff`. `signoff` is a tool the project needs and never edits: only a run whose last line is `SIGNOFF PASS` is signed off.

    make            # builds the library into build/: generator, size table, views, extracted netlists
    make check      # the same, then `signoff run signoff/optern.toml` and the pytest suite
    make install    # copies the generator to PREFIX/bin/optern, PREFIX being /usr/local unless given
    make energy     # the energy study of the decoders, JOBS=N workers; CI runs its tests, not the study
    make cost       # times one characterisation arc of each cell on its extracted netlist, JOBS=N workers

The tests run in `build/venv`, which make creates once with the pins of `requirements.txt` and makes again only when that file changes. It holds pytest, gdstk and klayout for the tests, matplotlib for plots, and numpy as they need it. `make test PYTHON=...` runs them with another interpreter instead, which then brings its own packages.

`.ci/run` installs the apt packages the project uses (libboost-dev, cmake, g++, make, patch and python3-venv), runs `make check` and prints `signoff/pending`. Every package the specification names is served by Debian or PyPI here, so nothing stands in for one.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the generator: geom, tech (layer map, generated rule table), io (GDS, .mag, LEF, CDL), layout (row template, device strips, column placement, wiring, the cell router), check (the rule guard), cells |
| tools/ | the rule table generator, the size check, the stage timer, the audit of printed truth tables |
| cells/ | schematics, the source of every device size |
| benches/ | ngspice decks run by signoff, their generator and post-processing, the truth tables, the energy study of the decoders with its list of sizings, the timing of one characterisation arc of each cell, and the comparison of TDFFRS's latch with the latch of two cross-coupled STIs |
| verilog/ | the library's Verilog model, two bits per trit |
| lef/ | committed LEF views, equal to the rebuilt ones |
| signoff/ | optern.toml, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds inputs the project wrote, tests/fixtures files taken from elsewhere |
| requirements.txt | the pinned Python packages of the test venv |
| doc/ | engineering notes |

## Commands

`make` leaves the generator at `build/cmake/optern` and puts nothing on the path. Call it there, or run `make install` (or `make install PREFIX=$HOME/.local`) and call `optern`. It reads schematics from `cells/` and the size table from `build/sizes.tsv` relative to the working folder, so run it from the repository's root or give `--cells` and `--sizes`.

    optern cell NAME --out DIR [--cells DIR] [--sizes FILE]
    optern shapes FILE --out DIR
    optern list

`optern cell` refuses an unknown cell, a missing or wrong `PDK_ROOT`, a missing or garbled schematic, a device size that the size table (`build/sizes.tsv`, written by `tools/check_sizes.py`) does not list as simulated cleanly at tt and ss, a schematic whose devices differ from what the cell's code wires, and a layout that breaks a rule of the guard. Views are written under temporary names and renamed only once all are complete. `optern shapes` writes the views of a cell given as plain rectangles, which the tests use.
