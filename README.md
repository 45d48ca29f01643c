# negpump

negpump is the negative high-voltage generator for the embedded flash of a SKY130 microcontroller. Two
three-stage NMOS charge pumps, clocked at 20 MHz on interleaved non-overlapping phases, run in parallel for the
shallow erase bias (-2.5 V, up to 100 uA) and chain into one six-stage pump for the deep bias (-5.0 V, awake within
10 us). Comparators on a resistor divider from the 1.2 V reference gate the clock, a further comparator senses
that the reference is present, and a sequencer synthesised from SystemVerilog to the kit's 1.8 V cells handles
enable, mode change, discharge and READY. It runs from VDDA 3.0 to 3.6 V over -40 to 85 C with a 100 pF load.

Sub-pump A wakes alone through the closed parallel switch until VNEG passes the wake trip (-2.13 V), where the
level shifters have swing at every corner. Sub-pump B then joins, in series for the deep level or in parallel for
the shallow one. While the reference is missing the sequencer waits in the wake with the pump stopped, and READY
falls as soon as the reference goes.

```
 CLK EN DEEP (1.8 V)                                   READY
      |                                                  ^
  +---v------------------ seq (sky130_fd_sc_hd, VCCD) ---+------+
  | pump_en b_en ser_on par_on dis_en lift_en sense_en taps      |<-- comp_q, ref_ok (lvldn)
  +---+------------------------------------------------------+---+
      | lvlup (1.8 V to VDDA)                                |
      v                                                      v
  clkgen --PA/BA--> subpump A --NA-- modesw --NB-- subpump B --> VNEG -- 100 pF + load
    ^     --PB/BB---------------------------------^            |
    |                nls (GND..VNEG) --> S_ser S_par S_gnd       |
    +-- comp x3 <-- TAPW, TAPS, TAPD -- divider (two strings) -----+
        reference-present comparator <-- VREF
                             discharge (power-down, lift) -------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | pump, clock drivers, comparator, level shifters |
| VCCD | supply | 1.60 to 1.95 V | sequencer and its level shifters |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | 1.8 V logic | 20 MHz clock |
| EN | input | 1.8 V logic | 1 runs, 0 discharges and stands by (resets the sequencer at once) |
| DEEP | input | 1.8 V logic | 1 series (-5.0 V), 0 parallel (-2.5 V) |
| VREF | input | 1.2 V | reference, loaded with up to 3 uA only while EN is high |
| VNEG | output | -5.25 to 0 V | negative output |
| READY | output | 1.8 V logic | VNEG is in the band of the mode asked for |

## Drawn core

Both sub-pumps are one cell, `subpump`, and the series, parallel and ground switches with their tank caps are
`modesw`. Each is drawn by a short Magic script (`layout/`) from the kit's device generators: every pump switch
with its reset device, gate diodes and well ties sits in its own p-well, split from its neighbours by n-well strips
inside one deep n-well at VDDA, and the stage capacitors are identical 19 x 19 um MIM units in one orientation.
`signoff run signoff/subpump.toml` and `signoff/modesw.toml` judge DRC (KLayout and Magic), LVS and one row on each
block from its extracted layout. Every bench of `signoff/negpump.toml` simulates the extracted core, capacitance
only; the other blocks are schematics with estimated wire loads.

| Cell | Area | Row on the block |
|---|---|---|
| subpump | 14761 um2 | `subpump_iout`: output current at 20 MHz into -2.6 V, at least 100 uA |
| modesw | 7362 um2 | `modesw_ron_par`, `modesw_ron_ser`: on-resistance at 100 uA, at most 200 Ohm |

The core (two sub-pumps and the mode switches) takes 0.037 mm2.

![subpump](docs/img/subpump.png) ![modesw](docs/img/modesw.png)

The whole-circuit benches other than `sequence` and `standby` run the sequencer as `rtl/seq.sv` in Icarus through
ngspice's d_cosim (`benches/seq_cosim.sp`), each output driving a kit inverter, because its kit cells were two
thirds of the devices. `sequence` and `standby` keep the synthesised cells as transistors.

## Results

Every figure below is from the schematic: no layout is drawn yet. Stretch rows gate nothing; the mismatch rows
(`*_mc_*`) list their 8 samples at tt.

| Row | Limit | Unit | At tt | Worst (where) | Status |
|---|---|---|---|---|---|
| function_tt | at least 5, at most 5 |  | 5 | 5 (tt) | met on the schematic |
| function | at least 5, at most 5 |  | 5 | 5 (tt) | met on the schematic |
| series_min | at least -5.25, at most -4.75 | V | -4.985 | -4.9669 (ss_cold iload=10u) | met on the schematic |
| series_max | at least -5.25, at most -4.75 | V | -4.919 | -4.9004 (ss_cold iload=10u) | met on the schematic |
| parallel_min | at least -2.8, at most -2.2 | V | -2.611, -2.576 | -2.6107 (tt iload=10u) | met on the schematic |
| parallel_max | at least -2.8, at most -2.2 | V | -2.479, -2.402 | -2.4017 (tt iload=100u) | met on the schematic |
| wake | at most 10 | us | 5.003 | 5.4009 (ss_cold iload=10u) | met on the schematic |
| pdown | at most 2 | us | 0.4074 | 0.46499 (ff_hot) | met on the schematic |
| soa_fwd_sequence | at most 0.3 | V | 0.8537 | 0.9507 (ss_cold) | missed on the schematic |
| soa_gox_sequence | at most 5.5 | V | 5.431 | 5.5862 (ff_hot) | missed on the schematic |
| soa_fwd_wake | at most 0.3 | V | 0.8618 | 0.9507 (ss_cold iload=10u) | missed on the schematic |
| soa_gox_wake | at most 5.5 | V | 5.431 | 5.5862 (ff_hot iload=10u) | missed on the schematic |
| soa_fwd_series | at most 0.3 | V | 0.8452 | 0.9268 (ss_cold iload=10u) | missed on the schematic |
| soa_gox_series | at most 5.5 | V | 6.343 | 7.3865 (ss_cold iload=10u) | missed on the schematic |
| soa_fwd_parallel | at most 0.3 | V | 0.854, 0.8438 | 1.1522 (ss_cold iload=100u) | missed on the schematic |
| soa_gox_parallel | at most 5.5 | V | 5.154, 5.147 | 5.4383 (ff_hot iload=10u) | met on the schematic |
| soa_fwd_pdown | at most 0.3 | V | 0.8287 | 0.9179 (ss_cold) | missed on the schematic |
| soa_gox_pdown | at most 5.5 | V | 6.638 | 7.5949 (ss_cold) | missed on the schematic |
| soa_fwd_standby | at most 0.3 | V | 0.5057 | 0.6382 (ss_cold) | missed on the schematic |
| soa_gox_standby | at most 5.5 | V | 3.3 | 3.6004 (ff_hot) | met on the schematic |
| standby | at most 1 | uA | 8.284 | 12.817 (ss_cold) | missed on the schematic |
| idd_parallel | at most 2 | mA | 0.5614 | 0.56139 (tt iload=100u) | met on the schematic |
| series_mc_min | at least -5.25, at most -4.75 | V | -4.995, -4.996, -4.975, -4.999, -4.991, -4.979, -4.992, -5.008 | -4.975 (tt iload=10u sample 3) | met on the schematic |
| series_mc_max | at least -5.25, at most -4.75 | V | -4.927, -4.933, -4.908, -4.932, -4.928, -4.916, -4.927, -4.938 | -4.9076 (tt iload=10u sample 3) | met on the schematic |
| parallel_mc_min | at least -2.8, at most -2.2 | V | -2.548, -2.602, -2.547, -2.583, -2.611, -2.601, -2.619, -2.545, -2.575, -2.578, -2.57, -2.581, -2.581, -2.579, -2.59, -2.568 | -2.6192 (tt iload=10u sample 7) | met on the schematic |
| parallel_mc_max | at least -2.8, at most -2.2 | V | -2.474, -2.449, -2.473, -2.446, -2.48, -2.483, -2.487, -2.471, -2.399, -2.408, -2.39, -2.394, -2.404, -2.415, -2.42, -2.397 | -2.3901 (tt iload=100u sample 3) | met on the schematic |
| model_wake | at most 15 | % | - |  () | not measured |
| seq_bench | at least 0, at most 0 |  | - |  () | not measured |
| seq_reset | at least 0, at most 0 |  | - |  () | not measured |
| flow_route | at least 0, at most 0 |  | - |  () | not measured |
| flow_setup_slow | at least 0 | ns | - |  () | not measured |
| flow_hold_slow | at least 0 | ns | - |  () | not measured |
| flow_setup_fast | at least 0 | ns | - |  () | not measured |
| flow_hold_fast | at least 0 | ns | - |  () | not measured |
| flow_derate | at least 5 | % | - |  () | not measured |
| parallel_150u_min | at least -2.8, at most -2.2 | V | -2.554 | -1.7786 (ss_cold iload=150u) | missed on the schematic (stretch) |
| parallel_150u_max | at least -2.8, at most -2.2 | V | -2.386 | -1.733 (ss_cold iload=150u) | missed on the schematic (stretch) |
| wake_5us | at most 5 | us | 5.003 | 5.4009 (ss_cold iload=10u) | missed on the schematic (stretch) |
| soa_fwd_wake_shallow | at most 0.3 | V | 0.8537, 0.828 | 0.9507 (ss_cold iload=10u) | missed on the schematic |
| soa_gox_wake_shallow | at most 5.5 | V | 5.431, 5.429 | 5.5862 (ff_hot iload=10u) | missed on the schematic |
| rewake | at most -1.5 | V | -2.471 | -2.457 (ff_hot) | met on the schematic |
| wake_shallow | at most 10 | us | - |  () | not measured |

Generated by `scripts/results_table.py` from the `.ci/run` of commit fc1fb47 on a clean clone with an empty HOME (2026-12-23, 37 min); its last line: SIGNOFF OPEN.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), Yosys with read_slang, ngspice with its d_cosim code model
and Icarus Verilog (iverilog, vvp), Magic, Python 3 with NumPy and pytest, and the sign-off command `signoff`,
which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises `rtl/seq.sv` to sky130_fd_sc_hd, writes its SPICE netlist, compiles it for d_cosim and draws the core into `build/` |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=wake CORNER=tt` | runs one bench at one corner |
| `make layout` | draws `subpump` and `modesw` with Magic into `build/layout/` |
| `make layout-png` | writes the pictures of the drawn cells in `docs/img/` (needs KLayout's Python module, `$PYTHON_EXE`) |
| `make crossings` | runs each block's bench at the crossings of the specification's ranges, and the whole circuit at the two other corners of the box; writes `docs/crossings_runs.md` |
| `make seq-extracted` | runs the sequencer's block bench with its kit cells from their extracted layout |
| `.ci/run` | installs what CI needs, runs `make test`, and prints the pending list and each bench's run time |

The test command is `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `negpump.sp` is the top level |
| `rtl/seq.sv` | the sequencer |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `benches/` | ngspice decks, one for each bench that the sign-off rows name; `blocks/` holds one short bench a block |
| `crossings/` | the configuration of the crossing runs (not run by CI) |
| `meas/soa.py` | largest junction forward bias and gate-oxide voltage of a run |
| `scripts/` | synthesis, netlist conversion and report helpers |
| `signoff/` | the sign-off configurations (`negpump`, and `subpump` and `modesw` for the drawn cells), the locked limits and the pending list |
| `tests/` | pytest tests; `cases/` holds their inputs, `faults/` the planted faults that the configurations list |
| `docs/` | review evidence and design failures; `doc/design_review.rst` holds the review table |
