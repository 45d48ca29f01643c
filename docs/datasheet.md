# negpump datasheet

negpump is the negative high-voltage generator for the embedded flash of a SKY130 microcontroller. You enable it
with EN and choose its level with DEEP: -5.0 V for the deep bias at light load, or -2.5 V for the shallow erase
bias at up to 100 uA. It pumps from VDDA (3.0 to 3.6 V) on a 20 MHz clock from your chip, regulates against your
1.2 V reference, and tells you with READY when VNEG is in the band of the mode you asked for. Its sequencer runs
from your 1.8 V core supply, so every control pin is ordinary 1.8 V logic.

Two three-stage NMOS charge pumps (sub-pumps A and B) run on interleaved non-overlapping phases. For the shallow
bias they work in parallel, each into VNEG; for the deep bias they chain into one six-stage pump. Comparators on a
resistor divider from VREF gate the clock on each half-cycle, so the output is regulated without an error
amplifier. Each pump transistor is a 5 V NMOS in its own p-well inside deep n-well, and the level shifters that
drive the mode switches swing between ground and VNEG.

## Block diagram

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
| VDDA | supply | 3.0 to 3.6 V | pump, clock drivers, comparators, level shifters |
| VCCD | supply | 1.60 to 1.95 V | sequencer and its level shifters |
| VSS | ground | 0 V | ground and substrate; the deep n-wells sit at VDDA |
| CLK | input | 1.8 V logic | 20 MHz clock; you may stop it while EN is low |
| EN | input | 1.8 V logic | 1 runs; 0 discharges VNEG and stands by, and resets the sequencer at once |
| DEEP | input | 1.8 V logic | 1 deep (series, -5.0 V), 0 shallow (parallel, -2.5 V) |
| VREF | input | 1.2 V | reference; loaded with up to 3.5 uA (low-resistance corner, VNEG at -5.25 V), only while EN is high |
| VNEG | output | -5.25 to 0 V | the negative output; rated for 100 pF of load |
| READY | output | 1.8 V logic | VNEG is in the band of the mode asked for |

VREF feeds the two divider strings. With VNEG at -5.25 V they draw 2.97 uA at tt, 2.59 uA at ss_cold and 3.50 uA
at ff_hot, the low-resistance corner, so size the reference's driver for the last (the model bench's divider deck
of the `.ci/run` of commit f9d2ce9, rerun by hand with the current read at -5.25 V).

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VCCD | 1.60 | 1.8 | 1.95 | V |
| Junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 20 | | MHz |
| VREF | | 1.2 | | V |
| Load capacitance on VNEG | | 100 | | pF |
| Load current, deep mode | | 10 | | uA |
| Load current, shallow mode | 10 | | 100 | uA |

Every figure below was simulated at three corners: tt (typical process, 3.3 V, 27 C), ss_cold (slow, 3.0 V,
-40 C, high resistors and capacitors) and ff_hot (fast, 3.6 V, 85 C, low resistors and capacitors), with VCCD at
1.8, 1.60 and 1.95 V. The crossings of these ranges (slow and hot, fast and cold, and others) were run once on each
block; they are in `docs/crossings.md`.

## Using it

### Modes and the sequence

Raise EN with DEEP set to the mode you want. The sequencer synchronises EN to CLK, waits for the reference, and
starts sub-pump A alone, joined to VNEG through the parallel switch. Once VNEG passes the wake trip (about
-2.13 V), where the level shifters have swing at every corner, every mode switch opens for seven clock cycles
while the divider settles, and sub-pump B then joins: in series for deep mode, in parallel for shallow mode. READY
rises on the first comparator cycle that finds VNEG at its trip, with VNEG in the band.

You can change DEEP at any time. READY falls within four clock cycles of the change, and every switch opens for
seven cycles while the divider settles. From shallow to deep, the series switch then closes and the chain pumps
down. From deep to shallow, the lift branch of the discharge block first pulls VNEG up, gated by the comparator,
until it crosses the shallow trip, and only then do the parallel switches close, so that sub-pump A never joins a
VNEG below its own output. READY rises again once VNEG is in the new band.

