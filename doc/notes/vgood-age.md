# The sequencer's VGOOD count

The sequencer counts clocks since VGOOD rose, and the count is cleared only while VGOOD is low, so that time with VIN valid before EN is credited. The first cut was a 7-bit binary counter with an asynchronous clear on VGOOD low, saturating at 80. It passed the self-checking bench, whose VGOOD always starts low, but it stays unknown whenever VGOOD is high from the start of a simulation. That is the case in every deck that starts from the operating point with VIN valid, the start-up bench among them.

## Cause

ivlng sets the Verilog inputs before the first event, so an input that is high at the operating point never gives an edge. A scratch deck outside the project (a one-module counter with a reset on negedge of an input tied to 1.2 V, `ngspice -b` under /tmp) printed `a=1` in the module's initial block and `c=xxxx` at every clock edge for 500 ns. EN low still resets the sequencer, because its reset is also taken at each clock edge while `run` is low. VGOOD high never reaches the counter's clear, and x + 1 stays x, so the bias phase never ends and READY never rises.

Silicon has the same gap. VGOOD is an inverter on VDDD, so if VIN is valid before VDDD rises, VGOOD rises with VDDD and the counter starts from whatever state its flops power up in.

## Fix

The count is now a shift register of 80 flops that shifts in a one on every clock and is cleared while VGOOD is low. From any state, known or not, it is full of ones 80 clocks later, so a VGOOD that was high from power-up counts as high since power-up, in silicon and in Icarus. We kept the asynchronous clear on VGOOD low and did not clear it on EN, which would lose the credit for VIN valid before EN.

The reset test now holds a second sequencer whose VGOOD is high from time 0, with only EN low to reset it, and counts an output that is still unknown after 300 clocks, or a READY that has not risen, as a failure. With the binary counter it printed reset_unknowns = 1, and with the shift register 0 (`python3 scripts/rtl_bench.py`, commit 6e0be5d for the shift register).

The shift register costs area. The routed block grew from 239 to 494 cells and from 10001 to 24400 um2 of core, with setup and hold slack unchanged (doc/notes/sequencer-bench.md).
