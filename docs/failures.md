# Design failures

Each entry names what failed, its cause and the fix. Figures come from the run named in the entry.

## Transient step above 0.25 ns corrupts the sequencer's cells

A 3 us run of the synthesised sequencer alone (`tran 0.25n 3u 0 1n`, and `0 2n`, with trapezoidal and with Gear
integration) showed EN at 1.9 V while its source was at 0 V, and a flop output at -848 V, so the flops left
reset before EN rose. The same deck with the maximum step left at the output step (0.25 ns) behaved, with EN_sync
rising on the second clock edge after EN. The cause was `.options interp`, which corrupts what is saved when the
maximum step exceeds the print step (see the next entry).

## Simulation time: interpolation, step and the sequencer

The series bench at tt was rerun by hand from its signoff run folder, with signoff's start-up file, three runs at
a time: with `.options interp` and a 0.25 ns step it took 187 s (band -4.9846 to -4.9193 V, fwd_max_v 0.845,
gox_max_v 6.343); without `interp` and a maximum step of 0.5, 1 and 2 ns it took 140, 128 and 124 s with the band
edges within 4 mV and the safe-operating-area figures within 0.05 V. Every bench now runs without `interp` at a
1 ns maximum step (block benches at 1 to 2 ns).

The second lever is the sequencer, which runs as `rtl/seq.sv` in Icarus through d_cosim in every whole-circuit
bench but sequence and standby (`benches/seq_cosim.sp`, each output driving a kit inverter). A first wake run at
tt with it took 7.7 min against 11 min with the transistor sequencer, because ngspice cuts trtol to 1 when XSPICE
devices are present and the run took 46237 points. With `xtrtol=7` a 1.5 us run took 43 s against 104 s. Side by
side at tt (`signoff sim ... wake --corner tt`, the circuit of that day) the wake read 6.2077 us with the
transistor sequencer and 6.2070 us through d_cosim with `xtrtol=7` (6.4042 us with trtol cut to 1), and gox_max_v
4.853 against 4.852 V. fwd_max_v read 0.709 against 0.918 V: the cosim sequencer's outputs started at 0 before
Icarus had seen EN, which the inverters turned into a READY of 1.4 V at 44 ns and an edge into the level
shifters. Its wrapper now states the reset values while EN is low.

## Boost lines below VSS

In a bench of one sub-pump with its clock generator (`benches/blocks/subpump.sp`, OUT held at -2.6 V) the boost
line BA2 fell to -0.83 V at tt, -0.72 V at ff_hot and -0.91 V at ss_cold. The plates fell in under 1 ns, and the two
switch gates on BA2 followed their stage nodes down and returned up to 1.7 mA through their 0.2 pF boost caps into
a 2.6 um pull-down. A 12 um pull-down held the line to -0.23 V, and the block run took 9 s as before, so the
slower series bench of the first attempt was not the driver's doing. The boost caps went from 0.2 to 0.1 pF, which
took the start-up oxide from 6.18 to 5.34 V at ff_hot with the output current up from 131 to 136 uA, and an 8 um
pull-down holds the line within 0.23 V.

## Forward bias at the pump switches (three attempts and more, block bench)

Worst forward bias after the first 0.45 us of the sub-pump bench, tt / ff_hot / ss_cold:

1. p-well capacitance (60 fF, then the extraction's 53 fF), a third well tie gated by the boosted gate, an 8 um
   boost pull-down and 0.1 pF boost caps: 0.694 / 0.626 / 0.770 V. A stage node that falls past the other terminal
   leaves its well a threshold above it, because the MOS tie gated by that terminal conducts only beyond a
   threshold.
2. Plate fall slowed (final NMOS at half width): 0.672 / 0.578 / 0.761 V.
3. The ties to the stiff terminal (IN of stage 1, OUT of stage 4) removed, so the well rests at the moving node's
   low: 0.614 / 0.560 / 0.674 V; the ties conduct both ways and still hold the well near the stiff terminal.
4. A MIM between well and moving node (4 x 4 and 5.5 x 5.5 um): 0.585 to 0.623 V, the well then rose above OUT.
5. A 3 x 3 um cap from the well to its boost line, which pushes it down as the boost ends: stage 4 came to 0.37 V,
   stage 1 stayed at 0.50 to 0.66 V because its third tie kept pulling its well back to IN; without that tie,
   0.391 / 0.412 / 0.363 V.
6. The plate driver's gate pulled up through a 1 x 1 um PMOS, so the plate falls in about 3 ns while the final NMOS
   stays wide for the transfer current, and the stage-4 cap at 4 x 4 um: 0.292 / 0.326 / 0.313 V with the
   schematic; with the extracted layout 0.303 / 0.295 / 0.313 V. This is the circuit kept. In whole-circuit runs
   the worst junction is elsewhere (see the review evidence).

## Negative level shifter at -1.2 V (three attempts and more)

The nls block bench (`benches/blocks/nls.sp`, both shifters driving the drawn mode switches) at VNEG = -1.2 V:

1. A 4 x 4 um MIM from the buffered input to one latch node: the latch flipped at every corner, but the kick took
   the node 1.1 to 1.2 V above VSS.
2. A load cap from that node to VSS to set the ratio: the latch woke in the on state as VNEG deepened.
3. A weak NMOS biasing the node off: no flip at -1.2 V at any corner.
4. The load cap to VNEG instead (the latch follows VNEG down and wakes off), the kick cap 4 x 4 um and a small
   first stage in each output buffer: every flip at -1.2, -1.5 and -5.25 V at tt, ss_cold and ff_hot in 3 to
   25 ns. At exactly -1.2 V the kick still lifts the node 0.67 to 0.71 V above VSS; smaller kicks (3 and 3.5 um)
   missed flips at -1.5 V. This is the circuit kept.

The lvlup outputs followed VDDA to 1.4 V while the supplies ramped, before VCCD could drive their inputs, and
that edge kicked the shifter's latch with VNEG at 0 V (0.92 V forward bias in every whole-circuit run at 0.09 us).
The cap on lvlup's xb now goes to VDDA, so the latch settles with its output low.

## Wake slowed by a shifter that wakes off

With the shifter's latch waking in its off state, the parallel switch conducted during the wake only as a diode,
and sub-pump A took 3.3 us to bring VNEG to -1.4 V (wake 6.2 us at tt). The parallel switch now rests closed in
standby and through the wake (the sequencer's par_on), its shifter takes the complement so that no edge reaches
it while VNEG is near ground, and an NMOS on the new parallel drive holds its gate at VSS while the shifter has no
swing. Wake 4.50 us at tt.

## Parallel drive of sub-pump B's input floating at power-up

The first NMOS pull-down of NB (in modesw) had a PMOS pull-up and a pull-down that needs VNEG below a threshold;
its gate sat at 3.3 V from power-up through the wake, held NB at VSS while the series switch fed it, and the
series wake stalled near -2.2 V. The drive is now a second copy of the discharge gate driver, which pulls down
from VNEG = 0 V; with 45 um of gate on it, its kick cap and pull-down had to be larger (8 x 8 um, 4 um) or its
gate stayed at 0 V.

## Boost window closed at ss, 85 C and 3.0 V

In the crossing runs the sub-pump gave 37 uA into -2.6 V at ss, 85 C, 3.0 V (125 uA at ss_cold): the third delay
tap, which opened the boost window, came more than half a period after the clock edge, and phase 2's boost never
rose. Shorter taps (3, 5, 4 um caps) restored 125 uA there but put the pump switches' forward bias at 0.42 to
0.59 V (extracted core); a boost that opens on the plate's own fall, read by a skewed inverter, gives 132 uA at
ss, 85 C and 140 uA at tt with 0.31 to 0.36 V. A correctly skewed detector (reading the plate near VSS) gave only
45 uA at ss, 85 C, since the plate's slow fall then left too little of the half-cycle.

## Regulation benches

The precharge through a 10 Ohm switch while the macro was held in reset put 6.3 to 7.6 V across sub-pump B's output
devices. It is now a current source of 80 uA, no faster than the pump's own slope, engaged when sub-pump B joins
(b_en_h) and fading out 0.1 V before its level. With the 100 and 150 uA loads applied from the start, sub-pump A
alone held VNEG near -1.3 V (100 uA) and the load pulled it to +0.6 V (150 uA), so the parallel bench applies its
load with the precharge. The comparator count over the band window was 3 in series at first (window 1.3 us); the
series run is now 6.6 us long.

## Kit well diodes at their drawn area stall the solver

The pw2dn and ps2dn diodes divide the kit's series resistance by the area, down to about 1e-12 Ohm at 900 um2.
In the discharge bench the solver then left 76 to 90 uA of false current on VNEG, and a 1.2 us run of the whole
circuit with the drawn areas (400 um2 wells, 12000 um2 deep n-well) had not finished after 30 minutes, where the same
run took 66 s with token areas. Every well diode now carries area = 0.01 um2 and its full perimeter, which keeps
the junctions that the safe-operating-area rows judge and loses some 0.1 fF/um2 of well capacitance.

## Negative level shifter stuck at VNEG = -1.5 V

The first nls did not switch with VNEG at -1.5 V at tt or ss_cold (74 to 102 ns at ff_hot). Its NMOS cascodes have
their gates at VSS and their body at VNEG, so they lift a latch node only to about -0.9 V, which leaves 0.6 V of
drive for the opposite latch device. At -2.2 V it switches in 41 to 63 ns at ss_cold. The wake trip of the plan
(-1.5 V) was therefore moved onto the shallow trip (-2.47 V): sub-pump A wakes alone up to the shallow trip in
both modes, and the divider lost its wake leg.

## Comparator

The input pair went into triode with its inputs at 0 V because the load's gate voltage was too high; its wells
now sit at VDDA and the load is wider. The delay was 60 to 100 ns while the first stage swung rail to rail; a
partly diode-connected load and a second PMOS pair brought it to 21 to 31 ns. With EN low it drew 64 to 84 uA
through the second pair; those nodes are now clamped low and the output is a NOR with the inverted enable.
The offset sigma was 2.5 mV; a 320 um2 pair and long loads brought it to 1.13 mV (24 samples, block bench).

## Divider

The poly's capacitance to substrate at 2.85 um width gave about 0.7 us of lag on a ramp; 1.41 um units and a
retuned lower capacitor fixed it. One lower capacitor cannot cancel the comparator's input capacitance at both taps,
so on slow moves TAP0 still runs 35 to 95 ns early at the deep tap and about 95 ns late at the shallow one.

## Discharge

A 38 ns discharge left inner nodes below a rising VNEG (0.67 V forward bias) and put 6 to 8 V on oxide; a smaller
main switch (0.5 us for 118 pF), a smaller kick capacitor and a held bias node fixed it. Gate clamps of four or
five diodes clamped at 6.8 to 8 V (body effect) or leaked 3 uA in standby at ff_hot; three diodes and a device
gated at VSS fixed both. The off gate drooped from 3.5 V to 1 V above VNEG within 40 us; an NMOS cascode and diode
hold path now keep it. A floating node in the lift gate's PMOS stack rose 0.5 V above VDDA at turn-off, and one in
the lift level shifter fell 0.41 V below VNEG at ss_cold; a small capacitor on each fixed them.

## Clock generator and level shifters

lvlup and lvldn idled at 78 nA at ff_hot with thin-oxide inverters on VCCD; thick-oxide devices there give 0.9 nA.
The clock generator cut 4 pulses short at ff_hot when an asynchronous reset on a falling PEN hit a pulse in
progress; the clock gate and reset now follow PEN late on its fall. Plate edges were 3.8 to 4.1 ns until the final
drivers were made 1.5 times larger (2.5 to 2.9 ns at 6.5 pF).

## Pump core

- Sub-pump B collapsed into a wire, with neighbouring nodes 9 V apart on a gate, because the gate reset cannot pull
  a gate down when both terminals move together. Two small gate diodes (gate to b, b to gate) were added.
- B's input switch stayed off during wake with n1 at +2.8 V, because b never fell below a and the reset never fired;
  the b-to-gate diode was widened to 1 um.
- B joining at VNEG = -0.5 V pushed NB to +0.4 V and forward-biased the drain of S_gnd. B now joins only after the
  wake trip, and NA and NB carry 2 pF tank capacitors; at ff_hot the block bench still shows NB at +0.55 V.
- Switches conducted backward while b's plate fell because a 1 um gate reset was too slow; it is 4 um now.
- Forward bias of 0.56 to 0.84 V stays in every block run. While a boost rises with both terminals nearly equal,
  neither MOS well tie conducts, and the gate couples the p-well above both terminals; when the boost falls, the
  gate ends below the well and the reset device's drain junction conducts. MOS ties act only beyond a threshold,
  so they cannot hold 0.3 V. This is open.

## Divider settling after a change of tap

With one string and the reference moved between its deep and shallow taps, the sequence bench at tt (run of the
schematic, `signoff sim ... sequence --corner tt`) raised READY in shallow mode with VNEG at -3.41 to -3.54 V.
A change of tap releases a node of the string, whose compensation capacitors then hold the old mode's charge:
at VNEG = -5 V the shallow tap read 0 V where the resistors say -0.83 V, and the error decayed with the string's
2.7 us time constant. The parallel bench settled at -2.97 V for the same reason after the comparator, with its
320 um2 input pair, kicked the tap by about +0.27 V at enable. The divider is now two strings, one a mode, both
at VREF while the sensing runs and at VSS in standby, so a change of mode steps no node of either; one comparator
sits on each string and the mode picks its output. The unit resistor went from 90 to 160 kOhm so that both strings
draw 3 uA from VREF at VNEG = -5.25 V, and the input pairs shrank to 80 um2. In a block run of the new divider with
both comparators at tt, the deep trip read -4.953 V and the shallow trip -2.500 V on slow ramps 2 us after enable.

## Boost driver that holds its line

The boost lines dip 0.83 to 0.85 V below VSS in every whole-circuit run at tt (worst forward bias of the runs of
the schematic, the drain of the boost driver's NMOS in clkgen), as the switch gates that they feed fall by a
plate swing. A driver of 10/8 um (from 2.6/6.5 um) slowed a 0.6 us run of the series bench from 40 s to 280 s, and
was taken back; the forward bias is open.

## Lift too slow at ss_cold

In the first whole signoff run (commit before the fix, `signoff run signoff/negpump.toml` in the working copy),
the sequence made 2 of its 5 steps at ss_cold: READY came back in shallow mode only after DEEP had risen again,
because the lift is a resistor whose current falls as VNEG nears the shallow trip. The lift resistor went from 47
to 40 um (about 90 uA at -5 V, under 1 V/us on 118 pF) and DEEP returns 0.4 us later in the bench. A run of the
sequence at ss_cold (`signoff sim signoff/negpump.toml sequence --corner ss_cold`) then made 5 of 5, with READY in
shallow mode at 11.41 us against DEEP rising at 12.4 us.

## Sub-pump B floats at power-up

With EN and CLK low, the plates rise with VDDA and lift every stage node. Sub-pump B, with S_gnd and S_ser off, is
an island that could only leave through S_gnd's drain junction (0.74 V forward at tt in the standby bench). The
discharge block now pulls NB to VSS on its own gate, in its own p-well at VNEG; the standby bench at tt then showed
0.51 V (at T1 of sub-pump B). The power-up charge still decays through junctions for microseconds, so the
standby bench reads 4 to 10 uA at 2.5 to 3.5 us; that row is open.

## Level shifter between -1.6 and -2.0 V at ss_cold

A wake trip at -1.40 V landed at about -1.7 V at ss_cold after the tap's lag, and the series wake stalled there
(wake not reached in 10.3 us, series at -1.28 to -1.22 V, in the first whole `signoff run` of the new circuit):
the parallel level shifter did not turn its switch off, so S_par, S_gnd and S_ser were all on. In the nls block
bench at ss_cold the shifter flips from -1.1 to -1.5 V on its latch's kick and from -2.1 V on its cascodes, but
not between -1.6 and -2.0 V, where the kick is pulled back by the latch's NMOS before the other side has fallen;
kick caps of 6 and 8 um did not close that band. The wake trip moved to -2.13 V (one unit below the shallow tap),
and the parallel switch stays closed through the settling into shallow mode, so that no shifter flips inside the
band. Rerun at ss_cold: wake 4.60 us, series -5.039 to -4.968 V, shallow wake at 100 uA 6.65 us.

## Sequencer flops at ff_hot in the sequence bench

In a sequence run at ff_hot (`signoff sim ... sequence --corner ff_hot`, commit 79d7dd6) READY rose for 25 ns at
4.686 us, on a falling clock edge, which no flop of `rtl/seq.sv` can do, and the discharge switched on at the next
rising edge: the sequencer had left a legal one-hot state and its recovery sent it to the off state, after which
it woke again (steps_ok 1 of 5). The same deck at tt and ss_cold made 5 of 5. The sequence bench runs the kit's
cells from the kit's SPICE, whose nodes have no junction areas; signoff's runs do not take the cells' extracted
layout (see the pending list), so `scripts/seq_extracted.py` reruns a run folder by hand with every kit cell from
`signoff extract`.

## Comparator select gates

The whole `signoff run` of commit a5402ba put 5.97 V across a select device's gate and drain in the comparator
block (parallel at ff_hot, 100 uA) and 5.60 to 5.84 V in other runs, and 5.67 V across the wake comparator's input
pair, whose tap then fell to -1.66 V. Each stack node of the select gates now carries 20 fF, and the wake tap moved
up the string (-1.13 V at VNEG = -5.25 V).

## Standby

The standby bench now runs 40 us with the clock low and takes the idle current over its last 5 us: 0.005 uA at
tt against 8.2 uA over 2.5 to 3.5 us, which was the decay of the power-up charge. The power-up forward bias
(0.45 to 0.73 V) is not mended: the p-wells rise with the deep n-well as VDDA ramps, and the sequencer's cells
forward-bias their own inner nodes by 0.49 to 0.61 V at clock edges (`make seq-extracted`, ff_cold).

## Series switch half on in a mismatch sample

In the clean-clone `.ci/run` of commit 4cf6680, sample 1 of 8 at tt never raised READY: series stayed at -2.32 V
and parallel at -1.16 V. A rerun of the series sample by hand with its waveforms kept (same deck, seed and
start-up file) showed the wake stop at -1.34 V at 1.45 us and VNEG return to -0.98 V, where it stayed for 4 us:
the series shifter's latch was still undecided (ly -0.70 V, lyb -0.56 V at VNEG = -1.34 V), its output buffer read
the middle level as high, and S_ser closed onto NB, which S_gnd holds at VSS. The cause is in every sample, not
only this one: with its input low the latch has no drive until abs(VNEG) passes about two thresholds, because lyb
sinks with VNEG through the junctions while the cascode lifts it only to about -0.5 V. The new block bench
`benches/blocks/nls_rest.sp` (VNEG ramped at 1 V/us, inputs low) decided the series output at -1.41 V at tt,
-1.63 V at ss_cold and -1.08 V at ff_hot, with the series gate at 63 % of VNEG at -1.3 V (tt). Two sizes of the cap
from ly to VNEG (5 and 5.5 um) left the latch undecided at -1.2 V (4 mismatch seeds, by hand); a cap of 8 fF from
lyb to VSS (2 by 2 um) holds lyb up, so the latch's NMOS pulls ly down as soon as it can: the output is decided at
-1.14 V at tt (-1.12 to -1.16 V over 8 mismatch samples), -1.31 V at ss_cold and -0.96 V at ff_hot (`signoff sim
crossings/negpump_crossings.toml nls_rest`). The price is a slower flip into the on state at the deep trip: 123 ns
against 68 ns at ss_cold and -2.1 V, 44 ns against 13 ns for the ground switch at tt and -1.8 V (nls bench), both
inside the sequencer's 7-cycle mask; 18 fF (3 by 3 um) took 183 ns at ss_cold and -2.1 V.

## Oxide of the clock generator's flops at power-down

The pdown bench at ff_hot put 5.85 V across the gate and drain of the second PMOS of a flop's NOR
(`xclk.xf2.xg2.xp2`, at 4.13 us, as the flops are reset after EN falls; `signoff sim signoff/negpump.toml pdown
--corner ff_hot`, working tree of commit c5149c5): the node between the NOR's two PMOS floats while both are off
and was kicked to about -2.25 V by the gates' edges. A 20 fF cap from that node to VDDA, as the NAND stacks and the
flops' inner nodes already carry, brought the figure to 5.06 V in the same bench (t_off 0.44 us, unchanged).

## Shallow wake at 100 uA and ff_hot

The shallow wake at 100 uA did not reach -2.375 V in 10.3 us at ff_hot (7.37 us at tt, 6.65 us at ss_cold) in the
clean-clone run of commit 4cf6680, and again after the level shifter's fix (`signoff sim ... wake_shallow --corner
ff_hot --at iload=100u`, commit a8c2d0c). Its waveforms, rerun by hand, showed sub-pump A gaining only 11 uA over
the load near -2 V, where the drawn sub-pump gives about 150 uA. The parallel drive of the discharge block is
enabled through the whole wake and shallow mode, and its gate clamp to VNEG took its whole pull-up current from
VDDA: 37.5 uA at -2 V and ff_hot, 31 uA at tt (a transient of that drive alone at fixed VNEG). A pull-up twice as
long (l = 4 um) takes 21 uA at -2.5 V and ff_hot, with the gate 0.3 V lower; the shallow wake at 100 uA then took
7.55 us at ff_hot, and parallel at ff_hot stayed in its band (-2.730 to -2.445 V, 150 uA -2.663 to -2.471 V).
Lengths of 6 and 8 um take 15 and 11 uA but leave the gate of the NB pull-down within 0.4 V of VSS at -2.5 V.

## Model wake-up 14 % short of the transistors'

The first cut of the model woke in 3.84 us at tt where the transistors took 4.45 us (the model bench's deck run by
hand on the working tree of commit 9c139a0, with the block parameters of `signoff sim signoff/negpump.toml model
--corner tt`). Side by side with the transistor wake (VNEG, the sequencer's pump_en and b_en saved), the model
started pumping 100 ns early and gained a further 0.1 to 0.2 us over the wake. The reference-present comparator
runs only with the sensing, so the sequencer sees the reference two cycles after it leaves standby, and the model
had taken the reference as present from the start. The model also charged only the 100 pF, where each stage node of
a running chain follows the output by its share k / N and adds C (k / N)^2. With the reference gated by the sensing
and the stage capacitance on VNEG (C (N + 1)(2N + 1) / 6N for a chain of N stages), the model woke in 4.14 us and the
error fell to 7.0 % (`signoff sim signoff/negpump.toml model --corner tt`, commit a3e4c91's tree).

## Model bench: parallel clamp read through a test resistor

The first pull-up deck tied each discharge block's NB input to its VNEG through 100 kOhm, as the discharge block
bench does. The parallel drive closes NB's pull-down to VSS, so that resistor drew 25 uA at -2.5 V and the clamp
read 39 uA at tt. NB is now held only by 2 pF and 1 GOhm to ground, and the clamp reads 17.7 uA.

## Model open-circuit test read NaN

The model's known-answer test (`tests/test_model.py`, the series chain with no load and the trips out of reach)
read NaN. The capacitance on VNEG is set by an `always @*` block, which Icarus does not run at time zero, so the
first time step divided by zero; with a load current the first step had gone positive and was clamped to ground,
which hid it. The capacitance now starts at the load's value.

## Reset test read known outputs as unknown

The first reset test reported pump_en and b_en unknown 5 ns after EN fell, while a monitor at the same instant
printed them as 0. Icarus returned unknown from `$isunknown` on a bit of the output vector selected by the loop
index. The test now compares each bit with 0 and 1 by case equality, and reports no unknown output on the RTL, and
all 12 with the state flops' asynchronous reset left out.

## Sequence bench time

The sequence bench took 29.6 to 30.6 min a run with the sequencer as the kit's transistors (clean-clone run of
commit 39a667a), which alone kept `.ci/run` above 30 min. It now runs `rtl/seq.sv` through d_cosim as the other
whole-circuit benches do, each output driving a kit inverter: 19.5 min at tt with three other runs beside it
(`signoff sim signoff/negpump.toml sequence --corner tt`, commit a3e4c91's tree), steps_ok 5, rewake -2.788 V. Its
worst oxide figure moved from 5.405 V (kit cells) to 5.465 V, at a gate of sub-pump A 0.12 us after the change to
shallow mode. `standby` keeps the kit cells as transistors for the sequencer's leakage.

## Model bench without its sequencer in a clean clone

In the first `.ci/run` with the model bench (clean clone of commit ee4dee7, in a folder named with capitals), the
model bench's transistor wake ran with its sequencer missing: ngspice lowercases the netlist, the path in
d_cosim's sim_args included, so Icarus could not open the image ("mismatched XSPICE/co-simulator input counts:
5/0"), the pump never started, and the run went to its 10.3 us end at 18 min of CPU a corner. The run was stopped.
The bench now copies the image into its run folder under a lowercase name, as signoff does for its own decks, and
fails at once on that warning.

## CI time after the model and the logic

The clean-clone `.ci/run` of commit ae64a36 took 98 min on 8 cores, against 40 min for commit 39a667a. Its 60
ngspice runs of the whole circuit averaged 10.4 min where the same benches had averaged 4.92 min (modechange 23.0
against 10.1 min a run, sequence 27.3 to 28.1 min through d_cosim against 29.6 to 30.6 min with the kit cells), so
this host ran each simulation about twice as slowly with eight beside it; alone, the wake at tt took 4.6 min and in
the run 8.4 min. The model bench adds three runs of about 12 min and its fault three more; seqbench and the flow
take under two minutes. The attempts on the time so far: `interp` dropped and the step chosen (first entry above),
the sequencer through d_cosim in every bench but standby, and the divider sweep at 50 mV. The aim stays open
(`ci_time`).

A fourth attempt, on the solver's tolerances: the wake bench's run folder at tt (`signoff sim signoff/negpump.toml
wake --corner tt --samples 0`, commit 3b73790's tree) was rerun by hand five times side by side with signoff's
start-up file, each with one change to `.options`, and its post script read each raw file:

| options added | time | t_wake_us | fwd_max_v | gox_max_v, where |
|---|---|---|---|---|
| none | 212 s | 4.4504 | 0.7002 | 4.8643, the series shifter's xn7 |
| reltol=2e-3 | 155 s | 4.4502 | 0.6963 | 4.8500, the series shifter's xn3 |
| reltol=3e-3 | 137 s | 4.4502 | 0.6965 | 7.5305, the clock generator's xg2.xn2 at 2.366 us |
| abstol=1e-11 vntol=1e-5 chgtol=1e-13 | 137 s | 4.4501 | 0.7023 | 4.8568, the clock generator's xg2.xn2 at 2.366 us |
| method=gear | 288 s | 4.4508 | not read | not read |

The looser tolerances save a quarter to a third of the time, which would not bring `.ci/run` to 30 min, and two of
them put a spurious oxide peak on one clock-generator gate at one instant, 7.5 V at reltol 3e-3, where the
sequence bench's worst oxide is 5.465 V against a 5.5 V limit. The benches keep ngspice's default tolerances. The
same wake run took 2.9 min alone on this host against 4.6 min on the host of the ae64a36 run.

The clean-clone `.ci/run` of commit 0e56fc8, on a faster host, took 39 min. Its 60 ngspice runs averaged 3.90 min
(parallel 25 runs of 3.0 min, series 11 of 3.8, sequence and modechange 3 of about 10), 234 min of simulation in
all, which on 8 cores is 29 min before the model bench's three runs of 4 min, the planted faults (280 s, the model bench
again at each corner) and the drawn cells' runs. signoff kept the eight cores busy to within about 3 min of that
bound, so the time is set by the amount of simulation, not by how it is spread. Bringing it under 30 min would take
a quarter off every run, or fewer corners, loads and samples, which the limits fix. The step gave under a tenth.
reltol 2e-3 gave a quarter on the one wake run above, but 3e-3 already put a spurious 7.5 V peak on a gate where
the sequence bench's oxide margin is 0.035 V, so the benches keep the default tolerances. The clean-clone `.ci/run`
of commit 4188927, which changed only documents, took 35 min on the same host (mean 3.61 min a run, 216 min of
simulation, faults 207 s), with the same results table. The aim stays open with 35 min as its best figure.

## Well schemes on a one-stage bench

`benches/stage/study.py` runs a two-capacitor pump (IN, x, y, OUT) with three switches of one scheme and the
sub-pump's gate network, 3 pF stage caps, plates and boosts from behavioural drivers through 30 and 50 Ohm with
3 ns and 1 ns edges, and 55 fF from each p-well to a deep n-well at VDDA. OUT is loaded by 10 kOhm and 20 pF to
IN, which draws 128 to 159 uA over 1.5 to 2.0 us. The switch between x and y sits between two driven stage
nodes; the outer two each have one stiff terminal. Each run covers power-up (0 to 0.3 us), the first cycles
from rest (0.3 to 1.5 us), steady pumping (1.5 to 2.0 us) and IN with its load stepped by -2.13 V in 20 ns at
2.0 us (to 2.8 us); a second run holds OUT at -5.5 V through 1 kOhm from power-up. Worst junction forward bias of
any device, tt / ss_cold / ff_hot, from `make stage-study`:

| Scheme | Power-up | First cycles | Steady | Step | OUT at -5.5 V |
|---|---|---|---|---|---|
| s0, the sub-pump's ties (to each terminal, gated by the other, and by the boosted gate) | 0.60 / 0.73 / 0.48 | 0.68 / 0.81 / 0.57 | 0.25 / 0.25 / 0.33 | 0.70 / 0.81 / 0.61 | 0.70 / 0.81 / 0.60 |
| s1, a 0.3 pF well cap, refreshed to the lowest terminal through a switch gated by the next stage's boosted gate | 0.68 / 0.72 / 0.59 | 0.75 / 0.85 / 0.66 | 0.73 / 0.85 / 0.64 | 0.75 / 0.86 / 0.66 | 0.75 / 0.84 / 0.65 |
| s2, the same well cap, tied to the lowest terminal through a switch gated by the other terminal | 0.61 / 0.73 / 0.49 | 0.74 / 0.85 / 0.65 | 0.73 / 0.84 / 0.64 | 0.74 / 0.85 / 0.65 | 0.75 / 0.86 / 0.68 |
| s3, the same well cap, refreshed by a 4 ns pulse between the plate's fall and a boost 5 ns later, the refresh gate resting at the well | 0.52 / 0.49 / 0.47 | 0.74 / 0.83 / 0.68 | 0.72 / 0.75 / 0.66 | 0.74 / 0.85 / 0.69 | 0.73 / 0.83 / 0.64 |
| s0 with the plate swing ramped over 1 us (s0soft) | 0.60 / 0.73 / 0.48 | 0.70 / 0.83 / 0.61 | 0.27 / 0.25 / 0.33 | 0.70 / 0.81 / 0.61 | 0.72 / 0.83 / 0.63 |
| s1 with the plate swing ramped (s1soft) | 0.68 / 0.72 / 0.59 | 0.74 / 0.84 / 0.65 | 0.73 / 0.85 / 0.65 | 0.75 / 0.86 / 0.66 | 0.75 / 0.84 / 0.66 |
| s3 with the plate swing ramped (s3soft) | 0.52 / 0.49 / 0.47 | 0.73 / 0.76 / 0.68 | 0.72 / 0.75 / 0.68 | 0.74 / 0.85 / 0.69 | 0.77 / 0.86 / 0.69 |

The gate oxide reached 5.3 to 6.2 V in every scheme with the present 0.1 pF boost caps (5.9 to 8.2 V with OUT at
-5.5 V), so these drivers swing harder than the clock generator; the figures compare schemes, they are not the
sub-pump's.

What the waveforms show (tt, 1.20 to 1.25 us, in an earlier run of the same bench with OUT held at -1.2 V):
- s1 and s2 refresh the well to the lowest terminal while that terminal is low, but the next stage's boosted gate
  rests a threshold above its own source, and the other terminal stays more than a threshold above the well while
  the stage transfers, so both refresh switches are still on when the transfer lifts the terminal 2 V. The well
  goes up with it and the next fall forward-biases it.
- s3 keeps the refresh off in the transfer once the refresh gate rests at the well rather than at the terminal,
  but a stage node reaches its lowest level at the instant its plate falls, and the transfer switch already
  conducts from its gate's rest level (a threshold below the other terminal, which is 3 V above), so the node
  has already risen by the time the refresh pulse comes. At tt the first switch's well sat at -1.37 V when x fell
  to -2.01 V (1.2035 us), x had risen to -1.76 V by the pulse, and the pulse took the well only to -1.68 V. The
  refresh gate's own clamp also loses charge during the pulse and ends 0.7 V below the well.
- With the swing ramped, each fall is still the whole present swing, and at small swings the ties gated by a
  terminal or a boost near 0 V hold the well about a threshold above the last fall's low level (tt, 0.58 us:
  y fell to -0.75 V with the last switch's well at -0.14 V).
- None of the three new schemes beats the present ties in steady pumping. Any scheme that samples the terminal
  after its plate has fallen misses the minimum, so a next attempt must either hold the transfer switch off until
  the boost (a gate that rests below its source) and refresh inside that gap, or keep the well a set margin below
  the cycle's minimum from a small pump of its own, with the oxide budgeted against that margin.

The same bench with the deep n-well at VSS instead of VDDA, the boosts ramped with the plates, and the
common-mode step taken over 550 ns (`python3 benches/stage/study.py --schemes s0 s0soft s3soft --dnw-vss
--soft-boost --step-ns 550 --out build/stage_m`) shows which transients the present ties can carry:

| Scheme | Power-up | First cycles | Steady | Step over 550 ns | OUT at -5.5 V |
|---|---|---|---|---|---|
| s0 | 0.24 / 0.28 / 0.20 | 0.65 / 0.78 / 0.55 | 0.27 / 0.23 / 0.33 | 0.34 / 0.31 / 0.33 | 0.70 / 0.81 / 0.60 |
| s0soft | 0.24 / 0.28 / 0.20 | 0.58 / 0.67 / 0.49 | 0.28 / 0.23 / 0.33 | 0.34 / 0.31 / 0.33 | 0.64 / 0.77 / 0.55 |
| s3soft | 0.07 / 0.07 / 0.06 | 0.73 / 0.81 / 0.66 | 0.72 / 0.75 / 0.66 | 0.74 / 0.81 / 0.67 | 0.76 / 0.85 / 0.68 |

A deep n-well at VSS removes the power-up lift (0.20 to 0.28 V, against 0.48 to 0.73 V), and a walked join
brings the step to 0.31 to 0.34 V, close to the steady figure. The first cycles and a start against -5.5 V stay at
0.49 to 0.81 V: the last switch's well has no tie to a stiff OUT that is below it. A deep n-well at VSS also puts
every p-well's junction to it at risk wherever a well rises above ground, and the extraction gives no p-well to
deep n-well diode for `meas/soa.py` to read, so neither change is built. No scheme is chosen yet, nothing of this
study is built into `cells/subpump.sp`, and no review of a chosen scheme has been made.

## MIM voltage

`meas/soa.py` now reads the largest voltage across every cap_mim_m3_1 and cap_mim_m3_2. On the core as it was
(`signoff sim signoff/negpump.toml BENCH --corner ff_hot --samples 0`, raw files kept and read cap by cap) the
worst were the 4 x 4 um cap from sub-pump B's output-stage well to its boost line (9.13 V in series, 9.01 V in
power-down), B's stage caps (7.92, 7.23 and 6.06 V), A's stage 2 and 3 caps in parallel mode (6.11 and 6.08 V),
the boost caps of B's stages 2 to 4 (5.03 to 6.63 V), the discharge drive's kick caps (6.12 V), and the level
shifters' and the divider's caps to VNEG (5.03 to 5.05 V); the mode switches' tank caps reached 4.77 V in
power-down and sit at VNEG when the macro starts against a precharged -5.5 V.

Each of these is now a stacked series pair, a cap_mim_m3_1 under a cap_mim_m3_2 in one footprint (Magic's two
generators, the upper one mirrored so that its metal4 keeps cap2m.11's 1.34 um from the lower one's bottom
contact), with twice the area for the same capacitance. The first drawing failed m5.2, because the middle nodes'
metal5 strips of units 21 um apart were 1.19 um apart, and capm.8, because the gate and well vias sat under capm;
units 21.5 um (18 um in `modesw`) apart and vias on the bottom plate's contact end cleared both. The whole-circuit
benches then failed in their post script, since the extracted middle nodes had generated names that the saved
node list, written from the schematic, did not hold; each pair's middle node is now labelled with its schematic
name. `subpump` grew from 14761 to 22993 um2 and `modesw` from 7362 to 11191 um2, and `subpump_iout` went from
138.1 to 141.1 uA to 136.9 to 139.9 uA (`signoff run signoff/subpump.toml`).

The clean-clone `.ci/run` of commit fbce15b met every `mim_*` row and `precharged_mim` at every corner (4.59 V
worst, the cap from B's output-stage well to its boost line at ff_hot), but the sequence bench's forward bias at tt
rose from 0.787 V to 0.968 V: at the change from shallow to deep mode (12.513 us) every mode switch opens, and
NB jumps from 0 to +0.94 V within 10 ns while NA falls 0.6 V, which forward-biases the ground switch's drain
(`xdut.xsw.x1`) into its n-well at VSS. The same deck with the mode switches of commit f136707 (their single MIM
tanks) and everything else of fbce15b gave 0.787 V at tt, on the parallel drive's hold diode as before, and 4.83 V
on a tank cap (`signoff sim signoff/negpump.toml sequence --corner tt --samples 0` in a worktree). So the jump
comes with the redrawn mode switches. Their extraction gives NB 51 fF to VSS of wiring where the old one gave
132 fF, and 20 fF to each tank pair's middle node; why that lets NB jump is not found yet. The row was already
open; the series-pair tanks stay, since single MIM tanks carry VNEG (5.5 V) when the macro starts against a
precharged VNEG.

## Gate oxide at the change from deep to shallow mode

At a change from deep to shallow mode the sequencer went from run to settle with the parallel switch closed at
once, while VNEG still sat at the deep level. NA (sub-pump A's output, about -2.28 V in deep mode) then fell to
VNEG within a few nanoseconds. Whenever the comparator had last stopped the pump after a phase-1 pulse, A's last
stage node n3 rests about 0.93 VDDA above the old NA, and it cannot follow NA down, because the output switch's
gate follows OUT. Its oxide then carries about 0.93 VDDA + |VNEG| - |NA|, until the lift ends. The parallel switch
reopened for the lift and closed again at its end.

The sign-off corners did not show it, because the rest state depends on the comparator and only ff_hot runs at
3.6 V. The bench `to_shallow` wakes in deep mode at VDDA 3.6 V, 10 uA and 100 pF, and drops DEEP at the first
rest at the deep trip in which n3 sits 0.7 VDDA or more above NA, held for 60 ns (at ff_hot every burst ended
after a phase-2 pulse, so DEEP falls at the first rest after 6 us). A first version precharged VNEG with a current
source as the series bench does; the source stayed on in shallow mode and held VNEG at -3.7 V, and with it every
deep stop at ss_cold followed a phase-2 pulse, so the bench wakes from zero. With the sequencer as it was
(`signoff sim signoff/negpump.toml to_shallow --corner C --samples 0 --at vdd=3.6`):

| Corner, VDDA 3.6 V | Change at | n3 - NA at the change | Gate oxide | Device | Forward bias |
|---|---|---|---|---|---|
| ss_cold | 4.20 us | 3.38 V | 5.870 V | `xdut.xa.x67` at 4.32 us | 0.894 V |
| tt | 4.55 us | 3.28 V | 5.655 V | `xdut.xa.x67` at 4.67 us | 0.808 V |
| ff_hot | 6.17 us | 0.33 V | 5.280 V | `xdut.xsw.x0` at 6.32 us | 0.721 V |

The parallel switch now stays open through the settling after deep mode and closes only at the end of the lift,
when VNEG has reached the shallow trip; after the wake it stays closed as before, since VNEG then sits at the
wake trip. A flop records whether the settling was entered from the wake. The same runs then gave 5.173, 5.042 and
5.052 V of oxide (ss_cold, tt, ff_hot), the worst no longer in sub-pump A, and 0.892, 0.811 and 0.721 V of
forward bias, on the parallel drive's hold diode as the lift ends, as before. READY comes 0.3 to 0.4 us later
after the change, because the parallel drive's clamp current no longer helps the lift through the settling. The
sequence bench's forward bias at tt went from 0.968 to 0.803 V, and its oxide at tt from 5.452 to 5.431 V, now at
power-down (see below). In that bench NB now rises to +0.05 V at the change into deep mode (12.52 us), where it
rose to +0.94 V before (the CI run's sequence deck at tt rerun by hand with its raw file kept); why the earlier
order let it jump was not found.

The first form of the fix kept the switch open in the settling only, with a flop that told a settling entered
from the wake from one entered from a mode change. A reading of the other ways into a closed parallel switch
found the same drag when the reference is lost in deep mode: the sequencer returns to the wake, where the switch
rests closed, and the `misuse` bench read its worst oxide, 5.328 V at tt, on `xdut.xa.x67` 0.12 us after the loss
(13.219 us). The seqbench check was widened from the settling to every state but standby, and it failed there
(60.005 us, VNEG -5.03 V). The flop now records whether VNEG was last regulated at the deep level; it is set by
a deep run, cleared by a shallow one, and holds the switch open in the wake and the settling until then. The
misuse bench then read 5.053 / 5.043 / 5.189 V of oxide (tt / ss_cold / ff_hot, 5.328 / 5.362 / 5.268 V before)
and 0.696 / 0.806 / 0.588 V of forward bias (0.732 / 0.840 / 0.666 V before), and `to_shallow` at ss_cold was
unchanged (5.173 V), as the two forms act alike there (`signoff sim signoff/negpump.toml BENCH --corner C
--samples 0`).

The same mechanism acts at power-down (next entry).

## Gate oxide at power-down from the deep level

EN low resets the sequencer to standby, where the parallel switch rests closed, so a power-down from deep mode
closes it with VNEG at -5.0 V. The flop that holds it open after deep mode is reset with the rest. NA falls from
-2.28 V to -4.70 V within 5 ns, while sub-pump A's last node, resting 0.93 VDDA above the old NA after a phase-1
pulse, has no path to follow it. The bench `pdown_rest` (the `to_shallow` deck with EN falling in place of DEEP,
CLK stopped with it) shows it at VDDA 3.6 V (`signoff sim signoff/negpump.toml pdown_rest --corner C --samples 0
--at vdd=3.6`): 5.810 V at ss_cold (4.211 us) and 5.682 V at tt (4.560 us), both on `xdut.xa.x67` 9 ns after EN
fell, with 0.839 and 0.738 V of forward bias on `xdut.xb.x50` as EN fell. The seqbench check of a closed parallel
switch with VNEG below the shallow band, widened to standby and to EN returning during the discharge, fails at
each such instant (135 samples); it is counted on its own (`seq_pdown_par`), so that the other checks still gate.

Four repairs were tried, each with the same `signoff sim` command, and none is kept:

1. The flag was no longer reset by EN, and the wake trip's comparator, brought out on a port of its own, cleared it
   with or without a clock; the sensing stayed on in standby while it was set, and the wake did not pump while it
   was set. The oxide was mended (5.186 V at ss_cold, 5.041 V at tt, 5.220 V at ff_hot), but the forward bias on
   the parallel drive's hold diode (`xdut.xdis.xgp.xn5`) rose to 0.901 V at ss_cold, as the drive was enabled in
   the discharge with VNEG rising at about 10 V/us and its kick took K below VNEG. With the drive enabled only
   outside standby (a NOR of PAR and DIS) that fell back to 0.816 V, and `pdown` read 0.810 V and 4.933 V at
   ss_cold. The `modechange` row `modechange_max` then read -4.502 V at ss_cold, against -4.75 V (-4.841 V on
   the sequencer as it is). The tap lags VNEG by about 1.5 V at that rate, so the switch closed at -0.6 V, where
   the parallel level shifter's kick left both latch nodes below ground; in the wake 0.5 us later the latch
   decided late, and the switch was partly open for about 0.3 us with sub-pump A cut off VNEG.
2. Half of the main discharge switch waited for PAR, so that VNEG rose at half the rate until the flag was cleared.
   That half's gate kicked its own hold diode to 0.899 V at ss_cold and 0.716 V at ff_hot in `pdown_rest`, where
   the same bench read 0.603 V without it (attempt 4).
3. The parallel drive's pull-down through the ground switch's gate was held off through the wake by the series
   switch's gate, to keep the drive up while the level shifter decided. `modechange_max` was unchanged, -4.499 V.
4. A detector on the main discharge gate, which follows VNEG about 3.8 V above it, cleared the flag with the
   sensing off in standby. Set near VNEG = -1 V it gave -4.490 V on `modechange_max` (-4.595 V with the drive
   enabled in standby); set near -2 V, -4.248 V, because the parallel level shifter does not flip between -1.5
   and -2.0 V at ss_cold (`nls_band`), and its latch woke in the open state. `pdown_rest` read 5.04 to 5.23 V of
   oxide and 0.60 to 0.82 V of forward bias over ss_cold, tt and ff_hot.

In a by-hand rerun of the `modechange` deck at ss_cold, the sequencer as it is re-enables 0.5 us into the
discharge with the parallel latch in its closed state (flipped at -5 V), and reaches -4.84 V by 16 us. The clean
wake from zero takes 4.55 us at ss_cold, 0.05 us more than that row's window allows after the re-enable, so the
row holds only as long as the re-enable starts from that state. A repair needs the parallel level shifter to flip
at -1.5 to -2.0 V first, or a standby that keeps sub-pump A's last node from resting high.