Drop EN to power down. The sequencer resets at once, with or without CLK, so you may stop CLK at the same edge.
The discharge switch pulls VNEG to ground within the time given below; the pump's inner nodes are not discharged
and return to ground by leakage. The macro then draws only leakage. A second EN works as the first.

The timing below is the model's run of the sequence bench's stimulus: EN at 0.2 us in deep mode, shallow at
6.3 us, deep again at 12.4 us, EN low from 16 to 17 us.

![Sequence](img/sequence.png)

### Wake-up

The model (dashed) wakes 4.57 to 9.05 % sooner than the transistors (solid); the row model_wake allows 15 %. The
model's wake against VDDA uses each corner's block parameters with the plate swing scaled to VDDA. Each corner's
transistor point sits at its own VDDA (3.0 V at ss_cold, 3.3 V at tt, 3.6 V at ff_hot), and only there is the model
checked. At one VDDA the model puts ss_cold first and ff_hot last, because its ss_cold sub-pumps have the larger
stage capacitance and the smaller parasitic ratio (sub-pump A: 3.44 against 3.01 pF, 0.048 against 0.128), in
`docs/data/model_params.csv`. The transistors were not run away from their corner's VDDA. The figures and plots
are from the `.ci/run` of commit f9d2ce9 on a clean clone with an empty HOME (2026-12-25).

In shallow mode at 10 uA, VNEG first enters the band (-2.375 V) at 2.68 us at tt, once sub-pump B has joined. At
ss_cold and ff_hot it enters at 2.08 us, before B joins: sub-pump A's wake trip lags its fast slope, so A stops
near -2.32 V and its last packets carry VNEG to -2.38 V (the `to_shallow` run at ff_hot, whose wake is the same up
to the trip, reached -2.379 V at 2.28 us, and rose back to -2.29 V while the pump stopped for the seven masked
cycles). The table gives the first entry.

![Wake-up at the three corners](img/wake.png)

![Wake-up against VDDA](img/wake_vdda.png)

### Regulation

The comparator gates the clock, so the regulated level is set by the trip and the ripple rather than by the
pump's output resistance, until the load takes all that the pump can give. In shallow mode each sub-pump's
half-cycle is gated on its own and the two sub-pumps' packets interleave. The transistors hold the shallow band
to 150 uA at every corner. In the plots below the lines are the model, with each corner's block parameters, and
the points are the transistors' extremes from READY on, which include the first settling after READY; the
model's shallow-mode ripple is lower than the transistors' excursion (70 mV against 205 mV at 10 uA and tt).

![Parallel load regulation](img/parallel_regulation.png)

![Ripple](img/ripple.png)

## Electrical characteristics

Generated by `scripts/datasheet_table.py` from the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25).

