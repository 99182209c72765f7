Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the plan and working
concrete cases by hand. Each fault below was shown with its failing case, and the plan was changed for it.
The first review's findings are DR1 to DR13. A second review, also by reading alone, added the cases S1 to
S4. The review of the first transistor design (V1 to V9) was made from simulations of the landed design, and
the review of its change for V1 (U1 to U5) by reading. The findings M1 to M4 came from the runs that fit the
Verilog-A model and from its calibration record, L1 from the sequencer's self-checking bench and L2 from the
datasheet's runs. R1 to R11 came from runs of the signed design where its own benches did not go, and P1 to
P5 from reading the plan's change for supply edges, overload and power good. The last column names the run
that covers each finding and whether that run has been made.
A figure quoted here names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Slow-loop crossover under the 150 kHz light-load output pole needs a Miller cap near 1.4 nF.
     - high
     - PI loop. The error amplifier integrates with Cm of 6 pF through a series switch that is also the nulling
       resistor, and the fast path is the proportional term.
     - loopgain pm_light_deg and pm_heavy_deg at every corner (run in CI).
   * - DR2
     - A proportional fast path alone leaves a droop of 0.33 to 0.76 V on the 0.1 to 5 mA step.
     - high
     - Integral gain k = beta gm1 gm_p / Cm of at least 4.5e4 S/s, so the droop tends to S/k.
     - loadstep undershoot_mv at every corner (run in CI). The model's undershoot against the transistors' is
       row model_agreement at every corner (run in CI, doc/notes/model-fit.md).
   * - DR3
     - A 4 us slow-loop time constant leaves 0.5 V of error 3 us after the step.
     - high
     - The PI loop of DR2 closes the loop at 5 mA well under 0.1 us.
     - loadstep settle_us at every corner (run in CI).
   * - DR4
     - At 1.8 V and 5 mA, 100 kHz, VIN reached VOUT with gain.
     - high
     - The PI loop keeps abs(T) high at 100 kHz.
     - psrr at every corner at 1.8 V; loopgain prints abs(T) at 100 kHz (both run in CI).
   * - DR5
     - At 5 mA the fast crossover passes the gate pole.
     - medium
     - NADAPT raises the second stage's current with the load.
     - loopgain pm_heavy_deg at every corner, on the drawn and extracted loop core (run in CI). The margin
       at 5 mA was then set by the fast path's mirrors, not the gate pole (doc/notes/margin-before-layout.md).
   * - DR6
     - With Cm on S1B during calibration every decision reads the same sign.
     - high
     - Cm leaves S1B while CAL is high and its plate is held at S1A.
     - startup at every corner prints S1B-S1A before each STROBE and the code (run in CI). The search against
       the best of 32 codes, in one netlist at three seeds, landed within one code of the best each time
       (doc/notes/dr6-best-code.md, by hand).
   * - DR7
     - A slow crossover at 1 mA makes the output lag the soft start by 0.6 V.
     - high
     - The PI loop, with the sequence of bias, 6 us SAR, 4 us soft start and 2 us settle. The bias phase is now
       8 us (V1 and V5).
     - startup t_ready_us and overshoot_mv at every corner, with VOUT at the ramp's end printed (run in CI).
   * - DR8
     - A sink-only fast path leaves the pass on after the step back to 0.1 mA.
     - high
     - The fast path drives GATE both ways (class AB).
     - loadstep overshoot_mv and peak_back_v at every corner (run in CI).
   * - DR9
     - Calibration with VDDD absent ends at a rail code.
     - medium
     - EN must rise after VIN and VDDD. The level shifters default to hold when VDDD is absent.
     - levelshift block bench, row levelshift_hold (VDDD absent while VIN rises) at every corner and
       crossing (run in CI). Start-up runs of the whole regulator at tt with VDDD late by 20 us and with EN
       after a late VIN were run by hand, outside CI, before the lock-out was added; since then EN may be
       high before VIN (V1).
   * - DR10
     - The up-shifter does not flip at ss, -20 C, VIN 3.3 V, VDDD 1.08 V.
     - medium
     - Shifter sized and checked at that crossing, with current-limited loads.
     - levelshift block bench at every corner and crossing, which includes ss, -20 C, VIN 3.3 V and VDDD
       1.08 V, rows levelshift_swing and levelshift_delay (run in CI). One start-up run of the whole
       regulator there was run by hand, outside CI.
   * - DR11
     - Bias current noise mirrored into GATE gives about 85 uVrms.
     - high
     - Bias lines of every stage that drives GATE are RC-filtered below 5 kHz.
     - noise at every corner with the share of GATE printed (run in CI). On the drawn core the post picks
       loopcore's devices on GATE by their nets, since extraction numbers them.
   * - DR12
     - Narrow divider units give 9.8 mV of ratio error that calibration cannot see.
     - medium
     - Divider units 2 um wide, interleaved with dummies.
     - trimmed_error and untrimmed_error mismatch runs (run in CI). In the CI run of 2026-12-25 the 30
       untrimmed errors spanned 0.001 to 6.41 mV and the trimmed ones 0.05 to 2.33 mV, so calibration
       leaves at most 2.3 mV, which includes the divider's ratio error.
   * - DR13
     - The CI budget was 26 minutes, not 20.
     - low
     - Budget corrected.
     - CI prints its wall time: 1450 s for the clean-clone run of 2026-12-25, with the drawn core, the
       lock-out and the block benches.
   * - S1
     - A trim DAC that never steers still meets the 6 mV accuracy row at most seeds, because corner runs
       have almost no offset to null.
     - high
     - Start-up benches with about 4.6 mV of input offset planted by a bench current on S1A, and on S1B,
       held to 6 mV by two project rows. In a hand run of the untrimmed bench at tt (trim pinned at 10000), that offset moved VOUT by 9.2 mV.
     - startup at every corner with ioff_s1a or ioff_s1b set to 0.8 uA through at-parameters, rows
       offset_nulled_s1a and offset_nulled_s1b (run in CI; the separate offset_a and offset_b decks are gone).
   * - S2
     - Phase margin may be lowest at middle loads, where no row looks.
     - medium
     - The loop-gain bench also runs 0.3, 1 and 2 mA, and a project row holds the lowest margin of the five
       loads to 45 degrees. In the CI run of 2026-12-24 the margin fell steadily with load at every corner, so the
       lowest is at 5 mA for this loop, and the case did not hold. The row stays as a guard.
     - loopgain at every corner, row phase_margin_sweep (run in CI).
   * - S3
     - A bias filter below 5 kHz cannot settle within the 2 us bias phase, so the search judges a first
       stage that is not running.
     - high
     - While CAL_H is high, 10 uA copies of the bias lines at the unit density precharge the filter
       capacitors, so they hold the final voltage when CAL_H falls. NADAPT is not filtered.
     - startup at every corner (run in CI).
   * - S4
     - Nothing ends the soft start, so its current may load VREF.
     - medium
     - The sequencer drives SSDONE, which ties INP to VREF through a switch. The ramp is an RC charge from
       VREF that draws no DC current once settled.
     - refsel block bench, row refsel_vref_current (VREF's current during CAL and after the soft start) at
       every corner and crossing (run in CI).
   * - V1
     - VIN ramped from 0 with EN and VDDD up: calibration on a dead supply, READY with VOUT near 0, VOUT
       following VIN to 2.43 V.
     - high
     - The uvlo block gates EN_H in core and holds the sequencer in reset while VGOOD is low. The search
       waits until VGOOD has been high 8 us, which covers a 20 us VIN ramp (R10 for slower ones).
     - vin_ramp at every corner, VREF from the start and late, rows vin_ramp_peak, vin_ramp_error and
       vin_ramp_ready_early (run in CI). The U3 dip and the 2.5 to 1.4 V dip were run by hand
       (doc/notes/uvlo-dips.md). Done.
   * - V2
     - psrr and noise pass a dead regulator (164 dB, 0.011 uVrms with EN low).
     - high
     - loopgain, psrr and noise print VOUT's distance from 1.2 V at each operating point, held to 24 mV by
       four rows. The loop-gain bench gives a node hint, because its heavier points fell to a dead
       operating point at ss_cold (doc/notes/loopgain-operating-point-ss-cold.md).
     - Rows operating_point_* at every corner, and the planted fault bias_enable_open, caught by
       operating_point_psrr (both run in CI). A weaker first version of the fault, with only the filter
       switches open, kept VOUT 5.6 mV from 1.2 V at the operating point and was caught by the
       rejection rows instead, in a hand run at tt. Done.
   * - V3
     - The calibrated balance is not the regulated one, so the residual was always negative.
     - medium
     - A fractional DAC unit (about 0.35 code) moves from S1B to S1A when CAL falls, and one code is added
       after the search, which centres the residual at tt.
     - Pinned-code sweeps at each corner (doc/notes/trim-residual.md, by hand). startup prints
       residual_lsb, held within one code by the row trim_residual (run in CI). Done.
   * - V4
     - The README quoted sample 1 (0.973 mV) as the worst untrimmed error.
     - medium
     - The README reads the greatest of the 30 values for rows with no limit. DR12's row above names the
       spread.
     - README table. Done.
   * - V5
     - The first STROBE read 82 mV at code 16 where the settled stage gives 41.5 mV.
     - low
     - The bias phase is 80 clocks (it was 20). S1B settles with a time constant near 1.1 us on the drawn
       core, so later decisions still carry part of the previous step (doc/notes/s1b-settling.md).
     - startup prints S1B-S1A at each STROBE at every corner (run in CI). Done in part: the stage is
       closer to settled at the first decision but not settled at each bit.
   * - V6
     - EN toggled during the search stopped the start-up deck with 'timestep too small'.
     - medium
     - The EN-toggle case keeps the real 1 ns EN edge and runs with reltol=1e-4 and looser absolute
       tolerances (doc/notes/en-toggle-timestep.md). It is now a case of the start-up deck (en_drop).
     - startup with en_drop at every corner, row enable_toggled (run in CI). Done.
   * - V7
     - The start-up error was read while the PBIAS filter still relaxed.
     - low
     - The start-up run is 30 us long, so the error is read 12 us after VOUT enters the 1% band.
     - One 80 us start-up run at tt (doc/notes/startup-settled.md, by hand). Done.
   * - V8
     - Block benches were copied once per corner.
     - low
     - One deck each for levelshift, trimdac (on loopcore), refsel, comparator and uvlo, run by signoff at
       every corner and at the temperature and supply crossings, each with rows. offset_a and offset_b are
       folded into startup through the at-parameters ioff_s1a and ioff_s1b.
     - Block rows in CI. Done.
   * - V9
     - sialdo and sialdo_ms draw their mismatch in a different order, so the DR6 comparison could not be
       made across them.
     - low
     - The search and the 32-code sweep run in one sialdo deck at one seed.
     - Three seeds at tt (doc/notes/dr6-best-code.md, by hand). Done.
   * - U1
     - A rising edge near 1.45 V lets calibration run with a starved tail.
     - high
     - Rising edge between 1.70 and 1.75 V at every corner and crossing.
     - Row uvlo_rise (run in CI). The run with VIN held 20 mV above the edge through calibration and then
       ramped to 3.3 V at ss_cold with the planted offset was made by hand (doc/notes/uvlo-dips.md). It
       ended 0.84 mV off at 3.3 V, 65 us after the ramp. VOUT rose with VIN during the ramp, which is the
       line transient of doc/notes/line-transient.md. Done.
   * - U2
     - VREF late or ramping: the VIN comparison passes at once.
     - high
     - A coarse VREF check (0.3 to 0.5 V) is ANDed into VGOOD.
     - vin_ramp with VREF late by 25 us at every corner, and row uvlo_vref_check (run in CI). Done.
   * - U3
     - A falling edge near 1.7 V trips on a load step's supply droop.
     - medium
     - Falling edge between 1.35 and 1.50 V, tap filtered for at least 1 us.
     - Rows uvlo_fall and uvlo_filter (run in CI). A 1 us dip to 50 mV below the falling edge at 5 mA at
       ss_cold did not reset the regulator (doc/notes/uvlo-dips.md, by hand). Done.
   * - U4
     - Three separate layouts leave the wires between ea, fastpath and trimdac drawn nowhere.
     - medium
     - loopcore holds the three and is drawn as one layout by layout/loopcore.py.
     - signoff/loopcore.toml (DRC, LVS, its row and a planted layout fault), and the extracted rows of
       signoff/sialdo.toml simulated on loopcore's extraction (run in CI). Done.
   * - U5
     - One integer step after the search cannot centre the residual at every corner.
     - low
     - The fractional unit is chosen at tt, and one code is budgeted.
     - startup prints residual_lsb at every corner (run in CI). Done.
   * - M1
     - The load step of the loadstep bench comes 3.8 us after the soft start, before the regulator has
       settled. At ss_cold it dipped 132.4 mV there and 55.5 mV from the operating point, and S1B was
       still drifting at 40 us. The PBIAS precharge switch, with its body on VIN, stops 45 mV short of
       its level at ss_cold, and the bias filter takes about 100 us to close the gap.
     - medium
     - The PBIAS precharge switch sits in its own well, and for the rest of CAL after 1.4 to 2.2 us each filter
       cap is tied to its own unit diode, so PBIAS and NBIAS are within 2 mV of their settled levels at READY.
       The linear soft start keeps the first stage out of its rails at full bias (R7).
     - bias rows at every corner (run in CI), and the load step at ss_cold, 67.3 mV against 134.7 mV before
       (doc/notes/pbias-precharge.md). Done.
   * - M2
     - The fast path's output is not limited near 110 uA as its comments say. It sinks 2.5 mA at full droop
       and sources 1.5 mA at tt.
     - low
     - The model fits the measured expansion and limits (doc/notes/model-fit.md), and the comments of
       cells/fastpath.spice no longer claim a peak.
     - model prints vexp_sink, vexp_source, ilim_sink and ilim_source at every corner (run in CI).
   * - M3
     - GATE slews at 3.6 to 4.3 V/us, not at I_tail/Cm, because part of the tail charges Cm as S1B rises.
     - low
     - Row model_gate_slew holds the fitted slew to the architecture's 3 V/us. A tail mirror with a tenth of
       its units is planted as a fault on that row.
     - model_blocks at every corner and the planted fault tail_mirror_three_units (run in CI; the fault
       was caught in the CI run of cfbc1fa).
   * - M4
     - The calibration record of the model at tt ends 23 of the 51 searches inside the trim range one or
       two codes from the settled balance (worst residual 1.79 mV at -2.75 mV planted), because S1B settles
       with r1 c1 near 0.84 us in the model (1.1 us on the transistors) and each bit has 1.1 us.
     - medium
     - The second stage's input is now five 5u/1u units, a quarter of the area, and S1B settles with
       about 0.7 us at tt. The rest of the first STROBE's error is the bias still settling during CAL
       (M1), so row first_strobe_settled stays open (doc/notes/s1b-settling.md). The mismatch run holds
       the transistors' trimmed error to 6 mV.
     - doc/records/model_calibration.md (`make records-calibration`, by hand, rerun at commit 76b5cd6: 42
       of 59 in-range searches on the expected code, 15 one code and 2 two codes away, worst residual
       1.78 mV), and the trimmed_error row over 30 samples at tt (run in CI).
   * - L1
     - The plan's start-up table gives a 30-clock bias phase and READY near 16 us. The RTL has 80 bias
       clocks since the VIN-ramp fix, CAL rises at the third clock edge after EN and VGOOD, and READY at
       edge 203, 20.3 us after them.
     - low
     - The RTL now has 30 bias clocks, and the search also waits until VGOOD has been high 80 clocks. With VIN
       long valid READY rises 15.3 us after EN. README and the datasheet give the sequence from the RTL's
       parameters.
     - rtl checks every output against these edges at every clock, and startup prints t_enable_us with row
       startup_enable_time (run in CI). Done.
   * - L2
     - READY rises 20.3 us after EN and VGOOD, later than the 20 us within which the specification asks
       for VOUT within 1% with calibration done. VOUT is there 16.3 to 17.4 us after EN, and READY waits
       a further 2 us (SETTLE_CLOCKS of 20) after the soft start.
     - low
     - READY now rises 15.3 us after EN with VIN long valid, so both READY and VOUT's entry into 1% are inside
       the 20 us.
     - startup t_ready_us and t_enable_us at every corner and vin_ramp ready_early (run in CI). Done. With VIN
       stepped at time zero (P4) both miss.
   * - R1
     - A 1.5 V VIN rise within about 1 us at ss_cold and 5 mA drags the VREF-present comparator low, and
       VGOOD_H falls for 85 ns. EN_H drops, the bias filters empty and VOUT sits at 0 V for tens of us.
     - high
     - An rppd-timed fall filter on a MIM cap read by a stacked inverter holds VGOOD_H for 1.3 to 2.3 us
       after the fault line falls (doc/notes/uvlo-fall-filter.md).
     - uvlo rows uvlo_steps, uvlo_dip_short and uvlo_fall_filter at every corner and crossing (run in CI).
       A 5 us dip to 1.2 V is flagged only after 5.1 to 7.1 us at ss_cold, so uvlo_dip_long is open. A dip
       that ends while the filter runs lets VGOOD_H fall as VIN returns (scratch run of 2026-12-25 with nine
       more dips, not in CI); that fault is open as uvlo_filter_bypass.
   * - R2
     - VGOOD rose through a 60 nA pull-up and hid VGOOD_H's 85 ns pulse, so READY stayed high over a dead
       regulator.
     - high
     - VGOOD is an inverter on VDDD with hv gates on VGOOD_H, then the lv inverter, within 3 ns of VGOOD_H. A
       power-good flag (cells/pgood.spice, VFB against about 0.9 VREF, filtered for about 1 us) makes the
       sequencer lower READY and SSDONE while VOUT is out of regulation, and rerun the soft start once it is
       back (doc/notes/pgood.md).
     - uvlo row uvlo_copy_skew at every corner and crossing, the pgood block rows at the crossings, row loadstep_pgood
       (PGOOD high through the load step) at every corner, and rows
       short_ready_fall, short_ready_early and short_ready_error of the short with the sequencer at tt and
       ss_cold (run in CI). Done.
   * - R3
     - VIN from 1.8 to 3.3 V in 1 us at 5 mA lifts VOUT by 611 to 643 mV, because the fast path's sink
       half senses against VIN.
     - high
     - The sink half senses on the source half's node against ground, and a feedforward from VIN into the
       first stage's mirror lets GATE follow VIN (doc/notes/gate-follows-vin.md).
     - line_step rows at 0.1 and 5 mA at every corner (run in CI; at most 11.6 mV in the CI run of
       9aa03b9, and at most 13.6 mV at the crossings, doc/notes/supply-crossings.md).
   * - R4
     - A 1 Ohm short of 20 us at 1 mA draws 33 to 143 mA, and the wound-up integrator lifts VOUT to up to
       3.03 V at its release.
     - high
     - Current limit in loopcore with its own cascoded 1/200 replica, acting on S1B, and a clamp of S1B that a
       limit lasting about a microsecond arms, for the release (doc/notes/current-limit.md). The soft-start
       node is held to about 100 mV above VFB, and the power-good flag reruns the soft start after the short
       (R2).
     - short rows short_current, short_release_peak, short_recovery and operating_point_short at every corner,
       and the short with the sequencer at tt and ss_cold (run in CI). The short's first nanosecond still peaks
       at 218 to 245 mA before the loop acts. Done.
   * - R5
     - Rejection at 5 mA falls through 0 dB near 2.8 MHz, with 6.6 dB of gain at 8 MHz.
     - medium
     - As R3. Rejection at 100 kHz rose from 29.2 to at least 43.7 dB, but the dip near 8 MHz remains at
       -4 to -5 dB.
     - psrr to 100 MHz with row psrr_lowest at every corner (run in CI, open, three attempts in
       doc/notes/gate-follows-vin.md).
   * - R6
     - At ff, -20 C and 1.8 V the AC benches found no operating point, and at fs and 1.8 V the start-up
       deck stopped at 12.8 us.
     - medium
     - The AC and line-step benches take hints of the whole regulated state, the decks that start with
       EN low find their operating point by a transient with 10 ns steps where gmin and source stepping
       fail, and the start-up and EN-toggle decks use KLU (doc/notes/supply-crossings.md).
     - Every bench once at each crossing (ss at 85 C and ff at -20 C at 1.8 V, ss_cold with bcs and
       ff_hot with wcs passives, sf and fs at 1.8 V), run outside CI on 2026-12-25 and recorded in
       doc/notes/supply-crossings.md. Misses there: uvlo_vref_check at ff_hot with wcs passives (0.2986
       V, listed open), and the rows already open (psrr_lowest, first_strobe_settled, model_agreement,
       uvlo_dip_long). model_agreement was met at the crossings once the model's sink took its
       exponential shape (row R8).
   * - R7
     - At ss_cold with bcs passives the soft start overshoots by 35 mV, and the bias is 45 mV short when CAL
       falls (M1).
     - medium
     - The soft start is a PBIAS unit into CSOFT, buffered onto INP (about 0.3 V/us), and the PBIAS precharge
       switch sits in its own well, with a fine phase on the unit diodes for the rest of CAL (doc/notes/refsel-
       soft-start.md, doc/notes/pbias-precharge.md).
     - startup row startup_overshoot at every corner (at most 30 mV), bias rows bias_settled_pbias and
       bias_settled_nbias (at most 2 mV at READY against 100 us later) at every corner, and the refsel rows at
       the crossings (run in CI). The ss_cold crossing with bcs passives was not rerun. Done.
   * - R8
     - The model's fit at ss, 85 C and 1.8 V gives the second stage -1.27 uA and 2e-31 F.
     - low
     - Bounded fit with scipy.optimize.least_squares, parameters with no effect removed
       (doc/notes/model-fit.md).
     - model at every corner prints every parameter inside its bounds (run in CI). The undershoot differed
       by 23.3% at ss_cold in the CI run of 9aa03b9 and by 33.0% at ss, 85 C (crossing run). With the
       fast-path sink written as the sense arrays' exponential (commit 45166eb) it differs by 1.0, 5.1
       and 0.4% at tt, ss_cold and ff_hot and by 0.4 to 15.2% at the crossings, by hand with signoff sim
       (doc/notes/model-fit.md, section Sink shape); CI runs the row at the three corners.
   * - R9
     - A 0.1 to 5 mA step with 100 ns edges dips 260 to 375 mV, outside the specification's 1 us edges.
     - low
     - The datasheet gives undershoot against edge time from the model's records.
     - doc/records/model_loadstep.md (`make records-model`, by hand, rerun at commit eecafa7 with the
       model's exponential sink) and its datasheet curve. The model dips 1.12 to 1.13 V with 100 ns edges
       and 331 to 360 mV with 300 ns edges, which the datasheet states.
   * - R10
     - VIN ramped over 35 to 40 us, EN high: the search trims the ramp as offset, 6.2 to 6.7 mV.
     - high
     - SLEW from the lock-out holds the search while VIN rises (doc/notes/vin-ramp-calibration.md).
     - vin_ramp_slow_error rows, uvlo slew rows (run in CI).
   * - R11
     - At 5 mA READY can pulse once before its final rise; VDDD rising with EN delays the start; ground
       current omits the sequencer.
     - low
     - README and datasheet state all three.
     - None: the benches start at 1 mA, VDDD up.
   * - P1
     - A clamp on INP alone lets S1B wind to its rail during a short, and VOUT reaches VIN at the release.
     - high
     - The limit acts on S1B. With the limit alone the loop still rang at ss_cold after the release (peak 1.77
       V), because the fast path's coupled node saturates, so the limit also arms a clamp of S1B
       (doc/notes/current-limit.md).
     - short row short_release_peak at every corner (run in CI). Done.
   * - P2
     - The bias block's NADAPT replica is in triode at 1.8 V and reads 12 mA as 9 mA.
     - medium
     - The limit's own cascoded 1/200 replica (cells/limit.spice).
     - short row short_current at every corner (run in CI). Done.
   * - P3
     - A release delay timed by the lock-out's own bias spreads 2.7 to 1 over the corners.
     - medium
     - The sequencer counts clocks since VGOOD rose and starts the search once 30 bias clocks have passed
       and VGOOD has been high 80 clocks (doc/notes/sequencer-bench.md, doc/notes/vgood-age.md).
     - rtl bench (enable orders and VGOOD shortly before EN) and vin_ramp at every corner. Done.
   * - P4
     - VIN stepped to 2.5 V and EN raised 1 us later: VOUT is within 1% only 20.9 to 24.9 us after EN with
       an analog delay.
     - medium
     - The clocked delay of P3. The lock-out's tap filter holds VGOOD low for 1.4 to 13.8 us after the step,
       and the 80 clocks count from there, so READY rises later than the review's 19.1 us (doc/notes/startup-
       cases.md).
     - startup with vin_step at every corner, rows startup_vin_step_ready and startup_vin_step_enable (run in
       CI). Open: both miss at ss_cold and startup_vin_step_enable at every corner, see signoff/pending. A
       faster release of the lock-out on a rising VIN is needed.
   * - P5
     - A 0.5 us dip to 1.2 V during the MSB decision collapses S1A and S1B, and the search keeps a wrong
       code.
     - medium
     - FAULT restarts the sequence while CAL is high. FAULT comes from a comparator on VDDD, which a dip of VIN
       does not starve, on the lock-out's fast divider with capacitors across it in its ratio, stretched to
       about 0.8 us (doc/notes/uvlo-fault-line.md).
     - rtl bench (a fault in each phase), uvlo rows uvlo_fault_dip, uvlo_fault_width and uvlo_fault_quiet at
       every corner (run in CI), and a 0.5 us dip during the MSB decision at ss_cold, recorded by hand (doc/notes/startup-cases.md): the search restarted and ended on the clean start's code in each of three cases, with READY 4.6 us later. Done.
