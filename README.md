# rocky-bitline

Rocky-bitline is the read path of a low-voltage SRAM macro on SKY130. One read bitline (RBL) carries 64 9T cells, each a 6T core with a three-device read port. N1 connects RBL to the inner node X under the read wordline, N2 pulls X to VSS when QB is high, and N3 ties X to RWL when Q is high. In an unselected row RWL is low, so X sits at 0 V through N2 or N3 whatever the cell stores, and every unselected cell leaks onto RBL alike (the 9T read port of *A 9T SRAM with data-independent read-bitline leakage and RBL boosting for ultra-low-voltage operation*, Section III.A). A PMOS precharge, a tri-state write driver, wordline drivers, a skewed-inverter read buffer and a strobed static latch complete the column. It reads any data pattern at 0.8 V and works from 0.8 V to 1.0 V between 0 C and 70 C.

```
   RIN0..63  WIN0..63
       |        |
  +----------------------+
  | row_drivers          |   64 wl_driver (RWL), 64 wwl_driver (WWL), VDDWL
  +----------------------+
       | RWL0..63 | WWL0..63
  +----------------------+
  | tile8 x 8            |   row 63 at the top
  |   bitcell9t x 8 each |   RBL, WBL and WBLB run the full height
  +----------------------+
  | periphery            |   row 0 next to it
  |   precharge          |
  |   write_driver       |
  |   read_buffer, latch |
  +----------------------+
     PCHB WE D STROBE   DOUT
```

## Results

The datasheet, doc/datasheet.rst, gives the operation, the timing table, the electrical characteristics at every corner and against supply and temperature, the mismatch statistics, the model and its agreement with the transistors, and the conditions of use, with plots made by committed scripts.

Every figure below comes from one whole sign-off run of each configuration, as `.ci/run` calls it on a clean clone (`signoff run signoff/NAME.toml`). In signoff/rocky.toml the column is simulated from its extraction (capacitance only), while the wordline drivers, the 31 other cells of each active row and the testbenches of results 4 and 5 stay on schematic transistors, as the specification asks. The sign-off command calls a figure schematic when any block of its testbench is schematic, so the source column below is taken from the configuration. The configurations of kind analog simulate only drawn blocks and PDK devices placed in the testbench.

| Result | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| 1: reads and writes of rows 0 and 63, four patterns, 0.8 V | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_cold, sf_cold | extracted column, schematic drivers |
| 2: '1' bitline above the trip point at the latch instant, 0.8 V | at least 100 mV | 205 mV (worst) | fs_cold | extracted column, schematic drivers |
| 3: read access time, RWL to DOUT, 0.8 V | at most 50 ns | 25.3 ns | ss_cold | extracted column, schematic drivers |
| 4: mismatch margin, mean less four sigma of 100 samples, 0.8 V | at least 40 mV | 298 mV | ss_cold | schematic |
| 4: the same | at least 40 mV | 206 mV | ff_hot at 0.8 V | schematic |
| 5: hold SNM, mean less four sigma of 100 samples | at least 60 mV | 284 mV | ss_cold | schematic |
| 6: standby leakage a bit | at most 20 nA | 4.00 nA | ff_hot (1.0 V) | extracted column, schematic drivers |
| 6: the same, column alone (signoff/column.toml) | at most 20 nA | 4.02 nA | ff_hot (1.0 V) | extracted column |
| 7: read energy | at most 0.5 pJ | 0.244 pJ | tt | extracted column, schematic drivers |
| model access time against the transistors | at most 10 % | 1.6 % | tt | model against extracted column |
| model access time, at every corner | at most 10 % | 3.3 % (worst) | ss_cold | model against extracted column |
| model '1' level at the latch instant | within 10 mV | 0.36 mV (worst) | fs_cold | model against extracted column |
| model '0' time, RWL to RBL at the trip point | within 10 % | 2.6 % (worst) | ff_hot (1.0 V) | model against extracted column |
| wrong or unknown model reads | 0 | 0 | every corner | model |
| main function at the top of the range | 0 bit errors | 0 | ff_hot (1.0 V) | extracted column, schematic drivers |
| main function at 1.0 V and at 0.9 V | 0 bit errors | 0 | every corner | extracted column, schematic drivers |
| read energy at ff, 70 C and at fs, 70 C, 0.8 V | at most 0.5 pJ | 0.321 pJ, 0.440 pJ | ff_hot, fs_cold at 70 C | extracted column, schematic drivers |
| '1' margin at fs, 70 C, 0.8 V | at least 100 mV | 163 mV | fs_cold at 70 C | extracted column, schematic drivers |
| time left on the weakest '0', mean less four sigma of 100 samples | at least 0 ns | 14.6 ns, 20.7 ns | ss_cold, fs_cold | schematic |
| one schematic cell read against 63 leaking cells | 0 bit errors | 0 | tt | schematic |
| stretch: correct read at 0.7 V | 0 bit errors | 0 | tt | extracted column, schematic drivers |
| stretch: access time at 1.0 V | at most 20 ns | 10.2 ns | tt | extracted column, schematic drivers |