| Parameter | Condition | Min | Typical | Max | Unit | From |
|---|---|---|---|---|---|---|
| Deep level (VNEG) | series, 10 uA, ripple included | -5.054 | -5.014 | -4.969 | V | transistors, extracted core |
| Shallow level (VNEG) | parallel, 10 uA | -2.739 | -2.637 | -2.495 | V | transistors, extracted core |
| Shallow level (VNEG) | parallel, 100 uA | -2.709 | -2.591 | -2.438 | V | transistors, extracted core |
| Shallow level (VNEG) | parallel, 150 uA (stretch) | -2.691 | -2.575 | -2.459 | V | transistors, extracted core |
| Deep level, mismatch | series, 10 uA, 8 samples at tt | -5.062 | -5.012 | -4.958 | V | transistors, extracted core |
| Shallow level, mismatch | parallel, 10 and 100 uA, 8 samples at tt | -2.754 | -2.61 | -2.458 | V | transistors, extracted core |
| Deep level after mode changes | deep, shallow, deep, EN pulse | -5.058 | -5.02 | -4.841 | V | transistors, extracted core |
| Wake-up, deep | EN to within 5 % of -5.0 V, 10 uA | 4.452 | 4.452 | 4.551 | us | transistors, extracted core |
| Wake-up, shallow | EN to within 5 % of -2.5 V, 10 uA | 2.077 | 2.678 | 2.678 | us | transistors, extracted core |
| Wake-up, shallow | EN to within 5 % of -2.5 V, 100 uA | 6.153 | 6.275 | 7.7 | us | transistors, extracted core |
| Power-down | EN low to within 100 mV of ground, no load | 0.3485 | 0.4063 | 0.4574 | us | transistors, extracted core |
| Second wake | lowest VNEG 2.8 us after EN returns | -2.777 | -2.777 | -2.685 | V | transistors, extracted core |
| Supply current | parallel, 100 uA, VDDA + VCCD + VREF | 0.6534 | 0.6534 | 0.6534 | mA | transistors, extracted core |
| Standby current | EN and CLK low, all supplies | 0.004879 | 0.004879 | 0.09491 | uA | transistors, extracted core |
| READY fall | after the reference is lost | 162.6 | 162.6 | 162.7 | ns | transistors, extracted core |
| Junction forward bias | worst of every run but the precharged start | 0.4349 | 0.811 | 0.8926 | V | transistors, extracted core |
| Gate-oxide voltage | worst of every run but the precharged start | 3.1 | 5.682 | 5.81 | V | transistors, extracted core |
| Model against transistors | wake-up, absolute error | 4.567 | 4.766 | 9.047 | % | model |
| Model deep level | series, 10 uA, mean | -5.014 | -5.013 | -5.013 | V | model |

"Transistors, extracted core" means the whole circuit in ngspice with the sub-pumps and mode switches from their
extracted layout (capacitance only) and every other block from its schematic, with junction areas and estimated
wire loads; signoff reports such rows as met "on the schematic". "Model" means `model/negpump.sv` with the block
parameters that its bench simulated at the same corner.

## Safe operating area

The specification allows no junction forward-biased beyond 0.3 V and no gate oxide above 5.5 V, at any node, in
any run. `meas/soa.py` reads every device terminal of each whole-circuit run over its whole transient.

