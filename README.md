# rocky-bitline

Rocky-bitline is the read path of a low-voltage SRAM macro on SKY130. One read bitline (RBL) carries 64 9T cells, each a 6T core with a three-device read port. N1 connects RBL to the inner node X under the read wordline, N2 pulls X to VSS when QB is high, and N3 ties X to RWL when Q is high. In an unselected row RWL is low, so X sits at 0 V through N2 or N3 whatever the cell stores, and every unselected cell leaks onto RBL alike (the 9T read port of *A 9T SRAM with data-independent read-bitline leakage and RBL boosting for ultra-low-voltage operation*, Section III.A). A PMOS precharge, a tri-state write driver, wordline drivers, a skewed-inverter read buffer and a strobed static latch complete the column. It reads any data pattern at 0.8 V and works from 0.8 V to 1.0 V between 0 C and 70 C. Below 0.8 V the column runs in a low-voltage mode, in which a negative-bitline write assist under the input WA writes it down to 0.6 V at every corner and the read path, with its own strobe delay, strobe pulse and precharge time, reads it there. Every project row of the low-voltage mode is met.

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
  |   write_assist       |
  |   read_buffer, latch |
  +----------------------+
     PCHB WE D WA STROBE   DOUT
```

## Results

The datasheet, doc/datasheet.rst, gives the operation, the timing table, the electrical characteristics at every corner and against supply and temperature, the mismatch statistics, the model and its agreement with the transistors, and the conditions of use, with plots made by committed scripts.

Every figure below comes from one whole sign-off run of each configuration, as `.ci/run` calls it on a clean clone of commit bde6319 (`signoff run signoff/NAME.toml`). In signoff/rocky.toml the column is simulated from its extraction (capacitance only), while the wordline drivers, the 31 other cells of each active row and the testbenches of results 4 and 5 stay on schematic transistors, as the specification asks. The sign-off command calls a figure schematic when any block of its testbench is schematic, so the source column below is taken from the configuration. The configurations of kind analog simulate only drawn blocks and PDK devices placed in the testbench.

| Result | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| 1: reads and writes of rows 0 and 63, four patterns, 0.8 V | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_cold, sf_cold | extracted column, schematic drivers |
| 2: '1' bitline above the trip point at the latch instant, 0.8 V | at least 100 mV | 281 mV (worst) | fs_cold | extracted column, schematic drivers |
| 3: read access time, RWL to DOUT, 0.8 V | at most 50 ns | 25.0 ns | ss_cold | extracted column, schematic drivers |
| 4: mismatch margin, mean less four sigma of 100 samples, 0.8 V | at least 40 mV | 365 mV | ss_cold | schematic |
| 4: the same | at least 40 mV | 294 mV | ff_hot at 0.8 V | schematic |
| 5: hold SNM, mean less four sigma of 100 samples | at least 60 mV | 284 mV | ss_cold | schematic |
| 6: standby leakage a bit, D low | at most 20 nA | 4.66 nA | ff_hot (1.0 V) | extracted column, schematic drivers |
| 6: the same, column alone (signoff/column.toml) | at most 20 nA | 4.64 nA | ff_hot (1.0 V) | extracted column |
| 7: read energy | at most 0.5 pJ | 0.244 pJ | tt | extracted column, schematic drivers |
| model access time against the transistors | at most 10 % | 1.4 % | tt | model against extracted column |
| model access time, at every corner | at most 10 % | 2.5 % (worst) | sf_cold | model against extracted column |
| model '1' level at the latch instant | within 10 mV | 2.7 mV (worst) | ff_hot (1.0 V) | model against extracted column |
| model '0' time, RWL to RBL at the trip point | within 10 % | 6.7 % (worst) | fs_cold | model against extracted column |
| wrong or unknown model reads | 0 | 0 | every corner | model |
| main function at the top of the range | 0 bit errors | 0 | ff_hot (1.0 V) | extracted column, schematic drivers |
| main function at 1.0 V and at 0.9 V | 0 bit errors | 0 | every corner | extracted column, schematic drivers |
| read energy at ff, 70 C and at fs, 70 C, 0.8 V | at most 0.5 pJ | 0.278 pJ, 0.325 pJ | ff_hot, fs_cold at 70 C | extracted column, schematic drivers |
| '1' margin at fs, 70 C, 0.8 V | at least 100 mV | 247 mV | fs_cold at 70 C | extracted column, schematic drivers |
| time left on the weakest '0', mean less four sigma of 100 samples | at least 0 ns | 13.0 ns, 17.6 ns | ss_cold, fs_cold | schematic |
| one schematic cell read against 63 leaking cells | 0 bit errors | 0 | tt | schematic |
| stretch: correct read at 0.7 V | 0 bit errors | 0 | tt | extracted column, schematic drivers |
| stretch: access time at 1.0 V | at most 20 ns | 9.96 ns | tt | extracted column, schematic drivers |

The standby testbenches (`column_standby` and `column_leakage`) hold D low. With D high the write driver's data inverter adds the leakage of its PMOS (pfet_01v8_lvt, 1.5 um by 0.35 um), which is then off with the whole supply across it.

The read-write testbench's design quantities at every corner ('1' margin, access time, read energy, trip point, '0' time and RWL delay) are tabled in the datasheet. The '1' margins of the same run are 357, 389, 314, 281 and 450 mV at `tt`, `ss_cold`, `ff_hot` at 0.8 V, `fs_cold` and `sf_cold`, and 247 mV at fs, 70 C. They rose by about 70 mV when the read buffer's pull-down became lvt for 0.6 V, which lowers its trip point.

The drawn blocks are signed off on their own, on their extracted netlists alone. Each configuration has zero DRC errors in the PDK's KLayout deck and in Magic's full rules, and an LVS match in Netgen.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|---|---|
| signoff/tile8.toml | standby leakage a bit | at most 3 nA | 0.020 nA | 0.0034 nA | 2.12 nA | | |
| signoff/tile8.toml | RBL leakage, all-1 against all-0 (stretch) | at most 10 % | | | 0.54 % (worst) | | |
| signoff/periphery.toml | wrong latched values of a '1' and a '0' | 0 | 0 | 0 | 0 | 0 | 0 |
| signoff/periphery.toml | latch opening, STROBE to DOUT | at most 5 ns | 1.68 ns | 2.70 ns | 0.71 ns | 1.78 ns | 2.65 ns |
| signoff/periphery.toml | wrong latched values at 0.6 V | 0 | 0 | 0 | 0 | 0 | 0 |
| signoff/periphery.toml | latch opening at 0.6 V, within the 40 ns strobe pulse | at most 40 ns | 6.80 ns | 20.1 ns | 3.57 ns (ff, 70 C) | 12.6 ns | 24.3 ns |
| signoff/column.toml | standby leakage a bit, D low | at most 20 nA | 0.049 nA | 0.0044 nA | 4.64 nA | | |

The planted faults are caught: the N3 source tied to VSS in the bitcell's schematic gives 2 wrong reads in the project row `cell_read_tt`, N2 placed as a regular-threshold device in the bitcell's schematic puts the model's '0' time 45.2 % off the extracted column's in the project row `model_zero_time_tt`, the footer's gate placed on WA in place of WAB in the write assist's schematic takes the kick out of the project row `assist_kick_floor_tt`, and the N3 slip drawn in the bitcell's layout fails LVS in signoff/tile8.toml.

### Low-voltage read path

Project rows of signoff/rocky.toml and signoff/periphery.toml at 0.6 V and 0.7 V, from the same clean-clone run (`column_rw` on the extracted column with schematic drivers, `periphery_read` on the extracted periphery).

| Row | Limit | Figure | Corner |
|---|---|---|---|
| reads and writes of rows 0 and 63, four patterns, 0.6 V | 0 bit errors | 0 | every corner, and fs at 70 C |
| the same at 0.7 V | 0 bit errors | 0 | ss_cold, fs_cold (and tt, the stretch row) |
| '1' bitline above the trip point at the latch instant, 0.6 V | at least 100 mV | 151 mV (least of the corners), 119 mV | fs_cold, fs at 70 C |
| read energy at 0.6 V | at most 0.5 pJ | 0.127 pJ, 0.390 pJ, 0.432 pJ | tt, ff_hot at 0.6 V, fs at 70 C |
| time left on the weakest '0' at 0.6 V, mean less four sigma of 100 samples (`cell_margin_mc`, schematic) | at least 0 ns | 59.5 ns, 128.4 ns, 175.3 ns | ss_cold, fs_cold, sf_cold |
| wrong latched values of the periphery at 0.6 V | 0 | 0 | every corner |
| latch opening at 0.6 V, STROBE to DOUT | at most 40 ns | 24.3 ns (worst) | sf_cold |

At 0.6 V and 70 C much of the read energy is leakage over the 300 ns read cycle. At ff, 70 C the wordline drivers draw 0.247 pJ of the 0.390 pJ from VDDWL, and at fs, 70 C the column draws 0.249 pJ of the 0.432 pJ from VDD (doc/design_notes.rst, Read energy at 0.6 V). The '0' time from the row select at `ss_cold`, 0.6 V is 195.2 ns at mean plus four sigma of the same 100 samples, 19.8 ns inside the strobe delay.

### Low-voltage write path

Project rows of signoff/rocky.toml at 0.6 V, from the same clean-clone run. Every testbench here is schematic (`cell_write_mc` holds one cell with its write wordline driver and row, the write driver, the write assist, the extracted write bitline wire and 63 unselected cells as their access devices), and a mean less four sigma is over 100 mismatch samples.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| write slack, flip to the end of the 150 ns pulse, mean less four sigma | at least 0 ns | 95.0 ns, 62.1 ns | fs_cold, ss_cold |
| write slack, nominal | at least 0 ns | 101.7 ns (least) | every corner, and fs and sf at 70 C |
| kick of the low write bitline below VSS on the shallower write, up to the end of the write, nominal | at least 100 mV | 130.2 mV (least) | every corner |
| deepest level of the low write bitline below VSS up to the next write, nominal | at most 200 mV | 186.8 mV (most) | every corner |
| the kick's floor and ceiling with the MIM capacitor's low section against fs at 0 C and 70 C and its high section against sf at 0 C (signoff/kick.toml) | at least 100 mV, at most 200 mV | 107.1 mV, 186.8 mV | fs at 70 C, sf at 0 C |
| disturb margin, unselected cell with its write bitline 200 mV below VSS, mean less four sigma | at least 60 mV | 161.8 mV, 61.7 mV | sf, 70 C and fs, 70 C |
| hold SNM, mean less four sigma | at least 60 mV | 84.5 mV, 62.3 mV | fs_cold, fs at 70 C |

The hold SNM and the disturb margin at fs, 70 C are the tightest figures of the low-voltage mode. The kick barely lowers the hold margin there (107.7 mV mean against 108.1 mV without it), because the fast PMOS holds the cell against the access device's leakage. Without WA, both writes fail at `fs_cold`, 0.6 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| RWL0..RWL63 | in | read wordlines, active high |
| WWL0..WWL63 | in | write wordlines, active high |
| PCHB | in | RBL precharge, active low |
| WE | in | write enable, WBL and WBLB are driven while it is high |
| D | in | write data, WBL follows D and WBLB its complement |
| WA | in | write assist, asserted by the timing block during every write below 0.8 V and held low from 0.8 V to 1.0 V |
| STROBE | in | the latch is transparent while STROBE is high, and its falling edge is the latch instant |
| DOUT | out | latched read data, equal to the stored Q |
| RBL | inout | read bitline, brought out for the trip-point measurement |
| VDD, VSS | supply | column and periphery supply, wells and substrate |
| RIN0..63, WIN0..63 | in | row selects of row_drivers, from the macro's decoder |
| VDDWL | supply | wordline supply of row_drivers, apart so that the column's own current can be measured |

## Operation

A read starts with PCHB low, which holds RBL at VDD. PCHB rises, and the row select RIN rises trelease later, at t0. A cell holding 0 turns on N1 and N2 and discharges RBL. A cell holding 1 keeps N2 off while N3 lifts X toward RWL, so RBL stays high apart from leakage. STROBE rises at t0 + tSTB and falls tstrobe later, after which DOUT holds the stored value. The row select falls after the latch instant, and PCHB falls again for the precharge phase.

A write raises WE with D valid, pulses the row's write select for the write pulse, and drops WE the hold time after the write select falls, once WWL is down. The next read's row select may rise the write-to-read gap after the write select falls. Outside writes WBL and WBLB float. In standby every wordline and WE are low and PCHB stays low, so RBL is held at VDD. The standby figures hold with D low.

Below 0.8 V every write is assisted. WA rises the assist delay after WE, once the write driver has pulled the low write bitline to VSS, and falls with WE. In write_assist, WA first turns off the footer that connects the write driver's pull-down stacks (node VSSW) to VSS, and then drops the plate of a MIM capacitor, which kicks VSSW and with it the low write bitline below VSS, at 0.6 V at least 107 mV on the shallower write and at most 187 mV up to the next write over the corners and the MIM capacitor's sections. The kick strengthens the access device against the cell's pull-up. An assisted write leaves its low write bitline floating below VSS until the next write. From 0.8 V up WA is held low, the footer stays on and the column writes as a plain one.

The strobe delay depends on the supply alone and is the same at every corner and temperature. The macro's timing block launches the row select and the strobe together. Between table points every time is interpolated linearly in VDD. The column has no feedback amplifier and no self-biased block, so no stability or start-up figure applies.

The benches take these times from benches/timing.inc. The strobe delay, the write pulse, the write-to-read gap and the write signals' times are measured between the row selects, WE, WA and the strobe at the inputs of identical bench buffers.

| Supply | Strobe delay tSTB | Strobe pulse | Precharge release to row select | Precharge time | Write pulse | Write-to-read gap | WE hold after the write select | Assist delay, WE to WA |
|---|---|---|---|---|---|---|---|---|
| 0.6 V | 215 ns | 40 ns | 2 ns | 40 ns | 150 ns | 60 ns | 20 ns | 50 ns |
| 0.7 V | 44 ns | 10 ns | 2 ns | 16 ns | 80 ns | 40 ns | 8 ns | 20 ns |
| 0.8 V | 25 ns | 5 ns | 2 ns | 20 ns | 25 ns | 30 ns | 3 ns | WA low |
| 1.0 V | 10 ns | 5 ns | 2 ns | 10 ns | 10 ns | 10 ns | 3 ns | WA low |

The strobe pulse is the width at the latch's STROBE pin, which the bench buffer passes at least 39.0 ns, 9.9 ns and 5.0 ns wide at 0.6 V, 0.7 V and 0.8 V at `fs_cold`.

The strobe delay at 0.8 V and 1.0 V is set by the slow-NMOS corners, where a four-sigma weak cell still leaves more than 12 ns before the latch closes at 0.8 V. At 0.6 V and 0.7 V it covers the mean plus four sigma of the '0' time from the row select to RBX at `ss_cold` over 100 mismatch samples of `cell_margin_mc`, 195.2 ns in the sign-off run and 42.1 ns at 0.7 V outside it (`signoff sim signoff/rocky.toml cell_margin_mc --corner ss_cold --at vdd=0.7 --samples 100`), with 19.8 ns and 1.9 ns to spare, and the precharge time is the least that brings RBL within 5 mV of VDD at `sf_cold` (37.4 ns and 15.2 ns). The latch needs up to 24.3 ns to follow RBX at `sf_cold`, 0.6 V, so the strobe pulse is 40 ns there. The write pulse covers the slowest cell flip at `fs_cold`, and the write pulse with the gap covers the recovery of the node written high at `sf_cold`. At 0.6 V the assist delay covers the settling of the low write bitline at `fs_cold` (at most 28.5 ns in 100 mismatch samples), and a four-sigma weak cell flips more than 74 ns before the end of the pulse at `fs_cold` and `ss_cold`. `column_rw` runs every corner at exactly these minimums.

## Layout

The bitcell, the tile, the periphery and the column are drawn under the PDK's logic rules by short Magic scripts in layout/, which `make layout` runs into build/layout/. The bitcell is painted by hand. Its 6T core lies in one n-diffusion strip for the four NMOS with the PMOS strip in an n-well along the top edge, and its two halves are mirror images. N2 and N3 share the X contact in one strip beside the core and are mirror images of each other, with the same contacts and gate contacts, so the extraction gives them equal junctions. RBL, WBL, WBLB, VDD and VSS run the full height on metal2, and RWL, WWL and the VSS rail run across the cell on metal1. Every bitcell carries its own n-tap and p-tap, because the sign-off command checks the latch-up rules on the bitcell alone. The tile stacks eight cells mirrored in pairs, and the column stacks eight tiles above the periphery, whose precharge lies next to row 0.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| bitcell9t | 5.465 | 2.89 | 15.79 |
| tile8 | 5.465 | 23.12 | 126.35 |
| periphery | 5.465 | 46.665 | 255.02 |
| column | 5.465 | 231.625 | 1265.8 |

The first-cut wire loads assumed a cell of 4 um by 2.6 um. The drawn cell is wider because the read port sits beside the core, and taller because of the 1.26 um access devices and the two cross-coupling gate contacts. The extraction (`signoff run signoff/column.toml`, capacitance only) gives these wire capacitances against the estimates.

| Net | Extracted | Estimate |
|---|---|---|
| RBL, whole column | 33.7 fF | 34.6 fF (8 tiles of 4.2 fF and a 1 fF link) |
| RBL, one tile | 3.77 fF | 4.2 fF |
| RWL, one cell | 1.60 fF | 0.8 fF (4 um at 0.2 fF/um) |
| WWL, one cell | 1.66 fF | 0.8 fF |

The wire of the 31 other cells of a row in benches/lib/row_load.spice and the RBL wire of `cell_margin_mc` are taken from these figures.

The periphery holds the write assist along its bottom edge, with the footer's drain under the write driver's VSSW contact. VSSW crosses the bottom VSS rail on local interconnect through a gap in the substrate taps, so the kicked node carries no tap. The kick capacitor (3.9 um by 7.4 um, about 58 fF of plate area at 2 fF/um2) lies in metal3 and metal4 over the write driver, with VSSW on its top plate. The footer (14 um) and the 8 um pull-down pairs of the write driver are drawn as single tall strips, which makes the periphery twice as tall as before.

| Bitcell | Tile | Periphery | Column |
|---|---|---|---|
| ![bitcell](doc/layout_bitcell9t.png) | ![tile](doc/layout_tile8.png) | ![periphery](doc/layout_periphery.png) | ![column](doc/layout_column.png) |

The pictures are made by `make pictures` with scripts/layout_png.py from the built GDS.

## Building and testing

The project needs ngspice 45, xschem with the SKY130 PDK's xschemrc under `$PDK_ROOT/sky130A`, Magic, Netgen and KLayout with the PDK's set-up files, Icarus Verilog (iverilog and vvp) for the model, Tcl 8.6 with tcllib (math::statistics and math::special, Debian package tcllib), GNU make, and the sign-off command `signoff`. The plots outside CI need gnuplot (the Debian package gnuplot-nox). `signoff run signoff/rocky.toml` judges every row of the specification, and the configurations of kind analog judge the drawn blocks. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/rocky.toml | models | every row of the specification, on the extracted column with schematic wordline drivers, row loads, mismatch and hold testbenches, the model's agreement with the extracted column (`model_access`), and the two planted circuit faults |
| signoff/tile8.toml | analog | DRC, LVS and extraction of the bitcell and the tile, the tile's standby leakage (`tile8_leakage`), and the planted layout fault |
| signoff/periphery.toml | analog | DRC, LVS and extraction of the periphery, a '1' and a '0' read with the latch opening within the strobe pulse (`periphery_read`) |
| signoff/column.toml | analog | DRC, LVS and extraction of the whole column, its standby leakage without the wordline drivers (`column_leakage`) |
| signoff/kick.toml | models | the kick of the write assist and the write at 0.6 V (`cell_write_mc`) with the MIM capacitor's low section against fs at 0 C and 70 C and its high section against sf at 0 C |

| Command | Does |
|---|---|
| `make sim` | netlists the leaf cells, draws the column and runs the read-write testbench of the whole column at the typical corner |
| `make layout` | draws the bitcell, tile, periphery and column into build/layout/ |
| `make test` | netlists and draws everything, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make crossings` | outside CI, runs the column and the hold SNM from 0.6 V to 1.0 V at the crossings of the temperature and process ranges that the sign-off corners leave out (results in doc/design_notes.rst) |
| `make pictures` | redraws the layout pictures in doc/ |
| `make plots` | outside CI, runs the datasheet's testbenches into build/datasheet/ and redraws the datasheet's plots in doc/ with gnuplot |
| `make records` | outside CI, runs the long records through the model and writes them to doc/records/ |

