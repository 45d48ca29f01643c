Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the plan and working
concrete cases through them. Nothing was simulated in the review itself. Each finding below was then fixed in the
plan or in the design, and the last column names the bench or test that shows the fix. The evidence, with
figures and the runs that made them, is in ``docs/review.md``.

First round (R1 to R9)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - A fixed p-well tie on a transfer switch forward-biases 0.6 to 0.9 V on every cycle, since the terminal
       nearer VNEG is the higher one at each transfer.
     - high
     - Each switch's p-well is tied to its lower terminal by two cross-coupled isolated NMOS.
     - ``soa_fwd_*`` rows of wake, series, parallel and sequence
   * - R2
     - An NMOS S_gnd with its source at VSS never turns on, so sub-pump B's input floats in parallel mode.
     - high
     - S_gnd is a 5 V PMOS with its n-well at VSS, on with its gate at VNEG.
     - ``parallel_min``, ``parallel_max`` at 100 uA; ``soa_fwd_parallel``
   * - R3
     - Ripple plus three cycles of loop delay leave both bands at 10 uA.
     - high
     - Compensated divider, comparator output flopped in the clock generator and gating the next edge, each
       half-cycle gated on its own, trip half a ripple toward ground.
     - ``series_*`` and ``parallel_*`` rows at 10 and 100 uA
   * - R4
     - A discharge gate that never rises above VSS stalls power-down near -Vt.
     - high
     - Discharge gate at min(VDDA, VNEG + 4.5 V) through a PMOS cascode and a clamp to VNEG.
     - ``pdown``, ``soa_gox_pdown``, ``soa_fwd_pdown``
   * - R5
     - With VREF missing, a comparator biased from VREF decides nothing and the pump runs away.
     - high
     - Comparator biased from VDDA through a poly resistor; with VREF at 0 V the divider reads stop.
     - misuse bench, not built yet
   * - R6
     - A wake from zero lifts inner nodes above VDDA, and the mode switches have no gate swing at VNEG = 0.
     - high
     - Plates rest high so the first edge drives nodes down; sub-pump A runs alone until the wake trip.
     - ``wake``, ``soa_fwd_wake``, ``soa_gox_wake``
   * - R7
     - Mode switches with fixed wells forward-bias as the last transfer pulls NA below VNEG.
     - medium
     - S_ser and S_par get dynamic wells; Ron at most 200 Ohm.
     - ``soa_fwd_parallel``, ``soa_fwd_series``
   * - R8
     - An off switch sees up to 5.4 V gate to drain if the pump runs open.
     - medium
     - Regulation keeps the steps near abs(VNEG)/N; a clamped driver rail is the fallback.
     - ``soa_gox_*`` rows at ff_hot
   * - R9
     - The sequence bench as first planned would take 38 us and push CI past 30 minutes.
     - medium
     - Shallow after deep is reached by the lift branch, the sequence is at most 20 us long. The whole-circuit
       benches other than standby run the sequencer through d_cosim, and the logic fault is aimed at the
       sequencer's Icarus bench rather than a transistor run.
     - bench run times printed by ``.ci/run``; pending row ``ci_time``

Second round (cases 1 to 5)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - A sequencer clocked by CLK alone never acts on EN when CLK stops with EN, and its flops power up at
       random with EN low, so the comparator stays on in standby.
     - high
     - EN low resets every flop of the sequencer asynchronously (pump off, discharge on, comparator off,
       divider taps open); the release of EN is synchronised by two flops.
     - ``pdown`` stops CLK as EN falls; ``standby`` ramps the supplies with EN and CLK low
   * - 2
     - A stale comparator output after EN or DEEP changes lets READY rise before VNEG has moved.
     - high
     - The sequencer ignores the comparator for 7 clock cycles after every tap or switch change; READY
       rises only after that mask with the comparator reading stop.
     - ``sequence`` checks VNEG in its band over each interval in which READY is high
   * - 3
     - A wake straight into shallow mode clocks sub-pump B with NB floating, which forward-biases S_gnd.
     - high
     - Sub-pump B is held, in both modes, until the wake trip has been crossed and the mode switches closed.
     - ``wake_shallow`` bench at 10 and 100 uA, with its SOA figures
   * - 4
     - A discharge gate with no pull-down that works at VNEG = 0 leaves the switch on, so the pump never wakes
       a second time.
     - high
     - The discharge gate has its own pull-down from VDDA through a cascode and clamp, working from VNEG = 0.
     - ``sequence`` ends with a second wake (``rewake_v``)
   * - 5
     - The discharge switch lifts VNEG at about 5.5 V/us and overshoots the shallow band at the trip.
     - high
     - A separate weak lift branch, at most 1 V/us, stopped directly by the comparator at the shallow trip;
       READY follows only after the mask.
     - ``sequence`` (shallow band checked from READY on)

