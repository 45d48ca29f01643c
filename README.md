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
falls as soon as the reference goes. `docs/datasheet.md` is the integrator's guide, with the electrical
characteristics over the corners and the main curves.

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
inside one deep n-well at VDDA. Every capacitor that can see more than 5.0 V is a stacked series pair, a
cap_mim_m3_1 under a cap_mim_m3_2 in one footprint, so each MIM carries half: the stage capacitors are eight
identical 19 x 19 um pairs a stage in one orientation, the boost caps 10 x 10 um pairs and the tank caps eight
15.5 x 15.5 um pairs a node.
`signoff run signoff/subpump.toml` and `signoff/modesw.toml` judge DRC (KLayout and Magic), LVS and one row on each
block from its extracted layout. Every bench of `signoff/negpump.toml` simulates the extracted core, capacitance
only; the other blocks are schematics with estimated wire loads.

| Cell | Area | Row on the block |
|---|---|---|
| subpump | 22993 um2 | `subpump_iout`: output current at 20 MHz into -2.6 V, at least 100 uA |
| modesw | 11191 um2 | `modesw_ron_par`, `modesw_ron_ser`: on-resistance at 100 uA, at most 200 Ohm |

The core (two sub-pumps and the mode switches) takes 0.057 mm2, above the plan's 0.04 mm2, because the series
pairs need twice the footprint of single MIMs for the same capacitance.

![subpump](docs/img/subpump.png) ![modesw](docs/img/modesw.png)

The whole-circuit benches other than `standby` run the sequencer as `rtl/seq.sv` in Icarus through ngspice's
d_cosim (`benches/seq_cosim.sp`), each output driving a kit inverter, because its kit cells were two thirds of the
devices and kept the sequence bench at 30 min a run. `standby` keeps the synthesised cells as transistors, for
their leakage.

## Device ratings

Every transient bench runs `meas/soa.py` after ngspice. It reads the largest junction forward bias, gate-oxide
voltage and voltage across any MIM capacitor of the run, with the device and the instant, from the flattened
netlist and the saved node voltages. The specification's rows hold the first two to 0.3 V and 5.5 V; the project's
`mim_*` rows hold the third to the kit's 0 to 5.0 V on every whole-circuit bench, and the block benches print it.
The `precharged` bench enables the macro with VNEG held at -5.5 V (deep) or -2.75 V (shallow) through 200 Ohm, and
drops EN 0.2 us into a discharge from -5.0 V, with rows for READY, the band and the three ratings.

The pump core does not yet meet these ratings, as `signoff/pending` lists: its p-wells forward-bias at starts,
joins and hand-overs, the caps of the output stages carry up to 8.75 V, and a start against a precharged VNEG puts
8.5 V across an output-stage oxide. `benches/stage/study.py` compares well schemes on one pump stage; its figures
are in `docs/failures.md` and the cases in `doc/design_review.rst` (S1 to S10).

## Model

`model/negpump.sv` is a real-number SystemVerilog model of the whole macro for chip simulation, written from the
charge-transfer law of each sub-pump. Its logic is `rtl/seq.sv` itself. Each sub-pump delivers C (V - Voc) / N per
pumping cycle, with Voc = -N VDDA / (1 + alpha), so that its output resistance is N / (f C); the two run alone,
in parallel or chained by the sequencer's switch outputs, and the clock gate acts on each half-cycle. The
divider is its three trip levels scaled with VREF, the comparator its offset and delay, and the discharge, the lift
and the parallel drive's clamp are currents against VNEG. Its ports are those of the macro, with VDDA and VREF as
`real` inputs, VNEG as a `real` output and the load current as a further `real` input, ILOAD (A, into VNEG); the
load capacitance is the parameter C_LOAD (100 pF). It runs in Icarus (`iverilog -g2012`), which takes real ports and
real parameters as written.

The `model` bench (`model/characterise.py`) takes the parameters at each corner from block simulations through
signoff's header and netlist: each sub-pump's open-circuit level and output resistance at 20 MHz from two load
points, the divider's trips and load, the comparator's offset and delay, and the pull-up currents at two levels.
It then runs the model and its own transistor wake-up (the `wake` deck, stopped once VNEG is 100 mV inside the
band) and prints `wake_err_pct` with the model's figures and parameters. Records too long for CI run on the model
as make targets (`make model-records`), with each corner's parameters from a named run in
`docs/data/model_params.csv`; their results are in `docs/data/` and plotted in the datasheet.

## Sequencer logic

