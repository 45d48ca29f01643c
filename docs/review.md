# Review evidence

Each finding of the design review (`doc/design_review.rst`) is shown by a bench row or test below. Figures are
from the `.ci/run` of commit fc1fb47 on a clean clone (2026-12-23), its `signoff run signoff/negpump.toml`, on the schematic (no layout is drawn yet), at tt unless a corner is named.

| # | Finding | Shown by | Figure | Status |
|---|---|---|---|---|
| R1 | Fixed p-well ties forward-bias every transfer switch | `soa_fwd_wake`, `soa_fwd_series`, `soa_fwd_parallel`, `soa_fwd_sequence` | fwd_max_v 0.86 (wake), 0.85 (series), 0.85 (parallel 10 uA), 0.85 (sequence); 0.77 to 1.15 V over the corners | open: the worst junction is the drain of a boost driver in clkgen, as the boost lines dip below VSS; the MOS well ties leave the p-wells floating while both terminals are close |
| R2 | S_gnd can never close | `parallel_min`, `parallel_max` at 100 uA; `parallel_150u_*` (stretch) | parallel at 100 uA: -2.576 to -2.402 V (tt), -2.570 to -2.416 V (ss_cold); 150 uA: see the results table | shown at tt and ss_cold; `soa_fwd_parallel` open as R1; the share of each sub-pump is not printed by the bench yet |
| R3 | Ripple plus loop delay leave the bands | `series_min`, `series_max` at 10 uA; `parallel_min`, `parallel_max` at 10 and 100 uA | series 10 uA: -4.985 to -4.919 V (tt), -4.967 to -4.900 V (ss_cold), -4.998 to -4.935 V (ff_hot); parallel 10 uA: -2.611 to -2.479 V (tt), 100 uA: -2.576 to -2.402 V (tt) | met at every corner |
| R4 | Power-down stalls near -Vt | `pdown` | t_off 0.41 us (tt), 0.36 us (ss_cold), 0.46 us (ff_hot) | met at every corner; its SOA rows are open |
| R5 | Missing VREF lets the pump run away | misuse bench | none | open: the bench is not built (`misuse_vref` in the pending list) |
| R6 | Wake from zero lifts nodes above VDDA | `wake`, `soa_gox_wake`, `soa_fwd_wake` | t_wake 5.00 us (tt), 5.40 us (ss_cold), 4.65 us (ff_hot); gox_max_v 5.43 V (tt), 5.59 V (ff_hot) | wake met at every corner; forward bias open as R1 |
| R7 | Mode switches too resistive for fixed wells | `soa_fwd_parallel`, `soa_fwd_series` | soa_fwd_parallel 0.85 V, soa_fwd_series 0.85 V (tt) | open as R1; S_ser and S_par measured 63 to 76 Ohm in a block run of modesw |
| R8 | Off-switch gate-to-drain oxide | `soa_gox_*` at ff_hot | gox_max_v at ff_hot: series 6.07 V, pdown 6.31 V, parallel 5.28 to 5.44 V, sequence 5.59 V | open where a bench forces VNEG with the pump stopped |
| R9 | CI misses its 30-minute aim | run times printed by `.ci/run` | the whole `.ci/run` took 37 min on 8 cores (limit 45, aim 30); 54 runs, mean 5.17 min a run (budget 3.5), sequence 24.4 min, wake 13.2 min, the rest 2.4 to 4.1 min | whole run met; the mean run misses its 3.5 min budget (`ci_mean_run` in the pending list) |

## Second review (cases 1 to 5)

| # | Case | Shown by | Figure | Status |
|---|---|---|---|---|
| 1 | Sequencer cannot discharge or reach standby without clock edges | `pdown` (CLK stops with EN), `standby` (supplies ramp with EN and CLK low) | pdown t_off 0.41 us with CLK stopped at EN (tt); standby idd 8.3 uA at tt, 2.6 uA at ff_hot, over 2.5 to 3.5 us | fixed in the logic; the standby current row is open (power-up transient) |
| 2 | READY decided by a stale comparator output | `sequence`: band checked over every interval with READY high | steps_ok 5 of 5 at tt, ss_cold and ff_hot | fixed |
| 3 | Shallow wake forward-biases S_gnd | `wake_shallow` at 10 and 100 uA | 10 uA: woke in 2.27 to 2.93 us, fwd_max_v 0.83 to 0.95 V, gox_max_v up to 5.59 V (ff_hot); 100 uA: -2.375 V not reached in 3.3 us at any corner | fixed in the logic; forward bias open as R1; the loaded shallow wake stalls (row `wake_shallow`) |
| 4 | Discharge switch stays on at VNEG = 0 | `rewake` (second wake in `sequence`) | rewake_v -2.47 V (tt), -2.48 V (ss_cold), -2.46 V (ff_hot) | fixed |
| 5 | Lift overshoots the shallow band | `sequence` step 3 | shallow band from READY on within -2.8 to -2.2 V at every corner (step 3 of 5 made) | fixed |
