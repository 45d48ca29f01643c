# Design failures

Each entry names what failed, its cause and the fix. Figures come from the run named in the entry.

## Transient step above 0.25 ns corrupts the sequencer's cells

A 3 us run of the synthesised sequencer alone (`tran 0.25n 3u 0 1n`, and `0 2n`, with trapezoidal and with Gear
integration) showed EN at 1.9 V while its source was at 0 V, and a flop output at -848 V, so the flops left
reset before EN rose. The same deck with the maximum step left at the output step (0.25 ns) behaved, with EN_sync
rising on the second clock edge after EN. The cause was not found; the cells' large internal steps went unchecked.
Every bench keeps its maximum step at 0.25 ns, which sets most of the run time.