`benches/seqbench.sv` is a self-checking testbench of the sequencer around the model: a wake in each mode, both
mode changes, power-down with CLK stopped at the instant EN falls, a second wake, EN pulses shorter than a clock
period, DEEP changing during the wake and the lift, the settling mask, the lift's overshoot, and a reference that
never arrives, then arrives late and is lost. `benches/seq_reset.sv` starts every flop unknown, drops EN with no
clock, then releases it, and counts the outputs that are ever unknown after that. `flow/run.py` takes `rtl/seq.sv`
through the stock OpenROAD flow for sky130_fd_sc_hd (`flow/config.mk`, `flow/seq.sdc`) at 20 MHz, repaired at the
kit's slow and fast Liberty corners with a 5 % derate, routed and filled, then times the routed netlist with one
corner loaded at a time (`flow/sta.tcl`). The flow's `make lvs` fails as installed and is not run.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; its row must fail there.

| Fault | Patch | Caught by |
|---|---|---|
| A phase instance of the clock generator copied from the one before it | `tests/faults/clkgen_phase_copy.patch` | `subpump_iout` (`signoff/subpump.toml`) |
| A p-well tap of the drawn sub-pump left without its via | `tests/faults/well_tap_via.patch` | LVS (`signoff/subpump.toml`) |
| The deep string's partial divider unit typed one decimal place short | `tests/faults/divider_unit_slip.patch` | `model_series`, the model's deep level |
| The state flops' asynchronous reset left out | `tests/faults/seq_state_reset.patch` | `seq_reset` |

## Results

Every ngspice bench of `signoff/negpump.toml`, the model bench's block and wake runs included, runs the
sub-pumps and mode switches from their extracted layout (capacitance only) and every other block from its
schematic, so signoff reads each row as met or missed "on the schematic". The model rows (`model_*`) are the
model's figures with that corner's block parameters; `seq_bench`, `seq_reset` and the `flow_*` rows come from
Icarus and OpenROAD at one corner ("configured"). Stretch rows gate nothing; the mismatch rows (`*_mc_*`) list their 8 samples at tt. The margin is the
worst value's distance to the nearer bound, negative where the row is missed; every missed row is in
`signoff/pending` with its reason.

