# Design failures

Each entry names what failed, its cause and the fix. Figures come from the run named in the entry.

## Transient step above 0.25 ns corrupts the sequencer's cells

A 3 us run of the synthesised sequencer alone (`tran 0.25n 3u 0 1n`, and `0 2n`, with trapezoidal and with Gear
integration) showed EN at 1.9 V while its source was at 0 V, and a flop output at -848 V, so the flops left
reset before EN rose. The same deck with the maximum step left at the output step (0.25 ns) behaved, with EN_sync
rising on the second clock edge after EN. The cause was not found; the cells' large internal steps went unchecked.
Every bench keeps its maximum step at 0.25 ns, which sets most of the run time.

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
