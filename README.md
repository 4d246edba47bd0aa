# Fostr

Fostr is a SKY130 standard-cell library for a sensor front end that brings eight asynchronous, slow-edged and noisy lines into a 1.8 V clock domain. Its cells condition each line with a CMOS Schmitt input and synchronise it, with equal rise and fall delay on slow edges. They sit in `sky130_fd_sc_hd` rows, abut the kit's cells and are placed and routed with them.

Every cell is generated from C++17 source by the project's own geometry core, which writes GDS, Magic `.mag` and LEF. Schematics and the Verilog functions in `cells/` are written by hand, never taken from the layout. Liberty and the Verilog `specify` delays come from the project's own characteriser, which simulates the extracted cells with ngspice. It also writes the clock, clear, setup, hold, recovery, removal and pulse-width arcs of flip-flops, which are checked on the kit's own `sky130_fd_sc_hd__dfrtp_1` until the library has a flip-flop of its own, and those of a synchroniser's chain of flip-flops.

| Cell | Function | State |
|---|---|---|
| `fostr__schmitt_inv_1` | six-transistor Schmitt inverter, Y = !A | drawn at 9 sites, Liberty at tt, ss and ff; re-sized for the runt band, which is at most 0.34 mV except 1.92 mV at ss 100 C, while its window misses four rows at fs and over temperature by up to 10 mV and its stepped check and noise count miss at one corner each (pending) |
| `fostr__schmitt_buf_1` | Schmitt buffer, X = A | drawn at 11 sites, Liberty at tt, ss and ff; runt band at X within 1 mV at every point; one output edge per noisy input edge at four corners and three at ss 100 C, where `sky130_fd_sc_hd__buf_1` gives 25 to 43; its window and skew miss five rows at fs and over temperature, as the inverter's does (pending) |
| `fostr__schmitt_sync2_1` | Schmitt input and two-flop synchroniser, double height | drawn at 34 columns of `fostr_dbl` (85.08 um2, against a goal of 55.05); its window at x is the buffer's and one edge a noisy leg at every corner, its runt band misses at ss 100 C, and its settling rows wait for their bench; a probe of the first flop's schematic puts its settling time constant at ss -40 C at 0.41 of `sky130_fd_sc_hd__dfrtp_1`'s; the drawn cell's wiring makes it larger, and both are far from what the MTBF row needs (pending) |
| `fostr__schmitt_sync3r_1` | three-flop synchroniser with reset, double height | not built |
| `fostr__mhdff_1` | metastability-hardened flip-flop | not built |

The block `frontend` in `block/` brings eight lines through the Schmitt buffer into a clock domain, with the reset through the Schmitt inverter and buffer. `make block` places and routes it among `sky130_fd_sc_hd` cells with OpenROAD-flow-scripts, and `signoff` checks its DRC and LVS and that it uses every row cell as now drawn.

What is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Use

    make        # build every view, the kit reference and the routed block, then run signoff on both configurations
    make test   # C++ unit tests (ctest) and integration tests (pytest)

The views are written to `build/`. The committed LEF, Liberty and Verilog in `lef/`, `lib/` and `verilog/` must equal the rebuilt ones, so `make views` rebuilds them and copies them there whenever a cell changes. `make liberty` characterises the two Schmitt cells only, because the synchroniser's RC-extracted netlist takes hours of ngspice (`doc/build.rst`); `make views` characterises every cell.

## Tools

The build needs CMake and a C++17 compiler, Python 3.11 or later with its `venv` module, Magic, KLayout, Netgen and ngspice, the `sky130A` PDK under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` for the routed block, Icarus Verilog for its simulation, and the `signoff` command. `make test` installs the packages of `tests/requirements.txt` into a venv under `build/` when Python lacks them. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

`make` runs `signoff run signoff/fostr.toml` on the library and then `signoff run signoff/kit_reference.toml`, which judges the characteriser's Liberty of `sky130_fd_sc_hd__dfrtp_1`, made from the kit's layout into `build/kit_reference` only, against fresh ngspice runs and the kit's own tables. `.ci/run` installs the system packages that the build uses and runs both commands, then prints `signoff/pending`. It fails when either `signoff` run ends in anything but `SIGNOFF PASS` or `SIGNOFF OPEN`.

## Documents

The reference manual is in `doc/`: the cells and their sizing (`doc/cells.rst`), the hysteresis benches and the sweep-method study (`doc/hysteresis.rst`), the hand-calculated thresholds (`doc/thresholds.rst`), the characterisation and Liberty (`doc/characterisation.rst`), the geometry core and the layouts (`doc/layout.rst`), the routed block (`doc/block.rst`), the build and its stage times (`doc/build.rst`) and the design review table (`doc/design_review.rst`).