Changes after review
--------------------

Three changes to the plan came out of block and whole-circuit runs. They carry the same kind of review line.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - C1
     - The negative level shifter does not switch with VNEG at -1.5 V (tt, ss_cold), so a wake trip at -1.5 V
       leaves the mode switches without drive.
     - high
     - The wake trip is the shallow trip (-2.47 V). This leaves the shallow wake under a 100 uA load open:
       sub-pump A alone cannot pull VNEG to -2.47 V against it.
     - ``wake_shallow`` row at 10 and 100 uA (open at 100 uA)
   * - C2
     - One string with the reference moved between taps leaves a released node whose capacitors hold the old
       mode's charge; the shallow level read -3.4 V in the sequence bench at tt.
     - high
     - Two strings, both on while the sensing runs, one comparator on each, the mode picks the output.
     - ``sequence`` steps 3 and 4; ``parallel_*`` rows
   * - C3
     - In one mismatch sample at tt the wake stopped at -1.34 V and VNEG returned to -0.98 V: the series level
       shifter's latch, its input low, was still undecided there and its output buffer closed S_ser onto NB,
       which S_gnd holds at VSS. Every sample decided only from about -1.4 V (tt) and -1.6 V (ss_cold).
     - high
     - An 8 fF cap holds the latch's idle side near VSS while VNEG first deepens, so the latch decides as soon
       as its NMOS can pull (-1.14 V at tt, -1.31 V at ss_cold, -0.96 V at ff_hot).
     - ``benches/blocks/nls_rest.sp`` (crossings configuration, 8 mismatch samples at tt); rows
       ``series_mc_*`` and ``parallel_mc_*``

Review of the first landing (D1 to D8)
--------------------------------------

The landed circuit was read netlist by netlist and its series bench rerun at tt with every device terminal
ranked. Each case below has a block bench that shows the cause, a fix in the circuit, and the run or row that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - D1
     - Boost lines fall 0.55 to 0.95 V below VSS as a stage node falls and its switch gate returns its charge
       through the boost cap into a 2.6 um pull-down.
     - high
     - Boost caps 0.1 pF, boost pull-down 8 um, plate fall slowed to about 3 ns by a weak pull-up on the final
       driver's gate.
     - ``benches/blocks/subpump.sp`` (``ba1_min_v``, ``ba2_min_v``); row ``subpump_iout``
   * - D2
     - Gate reset devices and well ties forward-bias 0.68 V: a p-well lags a falling stage node by a MOS
       threshold, and the well capacitance was missing from every run.
     - high
     - The well capacitance comes from the extracted layout (53 to 55 fF a well); a third tie to the input side
       gated by the boosted gate; no tie to a stiff terminal; a cap from the output stage's well to its boost
       line; plate falls of about 3 ns. Forward bias not closed to 0.3 V in every run.
     - ``benches/blocks/subpump.sp``; ``soa_fwd_*`` rows (pending with their best figures)
   * - D3
     - Regulation and power-down benches forced VNEG through 10 Ohm with the macro in reset, 6.3 to 7.6 V across
       sub-pump B's output devices.
     - medium
     - An 80 uA precharge current engaged when sub-pump B joins; a ``modechange`` bench for EN and DEEP during
       transitions.
     - ``soa_gox_series``, ``soa_gox_pdown``; rows ``modechange_*``, ``soa_*_modechange``
   * - D4
     - A boosted gate reaches 5.59 V of oxide at ff_hot.
     - high
     - Boost caps of 0.1 pF (7 by 7 um MIM), so the boost is about 0.8 VDDA.
     - ``soa_gox_wake``, ``soa_gox_wake_shallow``, ``soa_gox_sequence`` at ff_hot
   * - D5
     - The standby bench read the decay of the power-up charge, and power-up forward-biases the wells.
     - medium
     - The standby bench runs 40 us and takes the idle current over its last 5 us with the clock low.
       The power-up forward bias is not mended.
     - ``standby``, ``soa_fwd_standby`` (pending)
   * - D6
     - The negative level shifter flips only below about -2 V, so the wake trip sat at the shallow trip and a
       100 uA shallow wake stalled.
     - high
     - The latch is set through a MIM from the full VDDA edge and rests on a cap to VNEG; a wake tap on the
       shallow string with its own comparator; an NMOS from NB to VSS on a drive from VDDA; the parallel
       switch rests closed through the wake and the shallow settling; the parallel drive's pull-up halved, so
       its clamp loads VNEG with 21 rather than 39 uA at ff_hot. Not closed: at ss_cold the shifter does not
       flip between -1.5 and -2.0 V, so the wake trip sits at -2.13 V rather than -1.5 V.
     - ``benches/blocks/nls.sp`` (``--at vneg=...``); ``wake_shallow`` at 100 uA; ``nls_band`` (pending)
   * - D7
     - With VREF missing, every tap reads the trip, the wake ends on one packet, and READY rises on the
       comparator's offset.
     - high
     - A reference-present comparator (VREF against a fifth of VDDA); the sequencer waits in the wake with the
       pump stopped until it is set and drops READY when it falls.
     - ``misuse`` bench: ``misuse_vneg``, ``misuse_ready``, ``misuse_recovers``, ``misuse_ready_drop``
   * - D8
     - CI took 33 min; ``.options interp`` corrupted runs at larger steps.
     - medium
     - No ``interp``, a 1 ns maximum step; the sequencer through d_cosim in Icarus in every whole-circuit bench
       but sequence and standby, with ``xtrtol=7``.
     - bench run times printed by ``.ci/run``; side-by-side wake at tt in ``docs/failures.md``

