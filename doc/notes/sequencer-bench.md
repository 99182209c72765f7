# Sequencer bench and flow

## Bench

rtl/tb/sialdo_ctrl_tb.sv runs the sequencer with its default parameters, so it checks the counts that ngspice sees through d_cosim. The analog side is a behavioural model:

- The first-stage offset is a real in mV (the offset in LSB times 0.87 mV, one code at VOUT).
- S1B sits at (trim - 16 + f) LSB less the offset, where f is the fractional unit (0.35 code nominal) while CAL is high and 0 after.
- S1B follows a change of trim or CAL after 900 ns, as a transport delay, so a STROBE that comes early reads the old code.
- The comparator decides 40 ns after STROBE rises and its latch holds the result. cmp is high when S1B is below S1A. A tie or an unknown code gives an unknown decision.

The expected code is computed from the model alone. The calibrated balance lies at 16 + offset - f, the search must end on the last code below it (clamped to 0 and 31), and FINAL_STEP adds one code, saturating at 31. The intermediate codes follow from the same code, since a clean SAR decides its bits from the top.

Every output is compared with its expected value at every clock edge, and while EN or VGOOD is low every output must hold its reset value (trim 10000, the rest low). The expected edges, counted from the first rising edge after EN and VGOOD are both high, are:

| Event | Edge |
|---|---|
| CAL rises, bias phase starts | 3 |
| STROBE k high for one clock (k = 0 to 4) | 94 + 12 k |
| decision k, at the edge that ends the STROBE clock | 95 + 12 k |
| CAL falls, final code on trim | 143 |
| SSDONE rises | 183 |
| READY rises | 203 |

The bench also counts as a failure:

- an output that changes between clock edges while the sequencer runs, which a gated STROBE would do,
- a cmp that is unknown at a decision,
- a sequence with other than five strobes, or one that does not end on its code with READY high.

It runs these cases:

- offsets from -16 to +15 LSB in half steps, with f at 0.25, 0.35 and 0.45 (the trimdac row's window), 189 sequences,
- offsets of -20, -16.5, +15.5, +16 and +20 LSB, which reach both ends and the saturation at 31,
- EN, and separately VGOOD, dropped in each of 11 places (synchroniser, bias, each of the five bits, STROBE high, soft start, settle, done) and raised again, followed by a full sequence with another offset,
- each of the five decisions made unknown in turn. trim must then come out unknown, because a decision read as 0 would hide the fault. The model decides on the unknown code after that, so the later decisions are unknown too and are not failures in this case.

The bench prints `failures = N` as its last line and only after its last check. A watchdog at 50 ms of simulated time stops it with $fatal before that line.

rtl/tb/sialdo_ctrl_reset_tb.sv drives every input unknown, holds EN low for two clocks and counts the output bits that are x or z. It then sets EN unknown, holds VGOOD low for two clocks and counts them again, since VGOOD reaches the same reset.

## Flow

flow/run.sh runs the stock flow from $FLOW_HOME up to finish into build/flow, on ihp-sg13g2 with sg13g2_stdcell and NUM_CORES of 2. Yosys reads the RTL through read_slang (SYNTH_HDL_FRONTEND = slang). The SDC sets the 10 MHz clock and these interface delays:

| Port | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| en, vgood | 20 | 0 | reach only the asynchronous reset |
| cmp | 60 | 5 | decided within 50 ns of STROBE, sampled one clock after STROBE rises |
| outputs | 20 | 0 | 10 fF load each |

The derate of 0.95 early and 1.05 late is applied to both corners. flow/corner_slack.tcl runs after the final report and writes the worst setup and hold slack of each corner alone, which scripts/flow_figures.py reads together with the detailed router's report and its final count in the route log.

## Results

`signoff sim signoff/sialdo.toml rtl --corner tt -j 1`, 2 s of wall time:

| Figure | Value |
|---|---|
| rtl.failures | 0 |
| rtl.checks | 251902 |
| rtl.reset_unknowns | 0 |

`signoff sim signoff/sialdo.toml flow --corner tt -j 1`, 95 s of wall time:

| Figure | Value | Corner |
|---|---|---|
| flow.setup_slack_ns | 38.96 | slow |
| flow.hold_slack_ns | 0.19 | fast |
| flow.route_violations | 0 | |
| flow.cell_count | 239 | |
| flow.core_area_um2 | 10001 | |

The slow corner's hold slack was 0.47 ns and the fast corner's setup slack 39.60 ns in the same run (build/flow/reports/ihp-sg13g2/sialdo_ctrl/base/corner_slack.rpt).

## Planted fault

tests/faults/sar_clears_bit_below.patch makes the SAR clear the bit below a rejected trial bit instead of the trial bit. On a patched copy of the tree, `signoff sim signoff/sialdo.toml rtl --corner tt -j 1` printed rtl.failures = 23196 and logic_bench missed (0 and met on the clean tree). The same script was also run on copies with these changes, none of which is committed:

| Change to the RTL | failures |
|---|---|
| KEEP_ON_HIGH inverted | 26002 |
| BIAS_CLOCKS 79 | 4025 |
| FINAL_STEP 0 | 14844 |
| no saturation at 31 | 204 |
| STROBE one clock early | 2332 |
| STROBE three clocks wide | 17270 |
| synchronous reset of the sequencer | 696 |
| STROBE gated by the clock | 1390 |
| READY one clock early | 224 |
| VGOOD not in the reset | 5919 |
| an unknown last decision read as 0 | 1 |
| an unknown decision of bits 4 to 1 read as 0 | 4 |

With trim left out of the reset, the reset test printed reset_unknowns = 10.

## Failures met on the way

- OpenSTA takes one of -early and -late in each set_timing_derate, and the first synthesis stopped with STA-0110. The SDC now has one line each.
- report_worst_slack in this OpenROAD has no -corner option (STA-0562), and the error stopped the final report. corner_slack.tcl calls sta::worst_slack -corner instead.
- After that failure, make finish took the failed 6_report.log as done and skipped the report. run.sh empties build/flow before every run.