The read-write testbench prints its design quantities at every corner. These are from the same run of signoff/rocky.toml, at 0.8 V, with the extracted column.

| Corner | '1' margin (mV) | Access (ns) | Read energy (pJ) | Trip point (V) | '0' time from row select (ns) | RWL delay (ns) |
|---|---|---|---|---|---|---|
| tt | 285 | 25.4 | 0.244 | 0.534 | 7.21 | 1.41 |
| ss_cold | 325 | 25.3 | 0.234 | 0.489 | 13.99 | 3.09 |
| ff_hot | 230 | 25.3 | 0.321 | 0.584 | 4.07 | 0.79 |
| fs_cold | 205 | 25.9 | 0.265 | 0.614 | 8.26 | 1.61 |
| sf_cold | 385 | 24.2 | 0.216 | 0.430 | 11.26 | 3.16 |
| fs_cold at 70 C | 163 | 25.8 | 0.440 | 0.644 | 6.04 | 1.34 |

The drawn blocks are signed off on their own, on their extracted netlists alone. Each configuration has zero DRC errors in the PDK's KLayout deck and in Magic's full rules, and an LVS match in Netgen.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| signoff/tile8.toml | standby leakage a bit | at most 3 nA | 0.020 nA | 0.0034 nA | 2.12 nA | | |
| signoff/tile8.toml | RBL leakage, all-1 against all-0 (stretch) | at most 10 % | 0.03 % | 0.0003 % | 1.29 % | | |
| signoff/periphery.toml | wrong latched values of a '1' and a '0' | 0 | 0 | 0 | 0 | 0 | 0 |
| signoff/periphery.toml | latch opening, STROBE to DOUT | at most 5 ns | 1.83 ns | 3.39 ns | 0.61 ns | 2.75 ns | 2.41 ns |
| signoff/column.toml | standby leakage a bit | at most 20 nA | 0.046 nA | 0.0047 nA | 4.02 nA | | |

The planted faults are caught: the N3 source tied to VSS in the bitcell's schematic gives 2 wrong reads in the project row `cell_read_tt`, N2 placed as a regular-threshold device in the bitcell's schematic puts the model's '0' time 36.5 % off the extracted column's in the project row `model_zero_time_tt`, and the N3 slip drawn in the bitcell's layout fails LVS in signoff/tile8.toml.

## Ports

| Port | Direction | Function |
|---|---|---|
| RWL0..RWL63 | in | read wordlines, active high |
| WWL0..WWL63 | in | write wordlines, active high |
| PCHB | in | RBL precharge, active low |
| WE | in | write enable, WBL and WBLB are driven while it is high |
| D | in | write data, WBL follows D and WBLB its complement |
| STROBE | in | the latch is transparent while STROBE is high, and its falling edge is the latch instant |
| DOUT | out | latched read data, equal to the stored Q |
| RBL | inout | read bitline, brought out for the trip-point measurement |
| VDD, VSS | supply | column and periphery supply, wells and substrate |
| RIN0..63, WIN0..63 | in | row selects of row_drivers, from the macro's decoder |
| VDDWL | supply | wordline supply of row_drivers, apart so that the column's own current can be measured |

## Operation

A read starts with PCHB low, which holds RBL at VDD. PCHB rises, and the row select RIN rises trelease later, at t0. A cell holding 0 turns on N1 and N2 and discharges RBL. A cell holding 1 keeps N2 off while N3 lifts X toward RWL, so RBL stays high apart from leakage. STROBE rises at t0 + tSTB and falls tstrobe later, after which DOUT holds the stored value. The row select falls after the latch instant, and PCHB falls again for the precharge phase.