| Row | Limit | Unit | At tt | Worst (where) | Margin | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 5, at most 5 |  | 5 | 5 (tt) | 0 | met on the schematic |
| function | at least 5, at most 5 |  | 5 | 5 (tt) | 0 | met on the schematic |
| series_min | at least -5.25, at most -4.75 | V | -5.044 | -5.046 (ff_hot iload=10u) | 0.204 | met on the schematic |
| series_max | at least -5.25, at most -4.75 | V | -4.965 | -4.9639 (ss_cold iload=10u) | 0.2139 | met on the schematic |
| parallel_min | at least -2.8, at most -2.2 | V | -2.72, -2.693 | -2.7296 (ff_hot iload=10u) | 0.0704 | met on the schematic |
| parallel_max | at least -2.8, at most -2.2 | V | -2.536, -2.48 | -2.445 (ff_hot iload=100u) | 0.245 | met on the schematic |
| wake | at most 10 | us | 4.45 | 4.5518 (ss_cold iload=10u) | 5.448 | met on the schematic |
| pdown | at most 2 | us | 0.4062 | 0.45796 (ff_hot) | 1.542 | met on the schematic |
| soa_fwd_sequence | at most 0.3 | V | 0.7872 | 0.8809 (ss_cold) | -0.5809 | missed on the schematic |
| soa_gox_sequence | at most 5.5 | V | 5.465 | 5.4648 (tt) | 0.0352 | met on the schematic |
| soa_fwd_wake | at most 0.3 | V | 0.7002 | 0.8028 (ss_cold iload=10u) | -0.5028 | missed on the schematic |
| soa_gox_wake | at most 5.5 | V | 4.864 | 4.8643 (tt iload=10u) | 0.6357 | met on the schematic |
| soa_fwd_series | at most 0.3 | V | 0.7002 | 0.8083 (ss_cold iload=10u) | -0.5083 | missed on the schematic |
| soa_gox_series | at most 5.5 | V | 5.06 | 5.0602 (tt iload=10u) | 0.4398 | met on the schematic |
| soa_fwd_parallel | at most 0.3 | V | 0.6982, 0.6958 | 0.8232 (ss_cold iload=10u) | -0.5232 | missed on the schematic |
| soa_gox_parallel | at most 5.5 | V | 4.802, 4.709 | 4.8477 (ff_hot iload=10u) | 0.6523 | met on the schematic |
| soa_fwd_pdown | at most 0.3 | V | 0.7221 | 0.8165 (ss_cold) | -0.5165 | missed on the schematic |
| soa_gox_pdown | at most 5.5 | V | 5.237 | 5.2372 (tt) | 0.2628 | met on the schematic |
| soa_fwd_standby | at most 0.3 | V | 0.5703 | 0.7366 (ss_cold) | -0.4366 | missed on the schematic |
| soa_gox_standby | at most 5.5 | V | 3.321 | 3.6059 (ff_hot) | 1.894 | met on the schematic |
| standby | at most 1 | uA | 0.004995 | 0.09668 (ss_cold) | 0.9033 | met on the schematic |
| idd_parallel | at most 2 | mA | 0.6412 | 0.64123 (tt iload=100u) | 1.359 | met on the schematic |
| series_mc_min | at least -5.25, at most -4.75 | V | -5.05, -5.034, -5.05, -5.02, -5.033, -5.018, -5.043, -5.046 | -5.0502 (tt iload=10u sample 1) | 0.1998 | met on the schematic |
| series_mc_max | at least -5.25, at most -4.75 | V | -4.973, -4.964, -4.971, -4.947, -4.963, -4.94, -4.972, -4.968 | -4.9396 (tt iload=10u sample 6) | 0.1896 | met on the schematic |
| parallel_mc_min | at least -2.8, at most -2.2 | V | -2.694, -2.733, -2.691, -2.709, -2.682, -2.719, -2.722, -2.735, -2.696, -2.711, -2.699, -2.69, -2.694, -2.701, -2.698, -2.699 | -2.7347 (tt iload=10u sample 8) | 0.0653 | met on the schematic |
| parallel_mc_max | at least -2.8, at most -2.2 | V | -2.509, -2.545, -2.511, -2.509, -2.501, -2.536, -2.5, -2.512, -2.463, -2.484, -2.467, -2.47, -2.46, -2.469, -2.483, -2.456 | -2.5453 (tt iload=10u sample 2) | 0.2547 | met on the schematic |
| model_wake | at most 15 | % | 6.986 | 7.9601 (ss_cold) | 7.04 | met on the schematic |
| seq_bench | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| seq_reset | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| flow_route | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| flow_setup_slow | at least 0 | ns | 36.35 | 36.348 (tt) | 36.35 | met |
| flow_hold_slow | at least 0 | ns | 0.8553 | 0.8553 (tt) | 0.8553 | met |
| flow_setup_fast | at least 0 | ns | 38.66 | 38.662 (tt) | 38.66 | met |
| flow_hold_fast | at least 0 | ns | 0.1059 | 0.1059 (tt) | 0.1059 | met |
| flow_derate | at least 5 | % | 5 | 5 (tt) | 0 | met |
| parallel_150u_min | at least -2.8, at most -2.2 | V | -2.677 | -2.6961 (ss_cold iload=150u) | 0.1039 | met on the schematic (stretch) |
| parallel_150u_max | at least -2.8, at most -2.2 | V | -2.429 | -2.4291 (tt iload=150u) | 0.2291 | met on the schematic (stretch) |
| wake_5us | at most 5 | us | 4.45 | 4.5518 (ss_cold iload=10u) | 0.4482 | met on the schematic (stretch) |
| soa_fwd_wake_shallow | at most 0.3 | V | 0.6907, 0.6776 | 0.8157 (ss_cold iload=100u) | -0.5157 | missed on the schematic |
| soa_gox_wake_shallow | at most 5.5 | V | 4.637, 4.569 | 4.7232 (ss_cold iload=10u) | 0.7768 | met on the schematic |
| rewake | at most -1.5 | V | -2.788 | -2.7232 (ff_hot) | 1.223 | met on the schematic |
| wake_shallow | at most 10 | us | 2.026, 6.1 | 7.5489 (ff_hot iload=100u) | 2.451 | met on the schematic |
| series_window | at least 4 |  | 5 | 5 (tt iload=10u) | 1 | met on the schematic |
| parallel_window | at least 4 |  | 5 | 5 (tt iload=10u) | 1 | met on the schematic |
| modechange_min | at least -5.25, at most -4.75 | V | -5.048 | -5.0514 (ss_cold) | 0.1986 | met on the schematic |
| modechange_max | at least -5.25, at most -4.75 | V | -4.972 | -4.873 (ss_cold) | 0.123 | met on the schematic |
| modechange_ready | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met on the schematic |
| soa_fwd_modechange | at most 0.3 | V | 0.7473 | 0.84 (ss_cold) | -0.54 | missed on the schematic |
| soa_gox_modechange | at most 5.5 | V | 5.328 | 5.3683 (ss_cold) | 0.1317 | met on the schematic |
| misuse_vneg | at least -5.25 | V | -5.034 | -5.0381 (ff_hot) | 0.2119 | met on the schematic |
| misuse_ready | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met on the schematic |
| misuse_recovers | at least 1, at most 1 |  | 1 | 1 (tt) | 0 | met on the schematic |
| misuse_ready_drop | at most 300 | ns | 162.6 | 162.7 (ff_hot) | 137.3 | met on the schematic |
| soa_fwd_misuse | at most 0.3 | V | 0.7468 | 0.829 (ss_cold) | -0.529 | missed on the schematic |
| soa_gox_misuse | at most 5.5 | V | 5.323 | 5.3274 (ss_cold) | 0.1726 | met on the schematic |
| model_series | at least -5.25, at most -4.75 | V | -5.014 | -5.0139 (tt) | 0.2361 | met on the schematic |

