# Sequencer bench and flow

## Sequencer

rtl/sialdo_ctrl.sv holds the enable sequence and the SAR search. EN and VGOOD low reset it at once, and the release goes through a two-flop synchroniser. Three more inputs change the sequence once it runs:

| Input | Sampled | Effect |
|---|---|---|
| vgood | shift register of 80 flops, cleared while vgood is low | the search starts once 30 bias clocks have passed and vgood has been high 80 clocks |
| fault | one flop | while CAL is high, back to the start of the bias phase with trim 10000, so the search is redone |
| pgood | two flops | in DONE, two low samples lower READY and SSDONE; once a sample is high again, RAMP and SETTLE run with the trim kept |
| slew | one flop | the search does not start while it is high, and it restarts the search as fault does; after 4000 clocks of it in BIAS and SEARCH it is ignored until the next enable |

EN does not clear the VGOOD count, so with VIN long valid the search starts 30 clocks after CAL rises and READY rises 153 clocks (15.3 us) after EN. With VIN and EN rising together the search waits for VGOOD's own 80 clocks, as the 80-clock bias phase did before. A fault during the bias phase holds its counter at zero, so the 30 bias clocks count from the fault's end. SLEW does not clear the bias counter, so the search starts at the first edge after SLEW's fall once the 30 bias clocks have passed. FAULT, PGOOD and SLEW are asynchronous. One sampling flop each is enough at 10 MHz, as for cmp, and it gives every state flop the same sample.

The VGOOD count is a shift register rather than a binary counter (doc/notes/vgood-age.md).

## Bench

rtl/tb/sialdo_ctrl_tb.sv runs the sequencer with its default parameters, so it checks the counts that ngspice sees through d_cosim. The analog side is a behavioural model:

- The first-stage offset is a real in mV (the offset in LSB times 0.87 mV, one code at VOUT).
- S1B sits at (trim - 16 + f) LSB less the offset, where f is the fractional unit (0.35 code nominal) while CAL is high and 0 after.
- S1B follows a change of trim or CAL after 900 ns, as a transport delay, so a STROBE that comes early reads the old code.
- The comparator decides 40 ns after STROBE rises and its latch holds the result. cmp is high when S1B is below S1A. A tie or an unknown code gives an unknown decision, and a decision taken while FAULT is high comes out inverted, as a collapsed S1A and S1B would give.

The expected code is computed from the model alone. The calibrated balance lies at 16 + offset - f, the search must end on the last code below it (clamped to 0 and 31), and FINAL_STEP adds one code, saturating at 31. The intermediate codes follow from the same code, since a clean SAR decides its bits from the top.

The expected phases are worked out edge by edge from the inputs the sequencer sampled: the bias phase starts at edge 3 or at the edge after a sampled fault, the search starts at the first edge that is at least 30 edges into the bias phase and has at least 80 earlier edges with VGOOD high, and so on. Every output is compared with its expected value at every clock edge, and while EN or VGOOD is low every output must hold its reset value (trim 10000, the rest low). The edges, counted from the first rising edge after EN and VGOOD are both high, are:

| Event | VGOOD long high | EN and VGOOD together |
|---|---|---|
| CAL rises, bias phase starts | 3 | 3 |
| search starts | 33 | 81 |
| STROBE k high for one clock (k = 0 to 4) | 44 + 12 k | 92 + 12 k |
| CAL falls, final code on trim | 93 | 141 |
| SSDONE rises | 133 | 181 |
| READY rises | 153 | 201 |

The bench also counts as a failure:

- an output that changes between clock edges while the sequencer runs, which a gated STROBE would do,
- a cmp that is unknown at a decision,
- a search that does not end with five strobes since its last start, on its code, with READY high,
- a search that starts on another edge than expected in the cases of the enable order,
- a fault during CAL that does not restart the search, or one after CAL that does,
- a SLEW in the bias phase that does not hold the search, a SLEW in the search that does not restart it once, or a SLEW after CAL that restarts it,
- a PGOOD pulse that lowers READY when it should not, or leaves it high when it should, or a rerun that changes the trim.

It runs these cases:

- EN and VGOOD together, EN 20 clocks before VGOOD, VGOOD 10, 35 and 60 clocks before EN, and VGOOD long before EN,
- offsets from -16 to +15 LSB in half steps, with f at 0.25, 0.35 and 0.45 (the trimdac row's window), 189 sequences with VGOOD long high,
- offsets of -20, -16.5, +15.5, +16 and +20 LSB, which reach both ends and the saturation at 31,
- EN, and separately VGOOD, dropped in each of 11 places (synchroniser, bias, each of the five bits, STROBE high, soft start, settle, done) and raised again, followed by a full sequence with another offset,
- FAULT high for 210 ns and for 1 us at ten places: twice in the bias phase, in three bits, where STROBE would rise, at the last decision, in the soft start, in settle and in done,
- SLEW high for 250 ns and for 6 us at seven places: twice in the bias phase, in the first bit, where STROBE would rise, at the last decision, in the soft start and in done, and SLEW high from before the enable, where the search must start 4001 edges after CAL rises and end normally,
- PGOOD low in DONE for 60 ns (no sample), 150 ns (one sample), 250 ns and 5 us (two or more samples), and PGOOD low from the enable until SETTLE, which must change nothing,
- each of the five decisions made unknown in turn. trim must then come out unknown, because a decision read as 0 would hide the fault. The model decides on the unknown code after that, so the later decisions are unknown too and are not failures in this case.

The bench prints `failures = N` as its last line and only after its last check. A watchdog at 50 ms of simulated time stops it with $fatal before that line.

rtl/tb/sialdo_ctrl_reset_tb.sv drives every input unknown, holds EN low for two clocks and counts the output bits that are x or z. It then sets EN unknown, holds VGOOD low for two clocks and counts them again, since VGOOD reaches the same reset. A second sequencer in the same test has VGOOD high from time 0 and only EN to reset it, as in a deck that starts with VIN valid. Both are then run for 300 clocks with known inputs, and each output bit that is still unknown, and each READY that has not risen, counts too.

## Flow

flow/run.sh runs the stock flow from $FLOW_HOME up to finish into build/flow, on ihp-sg13g2 with sg13g2_stdcell and NUM_CORES of 2. Yosys reads the RTL through read_slang (SYNTH_HDL_FRONTEND = slang). The SDC sets the 10 MHz clock and these interface delays:

| Port | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| en, vgood | 20 | 0 | reach only the asynchronous resets |
| fault, pgood, slew | 20 | 0 | asynchronous, one sampling flop each |
| cmp | 60 | 5 | decided within 50 ns of STROBE, sampled one clock after STROBE rises |
| outputs | 20 | 0 | 10 fF load each |

The derate of 0.95 early and 1.05 late is applied to both corners. flow/corner_slack.tcl runs after the final report and writes the worst setup and hold slack of each corner alone, which scripts/flow_figures.py reads together with the detailed router's report and its final count in the route log.

## Results

`python3 scripts/rtl_bench.py` (the rtl bench's command) and `flow/run.sh && python3 scripts/flow_figures.py build/flow` (the flow bench's command), run from the worktree on commit 6e0be5d:

| Figure | Value | Before the change |
|---|---|---|
| rtl.failures | 0 | 0 |
| rtl.checks | 231795 | 251902 |
| rtl.reset_unknowns | 0 | 0 |
| flow.setup_slack_ns | 39.04 | 38.96 |
| flow.hold_slack_ns | 0.194 | 0.191 |
| flow.route_violations | 0 | 0 |
| flow.cell_count | 494 | 239 |
| flow.core_area_um2 | 24400 | 10001 |

The bench has fewer checks than before because the sequences with VGOOD long high are 48 clocks shorter. The shift register of the VGOOD count is most of the added cells.

## Planted fault

tests/faults/sar_clears_bit_below.patch makes the SAR clear the bit below a rejected trial bit instead of the trial bit. On a copy of the tree with the patch applied, `python3 scripts/rtl_bench.py` printed failures = 27157. tests/faults/sequencer_ignores_slew.patch lets the search start while SLEW is high; on a copy of rtl/ and scripts/ with it applied the same script printed failures = 576. The same script was also run on copies with these changes, none of which is committed:

| Change to the RTL | failures |
|---|---|
| a fault in the search ignored | 1836 |
| a fault in the bias phase ignored | 699 |
| one low sample of PGOOD taken as enough | 106 |
| VGOOD_CLOCKS 79 | 257 |
| BIAS_CLOCKS 29 | 4684 |
| the search not waiting for the VGOOD count | 2524 |
| the trim set to 10000 on the rerun after PGOOD | 138 |
| the VGOOD count cleared by EN as well | 56108 |
| no way out of the wait for PGOOD | 1434 |
| SLEW in the search ignored (changed in the working tree and undone) | 1053 |
| no limit to the wait on SLEW (changed in the working tree and undone) | 1328 |

With the VGOOD count as a saturating binary counter cleared while VGOOD is low, the self-checking bench passed and the reset test printed reset_unknowns = 1 (doc/notes/vgood-age.md).

## Failures met on the way

- OpenSTA takes one of -early and -late in each set_timing_derate, and the first synthesis stopped with STA-0110. The SDC now has one line each.
- report_worst_slack in this OpenROAD has no -corner option (STA-0562), and the error stopped the final report. corner_slack.tcl calls sta::worst_slack -corner instead.
- After that failure, make finish took the failed 6_report.log as done and skipped the report. run.sh empties build/flow before every run.