A write raises WE with D valid, pulses the row's write select for the write pulse, and drops WE after WWL has fallen. The next read's row select may rise the write-to-read gap after the write select falls. Outside writes WBL and WBLB float. In standby every wordline and WE are low and PCHB stays low, so RBL is held at VDD.

The strobe delay depends on the supply alone and is the same at every corner and temperature. The macro's timing block launches the row select and the strobe together. Between table points every time is interpolated linearly in VDD. The column has no feedback amplifier and no self-biased block, so no stability or start-up figure applies.

The benches take these times from benches/timing.inc. The strobe delay, the write pulse and the write-to-read gap are measured between the row selects and the strobe at the inputs of identical bench buffers.

| Supply | Strobe delay tSTB | Strobe pulse | Precharge release to row select | Precharge time | Write pulse | Write-to-read gap |
|---|---|---|---|---|---|---|
| 0.7 V | 60 ns | 5 ns | 2 ns | 40 ns | 60 ns | 40 ns |
| 0.8 V | 25 ns | 5 ns | 2 ns | 20 ns | 25 ns | 30 ns |
| 1.0 V | 10 ns | 5 ns | 2 ns | 10 ns | 10 ns | 10 ns |

The strobe delay at 0.8 V and 1.0 V is set by the slow-NMOS corners, where a four-sigma weak cell still leaves more than 14 ns before the latch closes at 0.8 V. The write pulse covers the slowest cell flip at `fs_cold`, and the write pulse with the gap covers the recovery of the node written high at `sf_cold`. `column_rw` runs every corner at exactly these minimums.

## Layout

The bitcell, the tile, the periphery and the column are drawn under the PDK's logic rules by short Magic scripts in layout/, which `make layout` runs into build/layout/. The bitcell is painted by hand. Its 6T core lies in one n-diffusion strip for the four NMOS with the PMOS strip in an n-well along the top edge, and its two halves are mirror images. N2 and N3 share the X contact in one strip beside the core and are mirror images of each other, with the same contacts and gate contacts, so the extraction gives them equal junctions. RBL, WBL, WBLB, VDD and VSS run the full height on metal2, and RWL, WWL and the VSS rail run across the cell on metal1. Every bitcell carries its own n-tap and p-tap, because the sign-off command checks the latch-up rules on the bitcell alone. The tile stacks eight cells mirrored in pairs, and the column stacks eight tiles above the periphery, whose precharge lies next to row 0.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| bitcell9t | 5.465 | 2.89 | 15.79 |
| tile8 | 5.465 | 23.12 | 126.35 |
| periphery | 5.465 | 22.79 | 124.55 |
| column | 5.465 | 207.75 | 1135.4 |

The first-cut wire loads assumed a cell of 4 um by 2.6 um. The drawn cell is wider because the read port sits beside the core, and taller because of the 1.26 um access devices and the two cross-coupling gate contacts. The extraction (`signoff run signoff/column.toml`, capacitance only) gives these wire capacitances against the estimates.

| Net | Extracted | Estimate |
|---|---|---|
| RBL, whole column | 33.7 fF | 34.6 fF (8 tiles of 4.2 fF and a 1 fF link) |
| RBL, one tile | 3.77 fF | 4.2 fF |
| RWL, one cell | 1.60 fF | 0.8 fF (4 um at 0.2 fF/um) |
| WWL, one cell | 1.66 fF | 0.8 fF |

The wire of the 31 other cells of a row in benches/lib/row_load.spice and the RBL wire of `cell_margin_mc` are taken from these figures.

| Bitcell | Tile | Column |
|---|---|---|
| ![bitcell](doc/layout_bitcell9t.png) | ![tile](doc/layout_tile8.png) | ![column](doc/layout_column.png) |

The pictures are made by `make pictures` with scripts/layout_png.py from the built GDS.

## Building and testing

