// Behavioural model of the cirquad macro: the VDGA resonator, trim DAC and amplitude loop.
`include "disciplines.vams"
`include "constants.vams"

// Smooth logic level of a pin against half the supply
`define LEVEL(v, half) (0.5 * (1.0 + tanh(((v) - (half)) / 0.03)))
// Smooth max(x, 0) for the integrator's rail clamp
`define SOFTPLUS(x) (0.01 * ln(1.0 + limexp((x) / 0.01)))

module cirquad(vdd, vss, en, ibias, aref, t0, t1, t2, t3, t4, t5, vo1, vo2, io1, io2);
    inout vdd, vss, en, ibias, aref, t0, t1, t2, t3, t4, t5, vo1, vo2, io1, io2;
    electrical vdd, vss, en, ibias, aref, t0, t1, t2, t3, t4, t5, vo1, vo2, io1, io2;
    electrical vq, w, om, h1, h2, ci, int, rel, arm, tmo;

    // TRIM DAC, currents per ampere into ibias
    parameter real rin = 5e6;             // ibias pin, its voltage over its current
    parameter real a64 = 2.14;            // IBA at code 0
    parameter real a0 = 0.0334;           // IBA weight of t0
    parameter real a1 = 0.0668;
    parameter real a2 = 0.1336;
    parameter real a3 = 0.2672;
    parameter real a4 = 0.5344;
    parameter real a5 = 1.0688;
    parameter real b64 = 2.14;            // IBB at code 0
    parameter real b0 = 0.0334;
    parameter real b1 = 0.0668;
    parameter real b2 = 0.1336;
    parameter real b3 = 0.2672;
    parameter real b4 = 0.5344;
    parameter real b5 = 1.0688;

    // TRANSCONDUCTORS, tails as shares of their bias lines
    // The pairs leave weak inversion as the code rises, so the tail ratio and n are
    // straight lines in ln(IBA / iba0), and likewise for FCS-B.
    parameter real iba0 = 2.57e-7;
    parameter real ka = 1.0;              // FCS-A tail over IBA at iba0
    parameter real kla = 0.0;
    parameter real na = 1.3;
    parameter real nla = 0.0;
    parameter real offa = 0.0;            // input offset, V
    parameter real ibb0 = 2.57e-7;
    parameter real kb = 1.0;              // FCS-B tail over IBB at ibb0, copy into x
    parameter real klb = 0.0;
    parameter real nb = 1.3;
    parameter real nlb = 0.0;
    parameter real offb = 0.0;
    parameter real kbw = 1.0;             // FCS-B copy into w over the copy into x
    parameter real ibc0 = 7.5e-7;
    parameter real kc = 2.0;              // FCS-C tail over IBC at ibc0
    parameter real klc = 0.0;
    parameter real nc = 1.3;
    parameter real nlc = 0.0;
    parameter real offc = 0.0;
    parameter real taux = 0.0;            // delay of the x current, phase error at f0 over w0
    parameter real kio1 = 1.0;            // io1 replica over the FCS-A tail, signed
    parameter real offio1 = 0.0;
    parameter real kio2 = 1.0;            // io2 copy over the FCS-B tail, signed

    // RESONATOR
    parameter real c1 = 10.2e-12;         // vo1 to vss with the macro's own parasitics
    parameter real c2 = 10.2e-12;
    parameter real r1 = 1e6;              // vo1 to vcm, with every other DC load on vo1
    parameter real g2 = 1e-9;             // output conductance at vo2
    parameter real vcmq0 = 0.45;          // analog ground level
    parameter real vcmoff = 0.0;          // vcm - vcmq
    parameter real vcmh = 0.0;            // and during the hold, with the vcm buffer raised
    parameter real tq = 1e-6;             // vcmq rise time constant after en

    // PREAMPLIFIER, referred to vcmq
    parameter real gpre = 3.0;            // small-signal gain at f0
    parameter real npre = 1.3;            // slope factor of its pair, sets the compression
    parameter real opre = 0.9;            // output DC level
    parameter real cm = 4.5e-12;          // mean of the output, a gm-C follower
    parameter real kmt = 0.03125;         // its tail over IBA

    // DETECTOR FOLLOWERS
    parameter real ch = 3e-12;            // hold capacitors
    parameter real isf = 6e-9;            // sink current at iba0
    parameter real nf = 1.1;              // slope factor seen from the source
    parameter real ng = 1.3;              // and from the gate
    parameter real vgs1 = 0.3;            // Vgs of follower 1 at isf
    parameter real vgs2 = 0.3;
    parameter real hold_sink = 20.0;      // sink raised during the hold

    // PI INTEGRATOR
    parameter real ktap = 0.0613;         // tap difference over aref
    parameter real vtap = 0.0;            // PTAT part taken off the tap difference
    parameter real voff = 0.0;            // balance offset of the OTA, referred to h1 - h2
    parameter real gmo = 2.5e-7;          // first-stage transconductance at iba0
    parameter real kto = 0.125;           // first-stage tail over IBA, its output limit
    parameter real kz = 0.01;             // pseudo-resistor in place of RZ, G UT over IBA
    parameter real cp = 0.72e-12;
    parameter real cint = 15e-12;

    // IBC WINDOW ON THE DAMPING REPLICA, at the product iab0 of IBA and IBB
    parameter real iab0 = 6.6e-14;
    parameter real ibcfl = 0.4e-6;        // floor
    parameter real ibcst = 0.8e-6;        // steered span
    parameter real vmid = 0.6;            // int at half the span
    parameter real vw = 0.05;             // steering slope, V per e-fold

    // START SEQUENCE
    parameter real vst = 0.5;             // integrator capacitor until armed
    parameter real vih = 1.1;             // int until armed
    parameter real trel = 80e-6;          // release after en rises, at iba0
    parameter real ck = 26e-15;           // start charge onto vo1, from the kick edge
    parameter real karm = 0.8;            // arming tap over the tap difference
    parameter real flarm = 0.75;          // IBC floor before arming over the floor after
    parameter real ttmo = 200e-6;         // arming timeout after the release, at iba0
    parameter real idd0 = 4.5e-6;         // supply current besides the bias lines

    real half, ens, hold, tie, kick, armed, armb, reading, latch, timeout, ut, iin, iba, ibb, ibc, ita, itb, itc;
    real ia, ib, ibw, vin, o, i1, no, ix, la, lb, lc, nae, nbe, nce, scale, tap;

    analog begin
        ut = $vt;
        half = 0.5 * V(vdd, vss);
        ens = `LEVEL(V(en, vss), half);
        hold = 1.0 - 1.0 / (1.0 + limexp(-(V(rel, vss) - 0.6) / 0.01));
        // The kick follows the hold switches' opening by a few microseconds.
        kick = ens / (1.0 + limexp(-(V(rel, vss) - 0.64) / 0.01));
        tie = ens * hold;
        armed = V(arm, vss);
        armb = 1.0 - armed;

        // TRIM DAC
        iin = V(ibias, vss) / rin;
        I(ibias, vss) <+ V(ibias, vss) / rin;
        iba = ens * iin * (a64 + a0 * `LEVEL(V(t0, vss), half) + a1 * `LEVEL(V(t1, vss), half)
            + a2 * `LEVEL(V(t2, vss), half) + a3 * `LEVEL(V(t3, vss), half)
            + a4 * `LEVEL(V(t4, vss), half) + a5 * `LEVEL(V(t5, vss), half));
        ibb = ens * iin * (b64 + b0 * `LEVEL(V(t0, vss), half) + b1 * `LEVEL(V(t1, vss), half)
            + b2 * `LEVEL(V(t2, vss), half) + b3 * `LEVEL(V(t3, vss), half)
            + b4 * `LEVEL(V(t4, vss), half) + b5 * `LEVEL(V(t5, vss), half));
        scale = max(iba, 1e-3 * iba0) / iba0;

        // ANALOG GROUND
        I(vq, vss) <+ (V(vq, vss) - ens * vcmq0) / 1e6;
        I(vq, vss) <+ ddt(tq / 1e6 * V(vq, vss));

        // IBC FROM THE INTEGRATOR
        ibc = ens * iba * ibb / iab0 * (ibcfl * (flarm + (1.0 - flarm) * armed)
            + ibcst / (1.0 + limexp(-(V(int, vss) - vmid) / vw)));
        la = ln(max(iba, 0.05 * iba0) / iba0);
        lb = ln(max(ibb, 0.05 * ibb0) / ibb0);
        ita = (ka + kla * la) * iba;
        itb = (kb + klb * lb) * ibb;
        nae = na + nla * la;
        nbe = nb + nlb * lb;
        lc = ln(max(ibc, 0.05 * ibc0) / ibc0);
        itc = (kc + klc * lc) * ibc;
        nce = nc + nlc * lc;

        // FCS-B INTO x AND w
        ib = itb * tanh((V(vo1, vq) - offb) / (2.0 * nbe * ut));
        ibw = kbw * ib;
        ix = ib - taux * ddt(ib);

        // FCS-C, THE INVERSE AT w
        I(w, vq) <+ itc * tanh((V(w, vq) - offc) / (2.0 * nce * ut)) - ibw;
        I(w, vq) <+ 1e-9 * V(w, vq) + 1e-15 * ddt(V(w, vq));

        // FCS-A INTO vo1
        ia = ita * tanh((V(w, vo2) - offa) / (2.0 * nae * ut));

        // RESONATOR
        I(vo1, vss) <+ -ia + (V(vo1, vq) - vcmoff) / r1 + ddt(c1 * V(vo1, vss));
        I(vo2, vss) <+ -ix + g2 * V(vo2, vq) + ddt(c2 * V(vo2, vss));
        I(vo1, vss) <+ (1.0 - ens) * 1e-5 * V(vo1, vss);
        I(vo2, vss) <+ (1.0 - ens) * 1e-5 * V(vo2, vss);

        // START FROM THE COMMON MODE: both nodes tied to vcm, then a charge step onto vo1
        I(vo1, vss) <+ tie * 1e-5 * (V(vo1, vq) - vcmh);
        I(vo2, vss) <+ tie * 1e-5 * (V(vo2, vq) - vcmh);
        I(vo1, vss) <+ ddt(ck * (V(vo1, vss) - kick * V(vdd, vss)));

        // CURRENT OUTPUTS
        I(io1, vss) <+ -kio1 * ita * tanh((V(vq, vo2) - offio1) / (2.0 * nae * ut));
        I(io2, vss) <+ -kio2 * ib;

        // PREAMPLIFIER
        // The mean follower's pair is a weak-inversion NMOS pair like the gain pair, so it
        // takes npre as its slope factor.
        vin = (1.0 - hold) * V(vo1, vq);
        o = ens * (opre - gpre * 2.0 * npre * ut * tanh(vin / (2.0 * npre * ut))) + (1.0 - ens) * V(vdd, vss);
        I(om, vss) <+ ddt(cm * V(om, vss)) - ens * kmt * iba * tanh((o - V(om, vss)) / (2.0 * npre * ut));
        I(om, vss) <+ (hold + (1.0 - ens)) * 1e-3 * (V(om, vss) - o) + 1e-12 * V(om, vss);

        // DETECTOR FOLLOWERS
        I(h1, vss) <+ ddt(ch * V(h1, vss)) - isf * limexp(((o - opre) / ng - (V(h1, vss) - opre + vgs1) / nf) / ut)
            + ens * scale * isf * (1.0 + (hold_sink - 1.0) * hold) + 1e-12 * V(h1, vss);
        I(h2, vss) <+ ddt(ch * V(h2, vss)) - isf * limexp(((V(om, vss) - opre) / ng - (V(h2, vss) - opre + vgs2) / nf) / ut)
            + ens * scale * isf * (1.0 + (hold_sink - 1.0) * hold) + 1e-12 * V(h2, vss);

        // ARMING LATCH
        // arm rises once the reading passes the arming tap and then holds itself until the
        // next hold.
        tap = ktap * V(aref, vss) - vtap;
        reading = 1.0 / (1.0 + limexp(-(V(h1, h2) - karm * tap) / 0.002));
        latch = 1.0 / (1.0 + limexp(-(V(arm, vss) - 0.5) / 0.03));
        timeout = 1.0 / (1.0 + limexp(-(V(tmo, vss) - 0.5) / 0.03));
        I(arm, vss) <+ (V(arm, vss) - ens * (1.0 - hold) * (1.0 - (1.0 - reading) * (1.0 - latch) * (1.0 - timeout))) / 1e6
            + ddt(1e-12 * V(arm, vss));
        // The timeout ramps from the release and arms the loop when the start level is above
        // what the resonator needs.
        I(tmo, vss) <+ (V(tmo, vss) - ens * (1.0 - hold)) / 1e6 + ddt(ttmo / scale / ln(2.0) / 1e6 * V(tmo, vss));

        // PI INTEGRATOR
        // Tails and the pseudo-resistor follow IBA. Until armed the tails are cut and the
        // integrator and int are tied to the start level.
        no = kto * iba0 / (2.0 * ut * gmo);
        i1 = ens * armed * kto * iba * tanh((V(h1, h2) - tap - voff) / (2.0 * no * ut));
        I(int, vss) <+ -i1;
        I(int, ci) <+ 0.5 * kz * scale * iba0 * (limexp(V(int, ci) / ut) - limexp(-V(int, ci) / ut)) + ddt(cp * V(int, ci));
        I(ci, vss) <+ ddt(cint * V(ci, vss));
        I(ci, vss) <+ (armb + (1.0 - ens)) * 1e-5 * (V(ci, vss) - vst);
        I(int, vss) <+ (armb + (1.0 - ens)) * 1e-5 * (V(int, vss) - vih);
        I(int, vss) <+ 1e-6 * (`SOFTPLUS(V(int, vdd)) - `SOFTPLUS(-V(int, vss)));

        // RELEASE DELAY, I t / C from an IBA copy, reset at once by en low
        I(rel, vss) <+ (V(rel, vss) - ens) / 1e6 + ddt(trel / scale / ln(1.0 / 0.4) / 1e6 * V(rel, vss));
        I(rel, vss) <+ (1.0 - ens) * 1e-3 * V(rel, vss);

        // SUPPLY
        I(vdd, vss) <+ ens * idd0 + iba + ibb + ibc;
    end
endmodule