`.ci/run` installs the Debian packages it needs, checks for the tools above and runs `make test`, which also runs the model's self-checking testbench in Icarus (`tclsh tests/model/run_tb.tcl build/model`).

Leaf cells are xschem schematics in cells/ and are netlisted by make into build/spice/. The levels above them (tile8, periphery, column and row_drivers) are written in SPICE, and the column's netlist is the schematic that its layout is compared with. Testbenches are plain ngspice decks in benches/. benches/lib/column_state.spice is generated by scripts/column_state.tcl. The real-number model is model/rocky_column.sv. Its testbench in the sign-off, `model_access`, is a command (scripts/model_access.tcl) that runs the decks in benches/model_access/ through ngspice at the run's corner, writes the model's parameter file, reads the extracted column, and replays the same edges on the model in Icarus.

CPU time of one run of each testbench alone, at the slowest of the corners that were timed, measured with `/usr/bin/time ngspice -b run.sp` (the ngspice on PATH, which CI runs) with the sign-off's start-up file (`SPICE_USERINIT_DIR=build/signoff/NAME/spice`) on the decks that a clean-clone sign-off run wrote, one deck at a time on an otherwise idle machine, and for `model_access` with `/usr/bin/time signoff sim signoff/rocky.toml model_access --corner C` (ngspice, Tcl and Icarus). The CPU time is user plus system time. The same deck takes 1.4 to 2 times as long under CI's load (doc/design_notes.rst, CPU time of column_rw under load).