Generated by `scripts/results_table.py` from the `.ci/run` of commit 0e56fc8 on a clean clone with an empty HOME
(2026-12-24, 39 min); its last line for negpump: SIGNOFF OPEN. The table it gives is the same, figure for figure, as
that of the run of commit ae64a36, which the datasheet names. Its planted faults were both caught (faults: 2 of 2).

The same run judged the drawn cells:

| Configuration | Row | tt | ss_cold | ff_hot | Limit | Verdict |
|---|---|---|---|---|---|---|
| `signoff/subpump.toml` | subpump_iout (uA) | 141.1 | 138.1 | 141.1 | at least 100 | SIGNOFF OPEN: met, open while the bench's clock generator and level shifter are not drawn |
| `signoff/modesw.toml` | modesw_ron_par (Ohm) | 65.4 | 54.2 | 74.6 | at most 200 | SIGNOFF PASS |
| `signoff/modesw.toml` | modesw_ron_ser (Ohm) | 67.0 | 55.7 | 76.1 | at most 200 | SIGNOFF PASS |

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), Yosys with read_slang, ngspice with its d_cosim code model
and Icarus Verilog (iverilog, vvp), Magic, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest
(and Matplotlib for `make datasheet`), and the sign-off command `signoff`,
which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises `rtl/seq.sv` to sky130_fd_sc_hd, writes its SPICE netlist, compiles it for d_cosim and draws the core into `build/` |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=wake CORNER=tt` | runs one bench at one corner |
| `make stage-study` | runs the one-stage study of the well schemes at tt, ss_cold and ff_hot into `build/stage/` |
| `make layout` | draws `subpump` and `modesw` with Magic into `build/layout/` |
| `make layout-png` | writes the pictures of the drawn cells in `docs/img/` (needs KLayout's Python module, `$PYTHON_EXE`) |
| `make crossings` | runs each block's bench at the crossings of the specification's ranges, and the whole circuit at the two other corners of the box; writes `docs/crossings_runs.md` |
| `make seq-extracted` | runs the sequencer's block bench with its kit cells from their extracted layout |
| `make model-params RUN_NAME="..."` | collects each corner's model parameters from a sign-off run (`RUN_SPEC`, default `build/signoff/negpump/spec`) into `docs/data/model_params.csv` |
| `make model-records` | runs the long records on the model: parallel load regulation, ripple against load, wake against VDDA |
| `make datasheet RUN_NAME="..."` | writes the datasheet's plots in `docs/img/` from the run and the records |
| `.ci/run` | installs what CI needs, runs `make test`, and prints the pending list and each bench's run time |

The test command is `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `negpump.sp` is the top level |
| `rtl/seq.sv` | the sequencer |
| `model/` | the real-number model, its testbench, its command bench and the records |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `benches/` | ngspice decks, one for each bench that the sign-off rows name, and the sequencer's Icarus benches; `blocks/` holds one short bench a block, `stage/` the one-stage study of the well schemes |
| `crossings/` | the configuration of the crossing runs (not run by CI) |
| `meas/soa.py` | largest junction forward bias, gate-oxide voltage and MIM voltage of a run |
| `scripts/` | synthesis, netlist conversion and report helpers |
| `signoff/` | the sign-off configurations (`negpump`, and `subpump` and `modesw` for the drawn cells), the locked limits and the pending list |
| `tests/` | pytest tests; `cases/` holds their inputs, `faults/` the planted faults that the configurations list |
| `docs/` | the datasheet, review evidence and design failures, the model's records (`data/`) and plots (`img/`); `doc/design_review.rst` holds the review table |
