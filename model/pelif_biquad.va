// Pelif filter as three current conveyors, two resistors and two trimmed capacitors.
// Each conveyor copies alpha times its y voltage to x behind Zx, which is rx in
// series with lx and rox in parallel, and its copies give beta (Z+) or gamma
// (Z-) times the follower current that leaves Zx, clipped where the sense
// current runs out. The notch and all-pass outputs sink what the za copies
// bring to pelif_aux, each fitted as one gain from a follower current to an
// output, and carry nothing with aen low. Gains carry their phase at 2 MHz as one pole, or as one
// zero where they lead. The parameters come from pelif.model, which fits them
// to the transistors at one corner.

`include "constants.vams"
`include "disciplines.vams"

// Currents are carried on internal nodes as volts, SCALE ohms to the ampere
`define SCALE 1.0e4

// state = gain u / (1 + s tau), or gain u (1 - s tau) when tau is negative
`define FIRST_ORDER(state, gain, tau, u) \
    if ((tau) >= 0.0) begin \
        I(state, vss) <+ V(state, vss) - (gain) * (u); \
        I(state, vss) <+ (tau) * ddt(V(state, vss)); \
    end else \
        I(state, vss) <+ V(state, vss) - (gain) * ((u) - (tau) * ddt(u));

module pelif_biquad(vdd, vss, in, lp, bp, hp, ntch, ap, qsel, trim3, trim2, trim1, trim0, aen);
    inout vdd, vss, in, lp, bp, hp, ntch, ap, qsel, trim3, trim2, trim1, trim0, aen;
    electrical vdd, vss, in, lp, bp, hp, ntch, ap, qsel, trim3, trim2, trim1, trim0, aen;

    // filter nodes
    electrical n1, n1c, x3, x1, x2;
    // buffer outputs ahead of Zx, the middle of Zx and its inductor current
    electrical s3, s1, s2, m3, m1, m2, l3, l1, l2;
    // alpha, copy and y-feed states
    electrical buf3, buf1, buf2, copy3c, copy3b, copy3y, copy1f, copy1o, copy2f, copy2o;
    electrical feed1, feed2;
    // za copies through pelif_aux
    electrical aux1n, aux2n, aux1a, aux2a, aux3a;

    // DOCCIII: y on n_in, x into R2, zc into n1, bp out, Z- copy back into y
    parameter real a3 = 1.0;
    parameter real ta3 = 0.0;
    parameter real rx3 = 15.0 from (0:inf);
    parameter real lx3 = 13e-6 from (0:inf);
    parameter real rox3 = 2e3 from (0:inf);
    parameter real b3c = 1.0;
    parameter real t3c = 0.0;
    parameter real b3b = 1.0;
    parameter real t3b = 0.0;
    parameter real g3y = 1.0;
    parameter real t3y = 0.0;
    parameter real il3 = 20e-6 from (0:inf);
    parameter real ih3 = 20e-6 from (0:inf);

    // DOCCII1: y on n1, x into R1, zf draws ILP from n_in, zo is LP
    parameter real a1 = 1.0;
    parameter real ta1 = 0.0;
    parameter real rx1 = 15.0 from (0:inf);
    parameter real lx1 = 13e-6 from (0:inf);
    parameter real rox1 = 2e3 from (0:inf);
    parameter real g1f = 1.0;
    parameter real t1f = 0.0;
    parameter real b1o = 1.0;
    parameter real t1o = 0.0;
    parameter real kc1 = 0.0;
    parameter real tf1 = 10e-9 from (0:inf);
    parameter real il1 = 20e-6 from (0:inf);
    parameter real ih1 = 20e-6 from (0:inf);

    // DOCCII2: y on n_in, x into a quarter of C2, zf draws IHP/4 from n_in, zo is HP
    parameter real a2 = 1.0;
    parameter real ta2 = 0.0;
    parameter real rx2 = 15.0 from (0:inf);
    parameter real lx2 = 13e-6 from (0:inf);
    parameter real rox2 = 2e3 from (0:inf);
    parameter real g2f = 1.0;
    parameter real t2f = 0.0;
    parameter real b2o = 4.0;
    parameter real t2o = 0.0;
    parameter real kc2 = 0.0;
    parameter real tf2 = 10e-9 from (0:inf);
    parameter real il2 = 10e-6 from (0:inf);
    parameter real ih2 = 10e-6 from (0:inf);

    // za copies through pelif_aux: ntch sinks ILP + IHP, ap sinks ILP + IHP - IBP
    parameter real b1n = 1.0;
    parameter real t1n = 0.0;
    parameter real b2n = 4.0;
    parameter real t2n = 0.0;
    parameter real b1a = 1.0;
    parameter real t1a = 0.0;
    parameter real b2a = 4.0;
    parameter real t2a = 0.0;
    parameter real b3a = 1.0;
    parameter real t3a = 0.0;

    // clip knee as a fraction of each limit
    parameter real knee = 0.05 from (0:1);

    // node admittances besides R and C
    parameter real cnin = 0.0;
    parameter real gnin = 0.0;
    parameter real cn1 = 0.0;
    parameter real gn1 = 0.0;
    parameter real cn1c = 0.0;
    parameter real cx3 = 0.0;
    parameter real gx3 = 0.0;
    parameter real cx1 = 0.0;
    parameter real gx1 = 0.0;
    parameter real cx2 = 0.0;
    parameter real gx2 = 0.0;
    parameter real clp = 0.0;
    parameter real glp = 0.0;
    parameter real cbp = 0.0;
    parameter real gbp = 0.0;
    parameter real chp = 0.0;
    parameter real ghp = 0.0;

    // rppd resistors at tnom, with the parasitic capacitance of the pair at each pin.
    // tc1 and tc2 are those of model res_rppd in the IHP SG13G2 open PDK's ngspice
    // resistor models, and ctc1 and ctc2 those of its cmim_core.
    parameter real r1q1 = 20e3 from (0:inf);
    parameter real r2q1 = 20e3 from (0:inf);
    parameter real r1q2 = 10e3 from (0:inf);
    parameter real r2q2 = 40e3 from (0:inf);
    parameter real cr1q1 = 0.0;
    parameter real cr2q1 = 0.0;
    parameter real cr1q2 = 0.0;
    parameter real cr2q2 = 0.0;
    parameter real rlead = 1.5e3 from (0:inf);
    parameter real tc1 = 170e-6;
    parameter real tc2 = 0.4e-6;

    // trimmed bank at tnom: three-quarter part a and quarter part b, fixed and per bit
    parameter real c2a0 = 2.25e-12 from (0:inf);
    parameter real c2ab0 = 0.1e-12;
    parameter real c2ab1 = 0.2e-12;
    parameter real c2ab2 = 0.4e-12;
    parameter real c2ab3 = 0.8e-12;
    parameter real c2b0 = 0.75e-12 from (0:inf);
    parameter real c2bb0 = 0.033e-12;
    parameter real c2bb1 = 0.067e-12;
    parameter real c2bb2 = 0.133e-12;
    parameter real c2bb3 = 0.267e-12;
    parameter real ctc1 = 3.6e-6;
    parameter real ctc2 = 2e-9;
    parameter real tnom = 27.0;

    real vag, dt, rscale, cscale, q2, code0, code1, code2, code3, enable;
    real r1, r2, cr1, cr2, part_a, part_b;
    real if3, if1, if2, is3, is1, is2;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
        end
    endfunction

    // x held above -low and below high, with knees of knee times each limit
    analog function real clip;
        input x, low, high, knee;
        real x, low, high, knee, width, bottom;
        begin
            width = knee * low;
            bottom = -low + width * softplus((x + low) / width);
            width = knee * high;
            clip = high - width * softplus((high - bottom) / width);
        end
    endfunction

    analog begin
        vag = 0.5 * V(vdd, vss);

        // controls are static logic levels
        q2 = V(qsel, vss) > vag ? 1.0 : 0.0;
        code0 = V(trim0, vss) > vag ? 1.0 : 0.0;
        code1 = V(trim1, vss) > vag ? 1.0 : 0.0;
        code2 = V(trim2, vss) > vag ? 1.0 : 0.0;
        code3 = V(trim3, vss) > vag ? 1.0 : 0.0;
        enable = V(aen, vss) > vag ? 1.0 : 0.0;

        // passives at the simulation temperature
        dt = $temperature - `P_CELSIUS0 - tnom;
        rscale = 1.0 + tc1 * dt + tc2 * dt * dt;
        cscale = 1.0 + ctc1 * dt + ctc2 * dt * dt;
        r1 = (q2 > 0.5 ? r1q2 : r1q1) * rscale;
        r2 = (q2 > 0.5 ? r2q2 : r2q1) * rscale;
        cr1 = q2 > 0.5 ? cr1q2 : cr1q1;
        cr2 = q2 > 0.5 ? cr2q2 : cr2q1;
        part_a = (c2a0 + code0 * c2ab0 + code1 * c2ab1 + code2 * c2ab2 + code3 * c2ab3) * cscale;
        part_b = (c2b0 + code0 * c2bb0 + code1 * c2bb1 + code2 * c2bb2 + code3 * c2bb3) * cscale;

        // buffers: x follows alpha times y behind Zx, with the inductor current on l
        `FIRST_ORDER(buf3, a3, ta3, V(in, vss) - vag)
        `FIRST_ORDER(buf1, a1, ta1, V(n1, vss) - vag)
        `FIRST_ORDER(buf2, a2, ta2, V(in, vss) - vag)
        V(s3, vss) <+ vag + V(buf3, vss);
        V(s1, vss) <+ vag + V(buf1, vss);
        V(s2, vss) <+ vag + V(buf2, vss);
        I(s3, m3) <+ V(s3, m3) / rx3;
        I(s1, m1) <+ V(s1, m1) / rx1;
        I(s2, m2) <+ V(s2, m2) / rx2;
        I(m3, x3) <+ V(m3, x3) / rox3 + V(l3, vss) / `SCALE;
        I(m1, x1) <+ V(m1, x1) / rox1 + V(l1, vss) / `SCALE;
        I(m2, x2) <+ V(m2, x2) / rox2 + V(l2, vss) / `SCALE;
        I(l3, vss) <+ lx3 / (`SCALE * `SCALE) * ddt(V(l3, vss)) - V(m3, x3) / `SCALE;
        I(l1, vss) <+ lx1 / (`SCALE * `SCALE) * ddt(V(l1, vss)) - V(m1, x1) / `SCALE;
        I(l2, vss) <+ lx2 / (`SCALE * `SCALE) * ddt(V(l2, vss)) - V(m2, x2) / `SCALE;

        // sense currents, clipped where the class-A sense runs out
        if3 = V(s3, m3) / rx3;
        if1 = V(s1, m1) / rx1;
        if2 = V(s2, m2) / rx2;
        is3 = clip(if3, il3, ih3, knee);
        is1 = clip(if1, il1, ih1, knee);
        is2 = clip(if2, il2, ih2, knee);

        // copies
        `FIRST_ORDER(copy3c, b3c, t3c, `SCALE * is3)
        `FIRST_ORDER(copy3b, b3b, t3b, `SCALE * is3)
        `FIRST_ORDER(copy3y, g3y, t3y, `SCALE * is3)
        `FIRST_ORDER(copy1f, g1f, t1f, `SCALE * is1)
        `FIRST_ORDER(copy1o, b1o, t1o, `SCALE * is1)
        `FIRST_ORDER(copy2f, g2f, t2f, `SCALE * is2)
        `FIRST_ORDER(copy2o, b2o, t2o, `SCALE * is2)
        I(vss, n1) <+ V(copy3c, vss) / `SCALE;
        I(vss, bp) <+ V(copy3b, vss) / `SCALE;
        I(in, vss) <+ V(copy3y, vss) / `SCALE;
        I(in, vss) <+ V(copy1f, vss) / `SCALE;
        I(vss, lp) <+ V(copy1o, vss) / `SCALE;
        I(in, vss) <+ V(copy2f, vss) / `SCALE;
        I(vss, hp) <+ V(copy2o, vss) / `SCALE;

        // notch and all-pass
        `FIRST_ORDER(aux1n, b1n, t1n, `SCALE * is1)
        `FIRST_ORDER(aux2n, b2n, t2n, `SCALE * is2)
        `FIRST_ORDER(aux1a, b1a, t1a, `SCALE * is1)
        `FIRST_ORDER(aux2a, b2a, t2a, `SCALE * is2)
        `FIRST_ORDER(aux3a, b3a, t3a, `SCALE * is3)
        I(ntch, vss) <+ enable * (V(aux1n, vss) + V(aux2n, vss)) / `SCALE;
        I(ap, vss) <+ enable * (V(aux1a, vss) + V(aux2a, vss) - V(aux3a, vss)) / `SCALE;

        // The DOCCIIs' y pins also draw a little of the follower current, through
        // the compensation capacitor from y to the follower gate, as a derivative
        // that ends where the gate stops following.
        `FIRST_ORDER(feed1, 1.0, tf1, `SCALE * if1)
        `FIRST_ORDER(feed2, 1.0, tf2, `SCALE * if2)
        I(n1, vss) <+ kc1 * (if1 - V(feed1, vss) / `SCALE) / tf1;
        I(in, vss) <+ kc2 * (if2 - V(feed2, vss) / `SCALE) / tf2;

        // n_in: three quarters of C2 and what hangs on the node
        I(in, vss) <+ (part_a + cnin) * ddt(V(in, vss)) + gnin * (V(in, vss) - vag);

        // n1, the lead resistor and C1, which joins both parts of its bank
        I(n1, vss) <+ cn1 * ddt(V(n1, vss)) + gn1 * (V(n1, vss) - vag);
        I(n1, n1c) <+ V(n1, n1c) / (rlead * rscale);
        I(n1c, vss) <+ (part_a + part_b + cn1c) * ddt(V(n1c, vss));

        // x nodes: R2, R1 and the quarter of C2
        I(x3, vss) <+ (V(x3, vss) - vag) * (1.0 / r2 + gx3) + (cx3 + cr2) * ddt(V(x3, vss));
        I(x1, vss) <+ (V(x1, vss) - vag) * (1.0 / r1 + gx1) + (cx1 + cr1) * ddt(V(x1, vss));
        I(x2, vss) <+ gx2 * (V(x2, vss) - vag) + (part_b + cx2) * ddt(V(x2, vss));

        // output pins
        I(lp, vss) <+ glp * (V(lp, vss) - vag) + clp * ddt(V(lp, vss));
        I(bp, vss) <+ gbp * (V(bp, vss) - vag) + cbp * ddt(V(bp, vss));
        I(hp, vss) <+ ghp * (V(hp, vss) - vag) + chp * ddt(V(hp, vss));
    end
endmodule
