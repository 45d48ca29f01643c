# Review evidence

Each finding of the design review (`doc/design_review.rst`) is shown by a bench row, a block bench or a test
below. Unless a line names another run, a figure is from the `.ci/run` of commit 0e56fc8 on a clean clone with an
empty HOME (2026-12-24, 39 min), whose figures are the same as those of the run of commit ae64a36: its `signoff run signoff/negpump.toml`, with the sub-pumps and mode switches from
their extracted layout and the other blocks from their schematics, at tt, ss_cold and ff_hot. Block-bench figures
name their own `signoff sim` runs. "Open" means the finding's row is in `signoff/pending` with its reason.

## First round (R1 to R9)

| # | Finding | Shown by | Figure | Status |
|---|---|---|---|---|
| R1 | Fixed p-well ties forward-bias every transfer switch | `soa_fwd_*` rows; sub-pump block bench (`signoff/subpump.toml`) | worst forward bias 0.58 to 0.88 V over the whole-circuit runs (ss_cold worst); sub-pump bench 0.62 / 0.72 / 0.82 V (ff_hot / tt / ss_cold) in the first cycles from rest, 0.29 to 0.33 V after them (`docs/failures.md`) | open: a sub-pump's first cycles from rest, at the wake and when sub-pump B joins |
| R2 | S_gnd can never close | `parallel_min`, `parallel_max` at 100 uA; `parallel_150u_*` (stretch) | parallel at 100 uA: -2.693 to -2.480 V (tt), -2.714 to -2.476 V (ss_cold), -2.686 to -2.445 V (ff_hot); 150 uA: -2.696 to -2.429 V over the corners | met at every corner; its forward bias is open as R1 |
| R3 | Ripple plus loop delay leave the bands | `series_*`, `parallel_*` at 10 and 100 uA; `series_window`, `parallel_window` | series -5.046 to -4.964 V over the corners; parallel -2.730 to -2.445 V; 5 comparator cycles in every window | met at every corner |
| R4 | Power-down stalls near -Vt | `pdown` | t_off 0.406 us (tt), 0.353 us (ss_cold), 0.458 us (ff_hot) | met; `soa_gox_pdown` met (at most 5.24 V); `soa_fwd_pdown` open |
| R5 | Missing VREF lets the pump run away | `misuse` | VNEG never below -5.038 V; READY never high out of band; recovers once VREF arrives; READY drops 162.7 ns after VREF goes (limit 300) | met at every corner |
| R6 | Wake from zero lifts nodes above VDDA | `wake`, `soa_gox_wake` | t_wake 4.45 us (tt), 4.55 us (ss_cold), 4.45 us (ff_hot), stretch `wake_5us` met; gox_max_v at most 4.86 V | met; forward bias open as R1 |
| R7 | Mode switches too resistive for fixed wells | `signoff/modesw.toml` (extracted), `soa_fwd_parallel`, `soa_fwd_series` | S_par 54 to 75 Ohm, S_ser 56 to 76 Ohm (limit 200) | Ron met (SIGNOFF PASS); forward bias open as R1 |
| R8 | Off-switch gate-to-drain oxide | `soa_gox_*` | worst 5.431 V (sequence, tt, sub-pump A's output stage as EN falls, run of commit f9d2ce9); every gox row met but `precharged_gox`, the least margin 0.069 V | met at every corner but a precharged start (S10) and a power-down at 3.6 V (S12, `soa_gox_pdown_rest`) |
| R9 | CI misses its 30-minute aim | run times printed by `.ci/run` | 39 min on 8 cores; 60 ngspice runs, mean 3.90 min, sequence 10.2 to 10.4 min a run through d_cosim, 234 min of simulation in all; 35 min (mean 3.61 min) in the run of commit 4188927, which changed only documents; the run of commit ae64a36 took 98 min on a slower host | open (`ci_time`) |

## Second review (cases 1 to 5)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| 1 | Sequencer cannot discharge or reach standby without clock edges | `pdown` (CLK stops with EN), `standby` (supplies ramp with EN and CLK low) | t_off 0.35 to 0.46 us; standby 0.005 uA (tt), 0.097 uA (ss_cold), 0.029 uA (ff_hot), limit 1 uA | met |
| 2 | READY decided by a stale comparator output | `sequence` (band checked while READY is high), `function` | steps_ok 5 of 5 at tt, ss_cold and ff_hot | met |
| 3 | Shallow wake forward-biases S_gnd | `wake_shallow` at 10 and 100 uA | wake 2.03 / 2.08 / 2.70 us at 10 uA and 6.10 / 6.03 / 7.55 us at 100 uA (tt / ss_cold / ff_hot); fwd_max_v 0.58 to 0.82 V, worst in a pump well, not at S_gnd | wake met; forward bias open as R1 |
| 4 | Discharge switch stays on at VNEG = 0 | `rewake` (second wake in `sequence`) | -2.788 V (tt), -2.818 V (ss_cold), -2.723 V (ff_hot), limit -1.5 V | met |
| 5 | Lift overshoots the shallow band | `sequence` step 3, `modechange` | shallow band held from READY on (steps_ok 5 of 5) | met |

## Changes after review (C1 to C3)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| C1 | The level shifter needs VNEG below -1.5 V, so the wake trip moved | `wake_shallow` at 100 uA; nls block bench | see D6 | the wake trip sits at -2.13 V; the shallow wake is met, the band is open (`nls_band`) |
| C2 | One divider string holds the old mode's charge | `sequence` steps 3 and 4; `parallel_*` | steps_ok 5 of 5 at every corner | met |
| C3 | Undecided level shifter closes S_ser in a mismatch sample | `benches/blocks/nls_rest.sp` (`signoff sim crossings/negpump_crossings.toml nls_rest --corner C`, commit a8c2d0c); `series_mc_*`, `parallel_mc_*` | series output decided at -1.14 V (tt; -1.12 to -1.16 V over 8 samples), -1.31 V (ss_cold), -0.96 V (ff_hot), against -1.41, -1.63 and -1.08 V before; series mismatch -5.050 to -4.940 V, parallel -2.735 to -2.456 V, every sample in band (sample 1 had stayed at -2.32 and -1.16 V in the run of commit 4cf6680) | met |

## Review of the first landing (D1 to D8)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| D1 | Boost lines below VSS | `benches/blocks/subpump.sp` in `signoff run signoff/subpump.toml` (same CI run) | ba1_min_v -0.034 / -0.112 / -0.119 V, ba2_min_v -0.079 / -0.093 / -0.090 V (ff_hot / ss_cold / tt), limit 0.3 V below VSS; subpump_iout 138.1 to 141.1 uA | met |
| D2 | Gate and well nodes of the pump switches forward-biased | sub-pump bench; `soa_fwd_*` | 0.29 to 0.33 V after the first cycles (block bench, `docs/failures.md`, six attempts); 0.62 to 0.82 V in the first cycles from rest | open: see R1 |
| D3 | Oxide in the regulation and power-down benches | `soa_gox_series`, `soa_gox_pdown`, `modechange_*`, `soa_gox_modechange` | gox at most 5.06 V (series), 5.24 V (pdown), 5.37 V (modechange); modechange band -5.051 to -4.873 V, READY never out of band | met; `soa_fwd_modechange` open |
| D4 | Oxide at the fast corner | `soa_gox_wake`, `soa_gox_wake_shallow`, `soa_gox_sequence` at ff_hot | 4.86, 4.53 and 5.28 V at ff_hot (VDDA 3.6 V) | met |
| D5 | Standby read the power-up charge; power-up forward bias | `standby`, `soa_fwd_standby` | 0.005 / 0.097 / 0.029 uA over 35 to 40 us (tt / ss_cold / ff_hot); power-up forward bias 0.43 to 0.74 V | current met; forward bias open |
| D6 | Level shifter swing, the join of B and the shallow wake | nls block bench (`signoff sim crossings/negpump_crossings.toml nls --at vneg=...`, commit a8c2d0c); `wake_shallow` | flips at -1.2 V at tt (5.5 to 15 ns), ss_cold (13 to 25 ns) and ff_hot (3.3 to 10 ns); no flip between -1.5 and -2.0 V at ss_cold; shallow wake at 100 uA 6.10 / 6.03 / 7.55 us | shallow wake met; wake trip at -2.13 V and `nls_band` open |
| D7 | Missing reference | `misuse` | see R5 | met |
| D8 | Simulation time | run times printed by `.ci/run`; side-by-side runs in `docs/failures.md` | 35 min against an aim of 30 in the run of commit 4188927 (39 min in that of commit 0e56fc8, 98 min in the run of commit ae64a36 on a slower host, 40 min in the run of commit 39a667a) | open (`ci_time`) |

## Review of the repairs (V1 to V5)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| V1 | Plates moved in standby; a VSS path on the stage nodes | `standby`, `soa_fwd_standby`, `soa_fwd_wake` | neither was built; power-up forward bias 0.43 to 0.74 V | open with D5 |
| V2 | Cascodes with their body at the source cannot flip at -1.2 V | nls block bench | see D6 | flip at -1.2 V met; band open |
| V3 | A join at -1.5 V lifts NB above VSS | `soa_fwd_wake_shallow`, `soa_fwd_wake` | the worst junction of these runs is in a pump well, not S_gnd's drain | the join is at -2.13 V (see D6) |
| V4 | A precharge before B joins stresses B's output | `soa_gox_series`, `soa_gox_parallel`, `soa_gox_pdown` | at most 5.06, 4.85 and 5.24 V | met |
| V5 | READY on the comparator's offset without VREF | `misuse` | see R5 | met |

## Two more findings (F1, F2)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| F1 | Kit flops without junctions; illegal state | `tests/test_seq.py` (pytest, every CI run); `make seq-extracted` (by hand on commit 39a667a) | every forced illegal state left within one edge; the sequencer's block bench with its 27 kit cells from `signoff extract` reached READY at 2.16 us and held it to the end at tt and at ff_cold (ff, -40 C, 3.6 V), with 0.51 and 0.59 V of forward bias on the cells' inner nodes | recovery met; signoff's runs still take the kit's SPICE (`kit_cells_extracted`, a tool item) |
| F2 | Bands judged over two comparator cycles | `series_window`, `parallel_window` | 5 cycles at every corner (limit 4) | met |

## Device ratings in every state (S1 to S12)

Figures from the clean-clone `.ci/run` of commit fbce15b unless named otherwise; the study figures are from
`make stage-study` and the run with `--dnw-vss --soft-boost --step-ns 550` on the same tree (`docs/failures.md`).

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| S1 | Well dead zone at hand-overs | `soa_fwd_*` rows; one-stage study | 0.58 to 0.89 V over the whole-circuit benches (run of commit f9d2ce9); on the study bench the present ties hold 0.25 to 0.33 V in steady pumping and three stiff-well schemes 0.64 to 0.85 V | open |
| S2 | Full-current steps under comparator gating | `soa_fwd_series`, `soa_fwd_parallel`; study, steady window | 0.60 to 0.81 V (series) and 0.59 to 0.81 V (parallel); study as S1 | open |
| S3 | First cycles from rest | `soa_fwd_wake`, `soa_fwd_wake_shallow`; study, first cycles | 0.58 to 0.81 V; study 0.57 to 0.81 V, 0.49 to 0.83 V with the swing ramped | open |
| S4 | Join of sub-pump B | `soa_fwd_wake`, `soa_fwd_series`; study, common-mode step | study 0.61 to 0.81 V in 20 ns, 0.31 to 0.34 V over 550 ns | open, walked join not built |
| S5 | Power-up lift through the deep n-well | `soa_fwd_standby`; study, power-up | 0.43 to 0.72 V; study 0.48 to 0.73 V, 0.20 to 0.28 V with the deep n-well at VSS | open, not built |
| S6 | Power-down switch order | `soa_fwd_pdown` | 0.64 to 0.82 V | open |
| S7 | Parallel drive's hold diode | `soa_fwd_sequence`, `soa_fwd_to_shallow` | 0.72 V (ff_hot), 0.80 V (tt) and 0.89 V (ss_cold) on `xdis.xgp.xn5` as the lift ends (run of commit f9d2ce9) | open |
| S8 | Clock-generator stack node below VSS | `subpump` bench's printed `fwd_max_v` | 0.62 to 0.83 V, worst on a sub-pump well at 0.32 us; the stack node is not separated out | open |
| S9 | MIM capacitors beyond 5.0 V | `mim_*` rows, `precharged_mim` | 4.59 V worst (ff_hot), against 6.1 to 9.1 V before the series pairs | met |
| S10 | Start with VNEG already negative | `precharged_*` rows | READY and band met in every case; forward bias 0.62 to 0.87 V; gate oxide up to 8.66 V (ff_hot, VNEG held at -5.5 V) | open |
| S11 | Parallel switch closed with VNEG still deep at a change to shallow mode | `soa_gox_to_shallow` (bench `to_shallow`, VDDA 3.6 V); seqbench | 5.870 / 5.655 / 5.280 V (ss_cold / tt / ff_hot) before, by `signoff sim` on the earlier sequencer; 5.173 / 5.042 / 5.052 V in the run of commit f9d2ce9; on a lost reference in deep mode (`soa_gox_misuse`) 5.328 V at tt before, 5.053 V after (`docs/failures.md`) | met |
| S12 | Parallel switch closed with VNEG still deep at power-down | `soa_gox_pdown_rest` (bench `pdown_rest`, VDDA 3.6 V); `seq_pdown_par` | 5.810 / 5.682 V (ss_cold / tt) by `signoff sim`; four attempts gave 5.04 to 5.23 V but each left `modechange_max` at ss_cold at -4.25 to -4.60 V against -4.75 V, so none was kept (`docs/failures.md`) | open |