| Testbench | Configuration | Slowest corner timed | Others timed | CPU time | Runs in a whole sign-off | Decks of commit |
|---|---|---|---|---|---|---|
| column_rw | rocky | fs_cold, 0.7 V | tt at 0.7 V and 0.6 V, fs_cold at 0.6 V, ss_cold at 0.8 V (103.4 s) | 123.6 s | 26 | bde6319 |
| column_standby | rocky | ff_hot, 1.0 V | its one corner | 38.5 s | 1 | bde6319 |
| cell_margin_mc | rocky | ss_cold, 0.8 V | tt at 0.8 V, sf_cold at 0.6 V (3.62 s) | 4.11 s | 601, and 1 for the planted circuit fault | bde6319 |
| snm_hold | rocky | ss_cold | 2 | 0.33 s | 300 | e175fe3 |
| cell_write_mc | rocky | ff_hot, 0.6 V | none | 2.31 s | 207, and 1 for the planted circuit fault | bde6319 |
| cell_disturb | rocky | sf, 70 C, 0.6 V | 1 | 0.42 s | 200 | e175fe3 |
| model_access (command, ngspice and Icarus) | rocky | sf_cold | none | 72.5 s | 5, and 1 for the planted circuit fault | bde6319 |
| tile8_leakage | tile8 | ff_hot | 2 | 0.89 s | 3 | e175fe3 |
| periphery_read | periphery | sf_cold, 0.6 V | sf_cold at 0.8 V (0.94 s, commit e175fe3) | 1.88 s | 10 | bde6319 |
| column_leakage | column | tt | none | 31.3 s | 3 | bde6319 |
| cell_write_mc | kick | fs, 0 C, MIM low | 2 | 2.87 s | 3 | e175fe3 |