Review of the repairs (V1 to V5)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - V1
     - Plates held low in standby and raised at wake lift B's nodes 3.5 V in 3 ns; a VSS path on every stage
       node conducts into B's last stage.
     - high
     - Neither was built: the plates stay high from power-up, no stage node has a path to VSS.
     - ``standby``, ``soa_fwd_standby``, ``soa_fwd_wake``
   * - V2
     - Cascodes with their body at the source still need abs(VNEG) above two thresholds.
     - high
     - Latch set through a MIM from a VDDA edge, held by the cross-coupled pair. It flips at -1.2 V at tt and
       ff_hot but not between -1.5 and -2.0 V at ss_cold (pending row ``nls_band``).
     - ``benches/blocks/nls.sp`` at each corner with ``--at vneg=...``
   * - V3
     - A join at -1.5 V lifts NB about 0.5 V above VSS through S_gnd's weak drive.
     - high
     - A 40 um NMOS from NB to VSS, gated from VDDA clamped to VNEG + 4.5 V, in the discharge block.
     - ``soa_fwd_wake_shallow``, ``soa_fwd_wake``
   * - V4
     - A precharge applied before B joins puts 7.6 V across B's last devices.
     - high
     - The precharge waits for b_en_h.
     - ``soa_gox_series``, ``soa_gox_parallel``, ``soa_gox_pdown``
   * - V5
     - With VREF at 0 V the sequencer ends the wake at once and READY can rise on offset.
     - high
     - Reference-present comparator; the wake waits with the pump stopped.
     - ``misuse`` rows

Two more findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - The kit's cell netlists carry no junction areas; at ff, -40 C and 3.6 V the sequencer's flops fell to an
       all-zero state and the pump stopped.
     - high
     - An illegal state sends the sequencer to the off state on the next edge, which wakes again. The kit cells
       extracted by ``signoff extract`` are simulated by ``make seq-extracted``, since signoff's own runs take
       the kit's SPICE (pending row ``kit_cells_extracted``, a tool item).
     - ``tests/test_seq.py`` (forced states, each left within one edge); ``make seq-extracted``; parallel at
       100 uA at ff_cold in ``docs/crossings.md``
   * - F2
     - The regulation bands were judged over about two comparator cycles at 10 uA.
     - medium
     - Windows of at least four cycles, printed by the benches.
     - rows ``series_window``, ``parallel_window``

Device ratings in every state (S1 to S12)
-----------------------------------------

