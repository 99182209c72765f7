`include "constants.vams"
`include "disciplines.vams"

// GATE is the driving side (error amplifier, fast path, bias replica) and GPASS the pass
// device's gate. The wrapper in model/sialdo.spice ties them, and the model's loop-gain bench puts
// its probe between them.
// The sequencer's lines (CAL, SSDONE, T4 to T0) are read against half of VDDD, and CMP is driven
// between VSS and VDDD.
module sialdo(vin, vss, inp, inn, vout, vfb, gate, gpass, vddd, cal, ssdone, t4, t3, t2, t1, t0, cmp);
    inout vin, vss, inp, inn, vout, vfb, gate, gpass, vddd, cal, ssdone, t4, t3, t2, t1, t0, cmp;
    electrical vin, vss, inp, inn, vout, vfb, gate, gpass, vddd, cal, ssdone, t4, t3, t2, t1, t0, cmp;
    electrical s1, plate, vnoise_node, mirror, hp, lag, soft, ff;

    // ERROR AMPLIFIER, FIRST STAGE
    parameter real gm1 = 190e-6 from (0:inf);          // input pair transconductance
    parameter real r1 = 1e6 from (0:inf);              // S1B to the mirror level
    parameter real c1 = 0.5e-12 from [0:inf);          // S1B to VSS
    parameter real s1_level = 0.76;                    // mirror level (S1A)
    parameter real fmirror = 50e6 from (0:inf);        // pole of the mirror's half of the signal
    parameter real cff = 0 from [0:inf);               // VIN to S1A, drawn out of S1B through the mirror
    parameter real rff = 20e3 from (0:inf);            // in series with cff
    parameter real cin = 0.3e-12 from [0:inf);         // INN to INP
    parameter real itail = 30e-6 from (0:inf);         // tail, the most that the pair puts into S1B
    parameter real vos = 0;                            // input offset, INN above INP
    parameter real vnoise = 10e-9 from [0:inf);        // white input noise, V/rtHz
    parameter real fcorner = 1e3 from [0:inf);         // flicker corner of the input noise
    parameter real vsat_mirror = 0.05 from (0:inf);    // S1B below which the mirror's sink fades

    // ERROR AMPLIFIER, MILLER COMPENSATION
    parameter real cm = 4.2e-12 from (0:inf);
    parameter real rz = 1.0 from (0:inf);              // nulling switch, which the responses do not show

    // ERROR AMPLIFIER, SECOND STAGE
    parameter real beta2 = 2.5e-3 from (0:inf);        // square-law NMOS driven by S1B
    parameter real vt2 = 0.6;
    parameter real i2 = 40e-6 from (0:inf);            // pull-up current with GATE at the light load's level
    parameter real g2 = 30e-6 from [0:inf);            // output conductance to VIN
    parameter real adapt = 0.03 from [0:inf);          // pull-up added per ampere of pass current
    parameter real gvss = 0 from [0:inf);              // GATE to VSS, the sink devices' output conductance

    // FAST PATH
    parameter real cc = 8e-12 from (0:inf);            // coupling from VOUT
    parameter real cn = 0.8e-12 from [0:inf);          // sense node to VSS
    parameter real rhp = 200e3 from (0:inf);           // sense node to VSS
    parameter real gmf = 0.8e-3 from [0:inf);          // droop to GATE current
    parameter real fpole = 50e6 from (0:inf);          // mirror pole
    parameter real vexp_source = 0.5 from (0:inf);     // class AB expansion, rising VOUT
    parameter real ilim_sink = 40e-6 from (0:inf);     // bounded by the sink half's fixed PBIAS copy
    parameter real ilim_source = 2e-3 from (0:inf);

    // CURRENT LIMIT
    parameter real ilim = 15e-3 from (0:inf);          // replica current, as pass current, where S1B's sink begins
    parameter real glim = 0.01 from (0:inf);           // S1B sink per ampere of pass current above ilim
    parameter real ilim_knee = 0.3e-3 from (0:inf);    // width of the sink's onset

    // PASS DEVICE
    parameter real beta = 0.07 from (0:inf);
    parameter real vth = 0.6;
    parameter real nslope = 1.4 from (0:inf);
    parameter real lambda = 0.04 from [0:inf);
    parameter real cgs_light = 1.5e-12 from (0:inf);   // at i_light
    parameter real cgs_heavy = 2.5e-12 from (0:inf);   // at i_heavy
    parameter real cgd = 0.3e-12 from [0:inf);
    parameter real i_light = 0.12e-3 from (0:inf);     // pass currents of the two fitted loads
    parameter real i_heavy = 5.02e-3 from (0:inf);

    // DIVIDER AND OUTPUT
    parameter real rtop = 30e3 from (0:inf);
    parameter real rbottom = 30e3 from (0:inf);
    parameter real cout = 100e-12 from (0:inf);

    // TRIM AND CALIBRATION
    parameter real trim_lsb = 38e-9 from [0:inf);      // unit current of the trim DAC
    parameter real trim_fraction = 0.35 from [0:inf);  // fractional unit, in codes, on S1B while CAL
    parameter real soft_rate = 0.3e6 from (0:inf);     // soft-start slope at INP, V/s, one PBIAS unit into CSOFT
    parameter real soft_clamp = 0.1 from (0:inf);      // SOFT's ceiling above VFB
    parameter real soft_width = 10e-3 from (0:inf);    // follower's input range at the end of the ramp
    parameter real rhold = 1e3 from (0:inf);           // GATE to VIN while CAL
    parameter real rplate = 10e3 from (0:inf);         // Miller plate to S1A while CAL
    parameter real cmp_width = 1e-3 from (0:inf);      // S1B - S1A over which CMP swings
    parameter real rcmp = 1e3 from (0:inf);            // CMP output
    parameter real logic_width = 20e-3 from (0:inf);   // input edge width of the logic lines

    real ut, vd, i1, vov2, im2, irep, iload2, vsg, vsd, ipass, x, drive, ifast;
    real vsg_light, vsg_heavy, vmid, vhalf, cspan, qgs, u;
    real half, cal_on, ss_on, code, itrim, vref_seen, soft_target;

    // LN(1 + EXP(X)) WITHOUT OVERFLOW
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // SQUARE-LAW PMOS, SMOOTH INTO WEAK INVERSION AND TRIODE
    analog function real pmos_current;
        input vsg, vsd, beta, vth, nslope, lambda, ut;
        real vsg, vsd, beta, vth, nslope, lambda, ut, vp, forward, reverse;
        begin
            vp = (vsg - vth) / (2 * nslope * ut);
            forward = softplus(vp);
            reverse = softplus(vp - vsd / (2 * ut));
            pmos_current = 2 * nslope * beta * ut * ut * (forward * forward - reverse * reverse)
                * (1 + lambda * sqrt(vsd * vsd + 1e-4));
        end
    endfunction

    // LOGIC LEVEL, 0 TO 1
    analog function real logic;
        input x, width;
        real x, width;
        begin
            logic = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    // VSG OF A SATURATED CURRENT
    analog function real vsg_at;
        input current, beta, vth, nslope, ut;
        real current, beta, vth, nslope, ut;
        begin
            vsg_at = vth + 2 * nslope * ut * ln(exp(sqrt(current / (2 * nslope * beta * ut * ut))) - 1);
        end
    endfunction

    analog begin
        ut = $vt;

        // LOGIC LINES
        half = 0.5 * V(vddd, vss);
        cal_on = logic(V(cal, vss) - half, logic_width);
        ss_on = logic(V(ssdone, vss) - half, logic_width);
        code = 16 * logic(V(t4, vss) - half, logic_width) + 8 * logic(V(t3, vss) - half, logic_width)
            + 4 * logic(V(t2, vss) - half, logic_width) + 2 * logic(V(t1, vss) - half, logic_width)
            + logic(V(t0, vss) - half, logic_width);

        // SOFT START
        // SOFT is emptied while CAL is high. After it SOFT slews at soft_rate towards the lower of
        // INP and VFB plus soft_clamp, as refsel's follower does (1 nF per node). The pair sees
        // SOFT until SSDONE and INP after it.
        soft_target = V(inp, vss) - soft_width * softplus((V(inp, vfb) - soft_clamp) / soft_width);
        I(soft, vss) <+ ddt(1e-9 * V(soft, vss));
        I(soft, vss) <+ cal_on * 1e-3 * V(soft, vss);
        I(soft, vss) <+ -(1 - cal_on) * 1e-9 * soft_rate * tanh((soft_target - V(soft, vss)) / soft_width);
        vref_seen = ss_on * V(inp, vss) + (1 - ss_on) * V(soft, vss);

        // FIRST STAGE
        // Half of the pair's current reaches S1B through the mirror, whose pole is modelled on
        // the node mirror (1 V per mA). While CAL both inputs sit at VREF.
        vd = (1 - cal_on) * (vref_seen - V(inn, vss)) + vos + V(vnoise_node);
        i1 = itail * tanh(gm1 * vd / itail);
        // The current of cff and rff into S1A (held at VSS here, a small-signal current alone) is
        // mirrored out of S1B, which cancels Cm's displacement current when GATE follows VIN
        // below rff's corner. It enters twice, since S1B takes half of the node's current.
        I(vin, ff) <+ ddt(cff * V(vin, ff));
        I(ff, vss) <+ V(ff, vss) / rff;
        I(mirror, vss) <+ 1e-3 * V(mirror, vss) - i1 + 2 * V(ff, vss) / rff;
        I(mirror, vss) <+ ddt(1e-3 / (2 * `M_PI * fmirror) * V(mirror, vss));
        I(s1, vss) <+ (V(s1, vss) - s1_level) / r1 - 0.5 * i1 - 0.5e-3 * V(mirror, vss);
        I(s1, vss) <+ ddt(c1 * V(s1, vss));
        I(inn, inp) <+ ddt(cin * V(inn, inp));

        // The mirror's sink at S1B fades into triode near VSS, which bounds S1B's fall during the
        // search. It is applied while CAL only, so that the fitted regulating model is left as it was.
        I(s1, vss) <+ -cal_on * 0.5 * itail * (1 - tanh(V(s1, vss) / vsat_mirror));

        // TRIM DAC
        // A unit moved from S1B to S1A adds two units at S1B through the mirror. The current is
        // zero at code 10000 with CAL low, where vos was fitted, and the fractional unit sits on
        // S1B while CAL is high.
        itrim = 2 * trim_lsb * (code - 16 - trim_fraction * cal_on);
        I(s1, vss) <+ -itrim;

        // COMPARATOR
        // A continuous decision, high while S1B is below S1A, which the sequencer samples at the
        // clock edge that ends STROBE. It is held low outside CAL, where the sequencer does not
        // read it, so that its steep edge stays out of regulating runs.
        I(cmp, vss) <+ (V(cmp, vss) - cal_on * V(vddd, vss) * 0.5 * (1 - tanh((V(s1, vss) - s1_level) / cmp_width))) / rcmp;

        // INPUT NOISE
        I(vnoise_node, vss) <+ V(vnoise_node, vss);
        I(vnoise_node, vss) <+ white_noise(vnoise * vnoise, "ea_white");
        I(vnoise_node, vss) <+ flicker_noise(vnoise * vnoise * fcorner, 1, "ea_flicker");

        // MILLER BRANCH
        // While CAL the plate leaves S1B and is held at S1A.
        I(s1, plate) <+ (1 - cal_on) * V(s1, plate) / rz;
        I(plate, vss) <+ cal_on * (V(plate, vss) - s1_level) / rplate;
        I(plate, gate) <+ ddt(cm * V(plate, gate));

        // SECOND STAGE
        // The pull-up's conductance is taken from the light load's GATE level, where i2 is fitted.
        vsg_light = vsg_at(i_light, beta, vth, nslope, ut);
        vsg_heavy = vsg_at(i_heavy, beta, vth, nslope, ut);
        vov2 = 0.05 * softplus((V(s1, vss) - vt2) / 0.05);
        im2 = 0.5 * beta2 * vov2 * vov2;
        irep = pmos_current(V(vin, gate), V(vin, vout), beta, vth, nslope, lambda, ut);
        iload2 = i2 + adapt * irep + g2 * (V(vin, gate) - vsg_light);
        I(gate, vss) <+ (1 - cal_on) * im2;
        I(gate, vss) <+ gvss * V(gate, vss);
        I(vin, gate) <+ iload2 + cal_on * V(vin, gate) / rhold;

        // CURRENT LIMIT
        // The replica on GATE reads the pass current, and its excess over ilim is taken out of S1B,
        // so the second stage sinks less and GATE rises.
        I(s1, vss) <+ glim * ilim_knee * softplus((irep - ilim) / ilim_knee);

        // FAST PATH
        I(vout, hp) <+ ddt(cc * V(vout, hp));
        I(hp, vss) <+ V(hp, vss) / rhp;
        I(hp, vss) <+ ddt(cn * V(hp, vss));
        I(lag, vss) <+ 1e-3 * (V(lag, vss) - V(hp, vss));
        I(lag, vss) <+ ddt(1e-3 / (2 * `M_PI * fpole) * V(lag, vss));
        // A droop turns the sense arrays' subthreshold current down as exp(x / n Ut), and both
        // halves move GATE by that current's fall, so the sink nears its bound exponentially.
        x = V(lag, vss);
        if (x < 0) begin
            ifast = -ilim_sink * (1 - exp(gmf * x / ilim_sink));
        end else begin
            drive = gmf * x * (1 + (x / vexp_source) * (x / vexp_source));
            ifast = ilim_source * tanh(drive / ilim_source);
        end
        I(gate, vss) <+ -ifast;

        // PASS DEVICE
        vsg = V(vin, gpass);
        vsd = V(vin, vout);
        ipass = pmos_current(vsg, vsd, beta, vth, nslope, lambda, ut);
        I(vin, vout) <+ ipass;

        // GATE CAPACITANCE
        // Cgs moves from cgs_light to cgs_heavy between the two loads' VSG along a tanh, written
        // as a charge so that it conserves charge.
        vmid = 0.5 * (vsg_light + vsg_heavy);
        vhalf = 0.5 * (vsg_heavy - vsg_light);
        cspan = 0.5 * (cgs_heavy - cgs_light) / tanh(1.0);
        u = (vsg - vmid) / vhalf;
        qgs = 0.5 * (cgs_light + cgs_heavy) * vsg + cspan * vhalf * (abs(u) + ln(1 + exp(-2 * abs(u))) - ln(2.0));
        I(vin, gpass) <+ ddt(qgs);
        I(gpass, vout) <+ ddt(cgd * V(gpass, vout));

        // DIVIDER
        I(vout, vfb) <+ V(vout, vfb) / rtop;
        I(vout, vfb) <+ white_noise(4 * `P_K * $temperature / rtop, "rtop");
        I(vfb, vss) <+ V(vfb, vss) / rbottom;
        I(vfb, vss) <+ white_noise(4 * `P_K * $temperature / rbottom, "rbottom");

        // OUTPUT CAPACITOR
        I(vout, vss) <+ ddt(cout * V(vout, vss));
    end
endmodule

// TIA load of the benches, with its current fading below 0.2 V and its input capacitance. The
// voltage at set reads as the current in amperes, as in the benches' B source.
module sialdo_load(out, vss, set);
    inout out, vss, set;
    electrical out, vss, set;
    parameter real fade = 0.1 from (0:inf);
    parameter real cin = 2e-12 from [0:inf);

    analog begin
        I(out, vss) <+ V(set, vss) * tanh(V(out, vss) / fade);
        I(out, vss) <+ ddt(cin * V(out, vss));
    end
endmodule