A whole `.ci/run` on a clean clone of commit bde6319 with an empty home folder took 16 min 0 s of wall time and 111.9 min of CPU time (109.6 min user, 2.3 min system) on 8 cores (`/usr/bin/time -v bash .ci/run`), and limited to 2 cores (`taskset -c 0,1`) 50 min 13 s of wall time and 97.5 min of CPU time, with other work on some of the other cores. Every configuration ended in SIGNOFF PASS in both runs. The CPU time on 8 cores is higher because eight ngspice runs share the machine's cache. A later clean-clone run on 8 cores of commit f4b37ce, which changes documents only, took 20 min 45 s of wall time and 145.5 min of CPU time (143.7 min user, 1.8 min system), with the same verdicts and standby figures. It was not repeated on 2 cores. Earlier, a clean-clone run of commit e175fe3 took 10 min 24 s and 70.5 CPU min on 8 cores, against 29 min 50 s and 214.8 min before the testbenches were cut down (doc/design_notes.rst, Verification budget). The rows added since then are the read path at 0.6 V and 0.7 V and the '0' slack with mismatch at 0.6 V (300 more runs of `cell_margin_mc`).

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason, and `make test` prints it. Every row of the specification and every project row is met. The pending rows are the parts that are not built yet: the model and records below 0.8 V, and the 64 by 32 array.

These are known and recorded, and bind no row:
- The read energy at fs, 70 C is 0.480 pJ at 1.0 V, close to the 0.5 pJ that the specification binds at `tt`, 0.8 V, and no row binds it there (`make crossings`, doc/design_notes.rst, Crossings).
- The records in doc/records/ were made before the latch, the read buffer and the wordline drivers were re-sized for 0.6 V, and were not run again.
- The wordline drivers fall in about 22 ns at `ss_cold`, 0.6 V, against an aim of 3 ns (doc/design_notes.rst, Low-voltage write path), so WE is held 20 ns past the write select at 0.6 V.
- The kick's deepest level at `sf_cold` is 197.0 mV at 0.7 V and 190.5 mV at 0.75 V with nominal devices (`signoff sim signoff/rocky.toml cell_write_mc --corner sf_cold --at vdd=0.7 --samples 0`), close to the 200 mV at which `cell_disturb` holds unselected cells, which mismatch may pass. The disturb row binds 0.6 V only.
