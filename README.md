# negpump

negpump is the negative high-voltage generator for the embedded flash of a SKY130 microcontroller. Two
three-stage NMOS charge pumps, clocked at 20 MHz on interleaved non-overlapping phases, run in parallel for the
shallow erase bias (-2.5 V, up to 100 uA) and chain into one six-stage pump for the deep bias (-5.0 V, awake within
10 us). A comparator on a resistor divider from the 1.2 V reference gates the clock, and a sequencer synthesised
from SystemVerilog to the kit's 1.8 V cells handles enable, mode change, discharge and READY. It runs from VDDA
3.0 to 3.6 V over -40 to 85 C with a 100 pF load.

```
 CLK EN DEEP (1.8 V)                                   READY
      |                                                  ^
  +---v------------------ seq (sky130_fd_sc_hd, VCCD) ---+------+
  | pump_en b_en ser_on par_on dis_en lift_en sense_en taps      |<-- comp_q (lvldn)
  +---+------------------------------------------------------+---+
      | lvlup (1.8 V to VDDA)                                |
      v                                                      v
  clkgen --PA/BA--> subpump A --NA-- modesw --NB-- subpump B --> VNEG -- 100 pF + load
    ^     --PB/BB---------------------------------^            |
    |                nls (GND..VNEG) --> S_ser S_par S_gnd       |
    +------ comp <-- TAP0 -- divider (VREF, tap by mode) --------+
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
| VREF | input | 1.2 V | reference, loaded only while EN is high |
| VNEG | output | -5.25 to 0 V | negative output |
| READY | output | 1.8 V logic | VNEG is in the band of the mode asked for |

## Results

RESULTS_TABLE

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), Yosys with read_slang, ngspice, Python 3 with NumPy and
pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises `rtl/seq.sv` to sky130_fd_sc_hd and writes its SPICE netlist into `build/` |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=wake CORNER=tt` | runs one bench at one corner |
| `.ci/run` | installs what CI needs, runs `make test`, and prints the pending list and each bench's run time |

The test command is `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file; `negpump.sp` is the top level |
| `rtl/seq.sv` | the sequencer |
| `benches/` | ngspice decks, one for each bench that the sign-off rows name |
| `meas/soa.py` | largest junction forward bias and gate-oxide voltage of a run |
| `scripts/` | synthesis, netlist conversion and report helpers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | review evidence and design failures; `doc/design_review.rst` holds the review table |
