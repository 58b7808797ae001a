# rocky-bitline

Rocky-bitline is the read path of a low-voltage SRAM macro on SKY130. One read bitline (RBL) carries 64 9T cells, each a 6T core with a three-device read port. N1 connects RBL to the inner node X under the read wordline, N2 pulls X to VSS when QB is high, and N3 ties X to RWL when Q is high. In an unselected row RWL is low, so X sits at 0 V through N2 or N3 whatever the cell stores, and every unselected cell leaks onto RBL alike (the 9T read port of *A 9T SRAM with data-independent read-bitline leakage and RBL boosting for ultra-low-voltage operation*, Section III.A). A PMOS precharge, a tri-state write driver, wordline drivers, a skewed-inverter read buffer and a strobed static latch complete the column. It reads any data pattern at 0.8 V and works from 0.8 V to 1.0 V between 0 C and 70 C.

```
   RIN0..63  WIN0..63
       |        |
  +----------------------+
  | row_drivers          |   64 RWL and 64 WWL wl_driver on VDDWL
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

Every figure below comes from one whole sign-off run, `signoff run signoff/rocky.toml` as `.ci/run` calls it on a clean clone, on schematic transistors with estimated wire loads. Nothing is drawn or extracted yet, and the model is not built, so no figure comes from an extracted layout or from the model.

| Result | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| 1: reads and writes of rows 0 and 63, four patterns, 0.8 V | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_cold, sf_cold | schematic |
| 2: '1' bitline above the trip point at the latch instant, 0.8 V | at least 100 mV | 157 mV (worst) | fs_cold | schematic |
| 3: read access time, RWL to DOUT, 0.8 V | at most 50 ns | 24.9 ns | ss_cold | schematic |
| 4: mismatch margin, mean less four sigma of 100 samples, 0.8 V | at least 40 mV | 259 mV | ss_cold | schematic |
| 4: the same | at least 40 mV | 165 mV | ff_hot at 0.8 V | schematic |
| 5: hold SNM, mean less four sigma of 100 samples | at least 60 mV | 284 mV | ss_cold | schematic |
| 6: standby leakage a bit | at most 20 nA | 11.7 nA | ff_hot (1.0 V) | schematic |
| 7: read energy | at most 0.5 pJ | 0.181 pJ | tt | schematic |
| model access time against the transistors | at most 10 % | not built | tt | model |
| main function at the top of the range | 0 bit errors | 0 | ff_hot (1.0 V) | schematic |
| main function at 1.0 V and at 0.9 V | 0 bit errors | 0 | every corner | schematic |
| time left on the weakest '0', mean less four sigma of 100 samples | at least 0 ns | 17.1 ns, 21.2 ns | ss_cold, fs_cold | schematic |
| stretch: correct read at 0.7 V | 0 bit errors | 0 | tt | schematic |
| stretch: access time at 1.0 V | at most 20 ns | 9.98 ns | tt | schematic |

The read-write testbench prints its design quantities at every corner. These are from the same run, at 0.8 V.

| Corner | '1' margin (mV) | Access (ns) | Read energy (pJ) | Trip point (V) | '0' time from row select (ns) | RWL delay (ns) |
|---|---|---|---|---|---|---|
| tt | 245 | 25.0 | 0.181 | 0.568 | 5.58 | 1.51 |
| ss_cold | 292 | 24.9 | 0.174 | 0.517 | 10.93 | 2.99 |
| ff_hot | 195 | 25.1 | 0.528 | 0.616 | 3.15 | 0.98 |
| fs_cold | 157 | 25.1 | 0.214 | 0.657 | 6.86 | 2.42 |
| sf_cold | 353 | 23.9 | 0.165 | 0.455 | 7.67 | 2.68 |

The read energy at ff_hot is mostly the leakage of the 128 wordline drivers on VDDWL during the read window. The row binds energy at tt only.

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

The strobe delay at 0.8 V and 1.0 V is set by the slow-NMOS corners, where a four-sigma weak cell still leaves more than 17 ns before the latch closes at 0.8 V. The write pulse covers the slowest cell flip at `fs_cold`, and the write pulse with the gap covers the recovery of the node written high at `sf_cold`. `column_rw` runs every corner at exactly these minimums.

## Building and testing

The project needs ngspice 45, xschem with the SKY130 PDK's xschemrc under `$PDK_ROOT/sky130A`, Tcl 8.6, GNU make, and the sign-off command `signoff`. `signoff run signoff/rocky.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Command | Does |
|---|---|
| `make sim` | netlists the leaf cells and runs the read-write bench of the whole column at the typical corner |
| `make test` | netlists the cells, runs the project's own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make crossings` | outside CI, runs the column and the hold SNM at the crossings of the supply, temperature and process ranges that the sign-off corners leave out (results in doc/design_notes.rst) |

`.ci/run` installs the Debian packages it needs, checks for the tools above and runs `make test`.

Leaf cells are xschem schematics in cells/ and are netlisted by make into build/spice/. The levels above them (tile8, periphery, column and row_drivers) are written in SPICE. The column carries estimated wire loads until it is drawn. Benches are plain ngspice decks in benches/. benches/lib/column_state.spice is generated by scripts/column_state.tcl.

CPU time of one run of each testbench at tt, measured with `/usr/bin/time ngspice -b run.sp` on the decks that `signoff sim signoff/rocky.toml BENCH --corner tt` writes. CI runs the stock ngspice 45 build, and design sessions on this machine run a faster build of the same version.

| Testbench | Supply | CPU time, stock build | CPU time, session build | Runs in a whole sign-off |
|---|---|---|---|---|
| column_rw | 0.8 V | 71.2 s | 14.2 s | 17, and 1 for the planted fault |
| column_standby | 1.0 V | 14.6 s | 3.8 s | 1 |
| cell_margin_mc | 0.8 V | 8.0 s | 2.4 s | 300 |
| snm_hold | 0.8 V | 0.1 s | 0.1 s | 100 |

A whole `.ci/run` on a clean clone, with an empty home folder and the stock ngspice build, took 13 min 39 s of wall time and 94 min 36 s of CPU time on 8 cores, of which `signoff run` spent 708 s on the rows and 110 s on the planted fault. Limited to 2 cores with `taskset -c 0,1`, the same run took 44 min 8 s.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason, and `make test` prints it. The layout, the extraction, the real-number model and the datasheet are not built yet, so every figure above comes from the schematic.