The project needs ngspice 45, xschem with the SKY130 PDK's xschemrc under `$PDK_ROOT/sky130A`, Magic, Netgen and KLayout with the PDK's set-up files, Icarus Verilog (iverilog and vvp) for the model, Tcl 8.6, GNU make, and the sign-off command `signoff`. The plots outside CI need gnuplot (the Debian package gnuplot-nox). `signoff run signoff/rocky.toml` judges every row of the specification, and the configurations of kind analog judge the drawn blocks. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/rocky.toml | models | every row of the specification, on the extracted column with schematic wordline drivers, row loads, mismatch and hold testbenches, the model's agreement with the extracted column (`model_access`), and the two planted circuit faults |
| signoff/tile8.toml | analog | DRC, LVS and extraction of the bitcell and the tile, the tile's standby leakage (`tile8_leakage`), and the planted layout fault |
| signoff/periphery.toml | analog | DRC, LVS and extraction of the periphery, a '1' and a '0' read with the latch opening within the strobe pulse (`periphery_read`) |
| signoff/column.toml | analog | DRC, LVS and extraction of the whole column, its standby leakage without the wordline drivers (`column_leakage`) |

| Command | Does |
|---|---|
| `make sim` | netlists the leaf cells, draws the column and runs the read-write testbench of the whole column at the typical corner |
| `make layout` | draws the bitcell, tile, periphery and column into build/layout/ |
| `make test` | netlists and draws everything, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make crossings` | outside CI, runs the column and the hold SNM at the crossings of the supply, temperature and process ranges that the sign-off corners leave out (results in doc/design_notes.rst) |
| `make pictures` | redraws the layout pictures in doc/ |
| `make plots` | outside CI, runs the datasheet's testbenches into build/datasheet/ and redraws the datasheet's plots in doc/ with gnuplot |
| `make records` | outside CI, runs the long records through the model and writes them to doc/records/ |

`.ci/run` installs the Debian packages it needs, checks for the tools above and runs `make test`, which also runs the model's self-checking testbench in Icarus (`tclsh tests/model/run_tb.tcl build/model`).

Leaf cells are xschem schematics in cells/ and are netlisted by make into build/spice/. The levels above them (tile8, periphery, column and row_drivers) are written in SPICE, and the column's netlist is the schematic that its layout is compared with. Testbenches are plain ngspice decks in benches/. benches/lib/column_state.spice is generated by scripts/column_state.tcl. The real-number model is model/rocky_column.sv. Its testbench in the sign-off, `model_access`, is a command (scripts/model_access.tcl) that runs the decks in benches/model_access/ through ngspice at the run's corner, writes the model's parameter file, reads the extracted column, and replays the same edges on the model in Icarus.

CPU time of one run of each testbench, measured alone with `/usr/bin/time ngspice -b run.sp` (the ngspice on PATH, which CI runs) on the decks that the clean-clone sign-off run wrote, and for `model_access` with `/usr/bin/time tclsh scripts/model_access.tcl` in the environment that the sign-off command gives it. The read-write testbench takes over four times its first-cut time because the extracted column carries about 3,000 wire capacitors.

| Testbench | Configuration | Corner | CPU time | Runs in a whole sign-off |
|---|---|---|---|---|
| column_rw | rocky | tt, 0.8 V | 327 s | 18 |
| column_standby | rocky | ff_hot, 1.0 V | 101 s | 1 |
| cell_margin_mc | rocky | tt, 0.8 V | 27.5 s | 301, and 1 for the planted circuit fault |
| snm_hold | rocky | ss_cold | 0.25 s | 100 |
| model_access (command, ngspice and Icarus) | rocky | tt, 0.8 V | 249 s | 5, and 1 for the planted circuit fault |
| tile8_leakage | tile8 | tt | 1.5 s | 3 |
| periphery_read | periphery | tt | 1.5 s | 5 |
| column_leakage | column | tt | 36 s | 3 |

A whole `.ci/run` on a clean clone with an empty home folder took 33 min 9 s of wall time and 177 min of CPU time on 8 cores, while `make records` ran beside it on 3 of them. Without the model, a run on an otherwise idle machine had taken 21 min 42 s. A run limited to 2 cores was not made.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason, and `make test` prints it. The list is empty: every row of the specification and every project row is met, and the model, its comparison with the transistors, both circuit faults, the layout fault and the datasheet are built.

These are known and recorded, and bind no row:
- At 0.7 V, below the supply range, the latch does not open within the 5 ns strobe pulse at `ss_cold` and `fs_cold`, so those reads fail (doc/design_notes.rst and doc/records/records.rst). The stretch read at 0.7 V is held at `tt` only, where it passes.
- The read energy at fs, 70 C is 0.507 pJ at 0.9 V and 0.575 pJ at 1.0 V, where no row binds it (doc/design_notes.rst, Crossings).
- A CI run limited to 2 cores has not been made.