A later reading of the drawn core against the ratings found ten cases, and runs at 3.6 V found S11 and S12. The
one-stage well study and its figures are in ``docs/failures.md`` (Well schemes on a one-stage bench). S9 and S11
are closed; the others are open. The last
column names the rows and runs that show each one, and every row of an open case is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - S1
     - Well dead zone. A well tie gated by the opposite terminal carries 1 uA only with 0.68 to 0.96 V across it,
       so the junction clamps first, at 0.80 to 0.83 V, at every hand-over in which the falling node passes the
       other terminal.
     - high
     - Open. Three schemes with a stiff well and no hand-over were run on the one-stage bench (s1, s2, s3). None
       came under the present ties in steady pumping, because each samples the terminal after its plate has
       fallen.
     - ``soa_fwd_*`` rows; ``benches/stage/study.py``
   * - S2
     - Regulation overshoot. The comparator gates the clock, so every active cycle runs at full current and each
       transfer moves a stage node 2.1 to 2.7 V, whatever the load.
     - high
     - Open, with S1. A well scheme must hold at that step.
     - ``soa_fwd_series``, ``soa_fwd_parallel``; the study's steady window
   * - S3
     - First cycles from rest. Sub-pump A's output-stage well sits 0.68 V above its stage node before the first
       boost, and the well cap to B1 pushes it 0.83 V above OUT.
     - high
     - Open. A plate swing ramped over 1 us cut the first cycles' oxide on the study bench but not the forward
       bias.
     - ``soa_fwd_wake``, ``soa_fwd_wake_shallow``; the study's first-cycles window
   * - S4
     - The join of sub-pump B. Every node of B moves down with its input, no tie sees a threshold, and the wells
       follow through their junctions (0.60 to 0.80 V).
     - high
     - Open. On the study bench a step taken over 550 ns rather than 20 ns gave 0.31 to 0.34 V with the present
       ties; a walked join is not built.
     - ``soa_fwd_wake``, ``soa_fwd_series``; the study's common-mode step
   * - S5
     - Power-up. About 55 fF from each p-well to its deep n-well lifts the well 0.72 to 0.76 V above its input
       as VDDA ramps.
     - high
     - Open. On the study bench a deep n-well at VSS gave 0.20 to 0.28 V; not built, since a p-well above ground
       would then forward-bias into it and the extraction gives no such diode to measure.
     - ``soa_fwd_standby``; the study's power-up window
   * - S6
     - Power-down order. The parallel switch closes before the series switch opens, so NA and NB drop together
       and the series switch's p-well has no tie that conducts (0.82 V at ss_cold).
     - high
     - Open. A slower parallel gate and a third tie on the series switch's well, gated by its own gate, gave 0.15
       to 0.19 V on the mode-switch bench; not built, since it changes the drawn ``modesw``.
     - ``soa_fwd_pdown``
   * - S7
     - The parallel drive's hold diode (``xdis.xgp.xn5``) conducts 0.79 to 0.88 V when the lift ends in shallow
       mode and par_on kicks its K node below VNEG.
     - high
     - Open.
     - ``soa_fwd_sequence``
   * - S8
     - A stack node of the clock generator falls 0.43 to 0.48 V below VSS at 0.258 us in the sub-pump bench at
       ss_cold.
     - medium
     - Open.
     - the ``subpump`` bench of ``signoff/subpump.toml`` (its ``fwd_max_v``, printed, no row)
   * - S9
     - MIM capacitors beyond the kit's 0 to 5.0 V: up to 8.75 V on the cap from B's output-stage well to its
       boost line, 7.53 V on B's last stage cap at tt; the discharge, divider, level-shifter and tank caps near
       |VNEG|.
     - high
     - Each of these caps, and the lift shifter's cascode cap (``XCZA``, 8.6 V with VNEG precharged), is a
       stacked series pair of a cap_mim_m3_1 under a cap_mim_m3_2 with twice the area, so each MIM carries
       half. ``meas/soa.py`` reads every MIM and each whole-circuit bench has a row at 5.0 V.
     - ``mim_*`` rows, ``precharged_mim``
   * - S10
     - A start with VNEG already negative: 7.18 V of gate oxide in sub-pump A's output stage with VNEG pulled to
       -4.5 V while EN rises; the study bench gives 6.4 to 7.0 V with OUT held at -5.5 V.
     - high
     - Open.
     - ``precharged_*`` rows (bench ``precharged``: -5.5 V deep, -2.75 V shallow, EN back 0.2 us into a
       discharge from -5.0 V)
   * - S11
     - Deep-to-shallow change: the parallel switch closed with VNEG still deep, and sub-pump A's last node, resting
       0.93 VDDA above NA, put 5.87 V on an oxide (ss, 3.6 V, -40 C).
     - high
     - After deep mode, closed only in a shallow run.
     - ``soa_gox_to_shallow``; seqbench
   * - S12
     - Power-down from deep mode: standby closed the parallel switch at once, and sub-pump A's resting last node put
       5.81 V on an oxide (ss, 3.6 V, -40 C).
     - high
     - Open. Four attempts mended it but each slowed the re-enable during a discharge.
     - ``soa_gox_pdown_rest``; ``seq_pdown_par``
