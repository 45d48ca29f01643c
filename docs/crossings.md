# Crossings

The three corners of the sign-off (tt; ss, -40 C, 3.0 V; ff, 85 C, 3.6 V) are not the worst case of every
figure. `make crossings` runs each block's short bench at six more corners of `crossings/negpump_crossings.toml`,
and the whole circuit's wake, series and parallel benches at the two corners of the box that the sign-off leaves
out. None of this runs in CI. Every line of the run is in `docs/crossings_runs.md` (generated, failures too).

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 3.6 V | -40 C | typical |
| ff_hot_lv | ff | 3.0 V | 85 C | typical |
| ff_rc_high | ff | 3.6 V | 85 C | res and cap high |
| ss_rc_low | ss | 3.0 V | -40 C | res and cap low |
| ss_hot | ss | 3.0 V | 85 C | high |
| ff_cold | ff | 3.6 V | -40 C | low |

## First run: the boost window closed at ss, 85 C, 3.0 V

The first crossing run (on the working tree of commit 1b292f7, whose clock generator it used) gave 37 uA from one sub-pump into -2.6 V at
ss_hot, against 125 uA at ss_cold, and the whole circuit at ss_hot neither woke nor reached the deep band (series
-3.54 to -3.44 V). The third delay tap, which opened the boost window, came more than half a clock period after
the edge there. The boost now opens on the plate's own fall (`docs/failures.md`), and the run below is of commit
1feac86.

## Blocks (commit 1feac86)

| Block | Figure | Range over the six corners | Where it is worst |
|---|---|---|---|
| subpump (extracted) | output current into -2.6 V | 109.5 to 177.0 uA | ss_rc_low |
| modesw (extracted) | on-resistance, parallel and series | 49 to 86 Ohm | ss_hot |
| clkgen | gap between the phases | 2.65 to 7.96 ns | ff_cold |
| discharge | 100 pF from -5.25 V to -0.1 V | 0.32 to 0.51 us | ss_hot |
| lvlup, lvldn | delay of a rising edge | 0.31 to 0.53 ns (up), 0.11 to 0.28 ns (down) | ss_hot |
| seq (kit cells) | READY reached and held in shallow regulation | held at every corner | |
| nls | flips at -1.2, -1.5 and -5.25 V | every flip in 1.7 to 17.5 ns, but none at -1.5 V at ss_rc_low and slow turn-off (100 ns) at -1.2 V there | ss_rc_low |

The divider and comparator bench of that run still tested a wake trip at -1.40 V and failed to measure it at every
corner. Corrected, it was rerun on its own (commit 1feac86 with the corrected bench): on a ramp of 0.5 V/us the
wake trip read -2.268 to -2.292 V, the shallow trip -2.564 to -2.591 V and the deep trip -5.002 to -5.015 V over the
six corners, with the reference sensed at each.

The negative level shifter has a band in which neither its latch's kick nor its cascodes flip it: at ss_cold it
does not flip between -1.6 and -2.0 V (block bench, `docs/failures.md`), and at ss_rc_low the band starts at
-1.5 V. With the cap that now holds the latch's idle side (below) it also misses -1.5 V at ss_cold. The wake trip sits at -2.13 V for that reason, so that the join and every later change of mode happen
below the band.

The level shifter's rest bench (`nls_rest`, added with the cap that holds the latch's idle side; it is in
`make crossings` but not in the run above) was run by hand at the sign-off corners only (`signoff sim
crossings/negpump_crossings.toml nls_rest --corner C`): the series output is decided at -1.14 V at tt (-1.12 to
-1.16 V over 8 mismatch samples), -1.31 V at ss_cold and -0.96 V at ff_hot, against -1.41, -1.63 and -1.08 V
without the cap.

## Whole circuit at the other corners of the box (commit 1feac86)

| Bench | ss_hot (ss, 85 C, 3.0 V) | ff_cold (ff, -40 C, 3.6 V) | Limit |
|---|---|---|---|
| wake, 10 uA | 4.91 us | 4.75 us | 10 us |
| series, 10 uA | -5.027 to -4.964 V | -5.053 to -4.971 V | -5.25 to -4.75 V |
| parallel, 10 uA | -2.712 to -2.564 V | -2.698 to -2.503 V | -2.8 to -2.2 V |
| parallel, 100 uA | -2.687 to -2.497 V | -2.652 to -2.450 V | -2.8 to -2.2 V |

Wake, series and parallel hold their limits at both corners; a wake at ss_hot took 8.96 us with the circuit of the
first landing. The regulation windows held three comparator cycles in some of these runs (series at both
corners, parallel at 10 uA at ss_hot), and the series and parallel benches were lengthened by 0.6 us after this
run. The parallel run at 100 uA at ff_cold, where the sequencer of the first landing hung, stays in its band.
These benches run the sequencer through d_cosim; the sequencer's own cells at that corner are in the seq block
bench above and in `make seq-extracted`.

The safe-operating-area figures miss here as they do at the sign-off corners (forward bias 0.58 to 0.83 V, oxide
at most 5.07 V in these whole-circuit runs); they are pending with the corners' rows, so no row of its own was
added for these corners.