| Figure | Worst | Where | Run |
|---|---|---|---|
| Gate-oxide voltage | 5.810 V | pdown_rest bench, ss_cold, VDDA 3.6 V: gate-drain of xdut.xa.x67 at 4.2111 us, 9 ns after EN falls | the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25) |
| Gate-oxide voltage, every other bench | 5.431 V | sequence bench, tt: gate-drain of xdut.xa.x67 at 16.0089 us, as EN falls | the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25) |
| Gate-oxide voltage, enabled with VNEG precharged | 8.657 V | precharged bench, ff_hot, VNEG held at -5.5 V: gate-drain of xdut.xb.x67 at 0.1457 us | the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25) |
| Junction forward bias | 0.893 V | sequence bench, ss_cold: body-source of xdut.xdis.xgp.xn5 (the parallel drive's hold diode) at 11.2135 us | the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25) |
| MIM capacitor voltage | 4.587 V | sequence bench, ff_hot: top-bottom of xdut.xb.x52 at 5.4993 us | the `.ci/run` of commit eeb608d on a clean clone with an empty HOME (2026-12-25) |

The oxide figure is met in every bench run but a start against a precharged VNEG and a power-down from a phase-1
rest at VDDA 3.6 V (`pdown_rest`), and the forward-bias figure is not met: see "What is not met". The deep n-wells sit at
VDDA and the p-wells at most 5.25 V below ground, so by that bound the deep n-well to p-well junction is reversed
by at most 8.9 V. Every capacitor that can carry more than 5.0 V, the limit of the range where the kit's MIM
model holds, is a stacked series pair of a cap_mim_m3_1 and a cap_mim_m3_2, so each MIM carries at most the figure
above.

## Area

The drawn core, both sub-pumps (one cell, `subpump`, placed twice) and the mode switches (`modesw`), takes
0.057 mm2: 22993 um2 for each sub-pump and 11191 um2 for the mode switches, from their GDS as drawn by
`layout/*.tcl`. Every capacitor that can see more than 5.0 V is a stacked series pair of MIMs with twice the
footprint of a single one, which is most of the area. The other blocks are not drawn yet.

![subpump](img/subpump.png) ![modesw](img/modesw.png)

## Misuse

| Case | Behaviour | Shown by |
|---|---|---|
| Reference missing at EN | The sequencer waits in the wake with the pump stopped and READY low; a missing reference reads as VNEG at its trip on every tap, so VNEG cannot be overdriven. Once VREF arrives the wake goes on. | `misuse`, seqbench |
| Reference lost while running | READY falls within 300 ns and the pump stops; VNEG never goes below -5.25 V. After deep mode the parallel switches stay open until a run in shallow mode finds VNEG at the shallow trip. | `misuse_ready_drop`, `misuse_vneg`, seqbench |
| DEEP changed during the wake or the lift | The mode is taken at the wake trip and changed again after the settling mask; READY follows the mode last asked for. | `modechange`, seqbench |
| EN pulse shorter than a clock period | A short low pulse resets the sequencer at once and a whole wake follows; a short high pulse from standby does not start the pump. | seqbench |
| EN back during the discharge | The wake starts again from wherever VNEG is. | `modechange` |

## The model

`model/negpump.sv` has the macro's ports, with VDDA and VREF as `real` inputs, VNEG as a `real` output and the
load current as a further `real` input, ILOAD (A, into VNEG); VCCD and VSS are not ports of the model. Its logic
is the sequencer's RTL, so you must compile `rtl/seq.sv` with it. Its defaults are the tt figures; take another
corner's from `docs/data/model_params.csv`. It runs in Icarus Verilog with `-g2012`. It gives the wake-up within
9.05 % of the transistors, the regulated levels, the mode changes and the power-down; its shallow-mode ripple is lower
than the transistors', and it has no junctions, oxide or supply current.

## What is not met

The following are not met, and each stands as an open row in `signoff/pending` with its reason.

- Junction forward bias. The specification allows no junction to forward-bias beyond 0.3 V in any run. The
  p-wells of the pump switches follow their lower terminal through cross-coupled well switches, which hold every
  junction to 0.29 to 0.33 V once a sub-pump is running (sub-pump block bench, `docs/failures.md`), but in a sub-pump's first cycles from rest (at the wake,
  and when sub-pump B joins) a p-well rises 0.6 to 0.8 V above its source, and at power-up, power-down and the end
  of the lift into shallow mode a well or the parallel drive's hold diode reaches 0.4 to 0.9 V (worst at ss_cold).
  Six attempts and a one-stage study of four well schemes are recorded in `docs/failures.md`. Treat the macro as
  not meeting this row.
- Gate oxide at a start with VNEG already negative. Enabled with VNEG held at -5.5 V, sub-pump B's output stage,
  which rests at its plate level, carries up to 8.7 V of oxide (`precharged` bench). Do not enable the macro
  before VNEG has been discharged.
- Gate oxide at power-down from a phase-1 rest. At VDDA 3.6 V, dropping EN while sub-pump A rests after a
  phase-1 pulse puts up to 5.81 V on its output stage's oxide (`pdown_rest` bench, ss and -40 C), because standby
  closes the parallel switch at once and drags NA to VNEG. Four repairs are recorded in `docs/failures.md`; each
  mended the oxide but slowed a re-enable during the discharge beyond its row, so none is in the design.
- Level-shifter band. The negative level shifters do not flip between -1.5 and -2.0 V at ss_cold, so the wake trip,
  where sub-pump B joins, sits at -2.13 V rather than near -1.5 V. Every wake time is met with it.
- The sub-pump's own sign-off (`signoff/subpump.toml`) stays open although its row is met at every corner, because
  the clock generator and level shifter of its bench are not drawn.
- The kit's standard-cell netlists carry no junction areas, and signoff simulates the sequencer's cells from them;
  the sequencer's cells from their extracted layout are run by hand (`make seq-extracted`).
- CI takes longer than its 30-minute aim.
