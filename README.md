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
| VREF | input | 1.2 V | reference, loaded with up to 3.5 uA (low-resistance corner, VNEG at -5.25 V), only while EN is high |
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
drops EN 0.2 us into a discharge from -5.0 V, with rows for READY, the band and the three ratings. The `to_shallow`
bench wakes in deep mode at VDDA 3.6 V and drops DEEP at the first rest at the deep trip in which sub-pump A's last
node sits 0.7 VDDA or more above NA, the state that a burst ending in a phase-1 pulse leaves, with rows for the
three ratings, READY and the shallow band. The `pdown_rest` bench drops EN, with CLK, at the same rest, with rows
for the three ratings and the power-down time.

Every MIM stays within 5.0 V in every whole-circuit run (4.59 V worst, ff_hot), since each capacitor that can see
more is a stacked series pair. The pump core does not yet meet the other two ratings, as `signoff/pending` lists:
its p-wells forward-bias by up to 0.89 V at starts, joins, mode changes and hand-overs, a start against a
precharged VNEG puts up to 8.7 V across an output-stage oxide, and at VDDA 3.6 V a power-down from a phase-1 rest
of sub-pump A puts up to 5.81 V on one (`pdown_rest`). `benches/stage/study.py` compares well schemes on one pump stage; its figures
are in `docs/failures.md` and the cases in `doc/design_review.rst` (S1 to S12).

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
mode changes with the parallel switches open until the lift has ended, power-down with CLK stopped at the instant EN falls, a second wake, EN back during a
discharge from the deep level in each mode, EN pulses shorter than a clock
period, DEEP changing during the wake and the lift, the settling mask, the lift's overshoot, and a reference that
never arrives, then arrives late and is lost. It fails whenever the parallel switch is closed with VNEG below the
shallow band; at power-down and with EN back during the discharge it counts those samples on their own
(`pdown_par_faults`, row `seq_pdown_par`). `benches/seq_reset.sv` starts every flop unknown, drops EN with no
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
| series_min | at least -5.25, at most -4.75 | V | -5.054 | -5.0544 (tt iload=10u) | 0.1956 | met on the schematic |
| series_max | at least -5.25, at most -4.75 | V | -4.974 | -4.9693 (ff_hot iload=10u) | 0.2193 | met on the schematic |
| parallel_min | at least -2.8, at most -2.2 | V | -2.739, -2.708 | -2.7393 (tt iload=10u) | 0.0607 | met on the schematic |
| parallel_max | at least -2.8, at most -2.2 | V | -2.535, -2.474 | -2.566 (ss_cold iload=10u) | 0.234 | met on the schematic |
| wake | at most 10 | us | 4.452 | 4.5512 (ss_cold iload=10u) | 5.449 | met on the schematic |
| pdown | at most 2 | us | 0.4063 | 0.45741 (ff_hot) | 1.543 | met on the schematic |
| soa_fwd_sequence | at most 0.3 | V | 0.8025 | 0.8926 (ss_cold) | -0.5926 | missed on the schematic |
| soa_gox_sequence | at most 5.5 | V | 5.431 | 5.4314 (tt) | 0.0686 | met on the schematic |
| soa_fwd_wake | at most 0.3 | V | 0.6977 | 0.8096 (ss_cold iload=10u) | -0.5096 | missed on the schematic |
| soa_gox_wake | at most 5.5 | V | 4.856 | 4.8564 (tt iload=10u) | 0.6436 | met on the schematic |
| soa_fwd_series | at most 0.3 | V | 0.6983 | 0.8121 (ss_cold iload=10u) | -0.5121 | missed on the schematic |
| soa_gox_series | at most 5.5 | V | 5.069 | 5.0694 (tt iload=10u) | 0.4306 | met on the schematic |
| soa_fwd_parallel | at most 0.3 | V | 0.7049, 0.703 | 0.8082 (ss_cold iload=10u) | -0.5082 | missed on the schematic |
| soa_gox_parallel | at most 5.5 | V | 4.734, 4.731 | 4.8659 (ss_cold iload=100u) | 0.6341 | met on the schematic |
| soa_fwd_pdown | at most 0.3 | V | 0.7242 | 0.8247 (ss_cold) | -0.5247 | missed on the schematic |
| soa_gox_pdown | at most 5.5 | V | 5.237 | 5.2374 (tt) | 0.2626 | met on the schematic |
| soa_fwd_standby | at most 0.3 | V | 0.5719 | 0.7221 (ss_cold) | -0.4221 | missed on the schematic |
| soa_gox_standby | at most 5.5 | V | 3.308 | 3.6147 (ff_hot) | 1.885 | met on the schematic |
| standby | at most 1 | uA | 0.004879 | 0.094914 (ss_cold) | 0.9051 | met on the schematic |
| idd_parallel | at most 2 | mA | 0.6534 | 0.65344 (tt iload=100u) | 1.347 | met on the schematic |
| series_mc_min | at least -5.25, at most -4.75 | V | -5.062, -5.061, -5.055, -5.042, -5.056, -5.037, -5.048, -5.048 | -5.0619 (tt iload=10u sample 1) | 0.1881 | met on the schematic |
| series_mc_max | at least -5.25, at most -4.75 | V | -4.979, -4.983, -4.977, -4.966, -4.976, -4.958, -4.968, -4.976 | -4.9582 (tt iload=10u sample 6) | 0.2082 | met on the schematic |
| parallel_mc_min | at least -2.8, at most -2.2 | V | -2.716, -2.723, -2.753, -2.723, -2.737, -2.751, -2.754, -2.717, -2.71, -2.701, -2.713, -2.709, -2.705, -2.711, -2.714, -2.677 | -2.7538 (tt iload=10u sample 7) | 0.0462 | met on the schematic |
| parallel_mc_max | at least -2.8, at most -2.2 | V | -2.544, -2.501, -2.507, -2.548, -2.506, -2.508, -2.561, -2.52, -2.478, -2.476, -2.485, -2.474, -2.482, -2.487, -2.485, -2.458 | -2.5607 (tt iload=10u sample 7) | 0.2393 | met on the schematic |
| model_wake | at most 15 | % | 4.766 | 9.0469 (ss_cold) | 5.953 | met on the schematic |
| seq_bench | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| seq_reset | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| flow_route | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met |
| flow_setup_slow | at least 0 | ns | 35.93 | 35.93 (tt) | 35.93 | met |
| flow_hold_slow | at least 0 | ns | 0.9273 | 0.9273 (tt) | 0.9273 | met |
| flow_setup_fast | at least 0 | ns | 38.49 | 38.489 (tt) | 38.49 | met |
| flow_hold_fast | at least 0 | ns | 0.1379 | 0.1379 (tt) | 0.1379 | met |
| flow_derate | at least 5 | % | 5 | 5 (tt) | 0 | met |
| parallel_150u_min | at least -2.8, at most -2.2 | V | -2.691 | -2.6912 (tt iload=150u) | 0.1088 | met on the schematic (stretch) |
| parallel_150u_max | at least -2.8, at most -2.2 | V | -2.459 | -2.4593 (tt iload=150u) | 0.2593 | met on the schematic (stretch) |
| wake_5us | at most 5 | us | 4.452 | 4.5512 (ss_cold iload=10u) | 0.4488 | met on the schematic (stretch) |
| soa_fwd_wake_shallow | at most 0.3 | V | 0.7046, 0.6774 | 0.8076 (ss_cold iload=100u) | -0.5076 | missed on the schematic |
| soa_gox_wake_shallow | at most 5.5 | V | 4.512, 4.529 | 4.6641 (ss_cold iload=10u) | 0.8359 | met on the schematic |
| rewake | at most -1.5 | V | -2.777 | -2.6846 (ss_cold) | 1.185 | met on the schematic |
| wake_shallow | at most 10 | us | 2.678, 6.275 | 7.7003 (ff_hot iload=100u) | 2.3 | met on the schematic |
| series_window | at least 4 |  | 5 | 5 (tt iload=10u) | 1 | met on the schematic |
| parallel_window | at least 4 |  | 5 | 4 (ss_cold iload=10u) | 0 | met on the schematic |
| modechange_min | at least -5.25, at most -4.75 | V | -5.058 | -5.0579 (tt) | 0.1921 | met on the schematic |
| modechange_max | at least -5.25, at most -4.75 | V | -4.982 | -4.8408 (ss_cold) | 0.0908 | met on the schematic |
| modechange_ready | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met on the schematic |
| soa_fwd_modechange | at most 0.3 | V | 0.7211 | 0.8349 (ss_cold) | -0.5349 | missed on the schematic |
| soa_gox_modechange | at most 5.5 | V | 5.289 | 5.2889 (tt) | 0.2111 | met on the schematic |
| misuse_vneg | at least -5.25 | V | -5.039 | -5.0398 (ff_hot) | 0.2102 | met on the schematic |
| misuse_ready | at least 0, at most 0 |  | 0 | 0 (tt) | 0 | met on the schematic |
| misuse_recovers | at least 1, at most 1 |  | 1 | 1 (tt) | 0 | met on the schematic |
| misuse_ready_drop | at most 300 | ns | 162.6 | 162.73 (ss_cold) | 137.3 | met on the schematic |
| soa_fwd_misuse | at most 0.3 | V | 0.6956 | 0.806 (ss_cold) | -0.506 | missed on the schematic |
| soa_gox_misuse | at most 5.5 | V | 5.053 | 5.1885 (ff_hot) | 0.3115 | met on the schematic |
| mim_sequence | at most 5 | V | 4.393 | 4.587 (ff_hot) | 0.413 | met on the schematic |
| mim_wake | at most 5 | V | 4.303 | 4.4871 (ff_hot iload=10u) | 0.5129 | met on the schematic |
| mim_series | at most 5 | V | 4.39 | 4.5853 (ff_hot iload=10u) | 0.4147 | met on the schematic |
| mim_parallel | at most 5 | V | 3.534, 3.534 | 3.8573 (ff_hot iload=10u) | 1.143 | met on the schematic |
| mim_pdown | at most 5 | V | 4.332 | 4.5223 (ff_hot) | 0.4777 | met on the schematic |
| mim_standby | at most 5 | V | 3.301 | 3.6001 (ff_hot) | 1.4 | met on the schematic |
| mim_wake_shallow | at most 5 | V | 3.534, 3.518 | 3.8964 (ff_hot iload=100u) | 1.104 | met on the schematic |
| mim_modechange | at most 5 | V | 4.392 | 4.5865 (ff_hot) | 0.4135 | met on the schematic |
| mim_misuse | at most 5 | V | 4.383 | 4.5822 (ff_hot) | 0.4178 | met on the schematic |
| precharged_recovers | at least 1, at most 1 |  | 1, 1, 1 | 1 (tt case=1) | 0 | met on the schematic |
| precharged_ready | at least 0, at most 0 |  | 0, 0, 0 | 0 (tt case=1) | 0 | met on the schematic |
| precharged_fwd | at most 0.3 | V | 0.7723, 0.7212, 0.7721 | 0.8734 (ss_cold case=3) | -0.5734 | missed on the schematic |
| precharged_gox | at most 5.5 | V | 8.519, 5.525, 8.031 | 8.6569 (ff_hot case=1) | -3.157 | missed on the schematic |
| precharged_mim | at most 5 | V | 4.376, 3.506, 4.387 | 4.5808 (ff_hot case=3) | 0.4192 | met on the schematic |
| model_series | at least -5.25, at most -4.75 | V | -5.013 | -5.0141 (ff_hot) | 0.2359 | met on the schematic |
| soa_gox_to_shallow | at most 5.5 | V | 5.042 | 5.1727 (ss_cold vdd=3.6) | 0.3273 | met on the schematic |
| soa_fwd_to_shallow | at most 0.3 | V | 0.811 | 0.8921 (ss_cold vdd=3.6) | -0.5921 | missed on the schematic |
| mim_to_shallow | at most 5 | V | 4.537 | 4.587 (ff_hot vdd=3.6) | 0.413 | met on the schematic |
| to_shallow_ready | at least 0, at most 0 |  | 0 | 0 (tt vdd=3.6) | 0 | met on the schematic |
| to_shallow_min | at least -2.8, at most -2.2 | V | -2.504 | -2.5484 (ss_cold vdd=3.6) | 0.2516 | met on the schematic |
| to_shallow_max | at least -2.8, at most -2.2 | V | -2.42 | -2.3603 (ff_hot vdd=3.6) | 0.1603 | met on the schematic |
| soa_gox_pdown_rest | at most 5.5 | V | 5.682 | 5.81 (ss_cold vdd=3.6) | -0.31 | missed on the schematic |
| soa_fwd_pdown_rest | at most 0.3 | V | 0.7382 | 0.8386 (ss_cold vdd=3.6) | -0.5386 | missed on the schematic |
| mim_pdown_rest | at most 5 | V | 4.538 | 4.587 (ff_hot vdd=3.6) | 0.413 | met on the schematic |
| pdown_rest_time | at most 2 | us | 0.3915 | 0.45673 (ff_hot vdd=3.6) | 1.543 | met on the schematic |
| seq_pdown_par | at least 0, at most 0 |  | 135 | 135 (tt) | -135 | missed |

Generated by `scripts/results_table.py` from the `.ci/run` of commit eeb608d on a clean clone with an empty HOME
(2026-12-25, 43 min); its last line for negpump: SIGNOFF OPEN, with 63 of 78 items met and every miss in
`signoff/pending`. Its planted faults were all caught (negpump 2 of 2, subpump 2 of 2). The `to_shallow` and
`pdown_rest` rows run at VDDA 3.6 V at each corner (`vdd=3.6`).

The same run judged the drawn cells:

| Configuration | Row | tt | ss_cold | ff_hot | Limit | Verdict |
|---|---|---|---|---|---|---|
| `signoff/subpump.toml` | subpump_iout (uA) | 139.9 | 136.9 | 139.7 | at least 100 | SIGNOFF OPEN: met, open while the bench's clock generator and level shifter are not drawn |
| `signoff/modesw.toml` | modesw_ron_par (Ohm) | 62.5 | 50.1 | 73.4 | at most 200 | SIGNOFF PASS |
| `signoff/modesw.toml` | modesw_ron_ser (Ohm) | 67.0 | 55.7 | 76.0 | at most 200 | SIGNOFF PASS |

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
