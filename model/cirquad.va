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
    electrical vq, w, vm, om, h1, h2, ci, int, rel;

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
    parameter real kc = 2.0;              // FCS-C tail over IBC
    parameter real nc = 1.3;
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
    parameter real tq = 1e-6;             // vcmq rise time constant after en

    // PREAMPLIFIER
    parameter real tf = 20e-6;            // RF CF, mean of vo1 at the preamplifier's reference input
    parameter real gpre = 3.0;            // small-signal gain at f0
    parameter real npre = 1.3;            // slope factor of its pair, sets the compression
    parameter real opre = 0.9;            // output DC level
    parameter real tm = 60e-6;            // RM CM, mean of the output

    // DETECTOR FOLLOWERS
    parameter real ch = 3e-12;            // hold capacitors
    parameter real isf = 6e-9;            // sink current
    parameter real nf = 1.1;              // slope factor seen from the source
    parameter real ng = 1.3;              // and from the gate
    parameter real vgs1 = 0.3;            // Vgs of follower 1 at isf
    parameter real vgs2 = 0.3;
    parameter real hold_sink = 20.0;      // sink raised during the hold

    // PI INTEGRATOR
    parameter real ktap = 0.0613;         // tap difference over aref
    parameter real vtap = 0.0;            // PTAT part taken off the tap difference
    parameter real voff = 0.0;            // balance offset of the OTA, referred to h1 - h2
    parameter real gmo = 2.5e-7;          // first-stage transconductance
    parameter real ito = 34e-9;           // first-stage tail, its output limit
    parameter real rz = 20e6;
    parameter real cp = 0.72e-12;
    parameter real cint = 15e-12;

    // IBC WINDOW ON THE DAMPING REPLICA, at the product iab0 of IBA and IBB
    parameter real iab0 = 6.6e-14;
    parameter real ibcfl = 0.4e-6;        // floor
    parameter real ibcst = 0.8e-6;        // steered span
    parameter real vmid = 0.6;            // int at half the span
    parameter real vw = 0.05;             // steering slope, V per e-fold

    // START SEQUENCE
    parameter real vst = 0.5;             // integrator capacitor during the hold
    parameter real vih = 1.1;             // int during the hold
    parameter real trel = 80e-6;          // release after en rises
    parameter real idd0 = 4.5e-6;         // supply current besides the bias lines

    real half, ens, hold, ut, iin, iba, ibb, ibc, ita, itb, itc;
    real ia, ib, ibw, vin, o, i1, no, ix, la, lb, nae, nbe;

    analog begin
        ut = $vt;
        half = 0.5 * V(vdd, vss);
        ens = `LEVEL(V(en, vss), half);
        hold = 1.0 - 1.0 / (1.0 + limexp(-(V(rel, vss) - 0.6) / 0.01));

        // TRIM DAC
        iin = V(ibias, vss) / rin;
        I(ibias, vss) <+ V(ibias, vss) / rin;
        iba = ens * iin * (a64 + a0 * `LEVEL(V(t0, vss), half) + a1 * `LEVEL(V(t1, vss), half)
            + a2 * `LEVEL(V(t2, vss), half) + a3 * `LEVEL(V(t3, vss), half)
            + a4 * `LEVEL(V(t4, vss), half) + a5 * `LEVEL(V(t5, vss), half));
        ibb = ens * iin * (b64 + b0 * `LEVEL(V(t0, vss), half) + b1 * `LEVEL(V(t1, vss), half)
            + b2 * `LEVEL(V(t2, vss), half) + b3 * `LEVEL(V(t3, vss), half)
            + b4 * `LEVEL(V(t4, vss), half) + b5 * `LEVEL(V(t5, vss), half));

        // ANALOG GROUND
        I(vq, vss) <+ (V(vq, vss) - ens * vcmq0) / 1e6;
        I(vq, vss) <+ ddt(tq / 1e6 * V(vq, vss));

        // IBC FROM THE INTEGRATOR
        ibc = ens * iba * ibb / iab0 * (ibcfl + ibcst / (1.0 + limexp(-(V(int, vss) - vmid) / vw)));
        la = ln(max(iba, 0.05 * iba0) / iba0);
        lb = ln(max(ibb, 0.05 * ibb0) / ibb0);
        ita = (ka + kla * la) * iba;
        itb = (kb + klb * lb) * ibb;
        nae = na + nla * la;
        nbe = nb + nlb * lb;
        itc = kc * ibc;

        // FCS-B INTO x AND w
        ib = itb * tanh((V(vo1, vq) - offb) / (2.0 * nbe * ut));
        ibw = kbw * ib;
        ix = ib - taux * ddt(ib);

        // FCS-C, THE INVERSE AT w
        I(w, vq) <+ itc * tanh((V(w, vq) - offc) / (2.0 * nc * ut)) - ibw;
        I(w, vq) <+ 1e-9 * V(w, vq) + 1e-15 * ddt(V(w, vq));

        // FCS-A INTO vo1
        ia = ita * tanh((V(w, vo2) - offa) / (2.0 * nae * ut));

        // RESONATOR
        I(vo1, vss) <+ -ia + (V(vo1, vq) - vcmoff) / r1 + ddt(c1 * V(vo1, vss));
        I(vo2, vss) <+ -ix + g2 * V(vo2, vq) + ddt(c2 * V(vo2, vss));
        I(vo1, vss) <+ (1.0 - ens) * 1e-5 * V(vo1, vss);
        I(vo2, vss) <+ (1.0 - ens) * 1e-5 * V(vo2, vss);

        // CURRENT OUTPUTS
        I(io1, vss) <+ -kio1 * ita * tanh((V(vq, vo2) - offio1) / (2.0 * nae * ut));
        I(io2, vss) <+ -kio2 * ib;

        // PREAMPLIFIER
        I(vm, vss) <+ (V(vm, vo1)) / 1e6 + ddt(tf / 1e6 * V(vm, vss));
        vin = (1.0 - hold) * V(vo1, vm);
        o = ens * (opre - gpre * 2.0 * npre * ut * tanh(vin / (2.0 * npre * ut))) + (1.0 - ens) * V(vdd, vss);
        I(om, vss) <+ (V(om, vss) - o) / 1e6 + ddt(tm / 1e6 * V(om, vss));
        I(om, vss) <+ hold * 1e-3 * (V(om, vss) - o);

        // DETECTOR FOLLOWERS
        I(h1, vss) <+ ddt(ch * V(h1, vss)) - isf * limexp(((o - opre) / ng - (V(h1, vss) - opre + vgs1) / nf) / ut)
            + ens * isf * (1.0 + (hold_sink - 1.0) * hold) + 1e-12 * V(h1, vss);
        I(h2, vss) <+ ddt(ch * V(h2, vss)) - isf * limexp(((V(om, vss) - opre) / ng - (V(h2, vss) - opre + vgs2) / nf) / ut)
            + ens * isf * (1.0 + (hold_sink - 1.0) * hold) + 1e-12 * V(h2, vss);

        // PI INTEGRATOR
        no = ito / (2.0 * ut * gmo);
        i1 = ens * (1.0 - hold) * ito * tanh((V(h1, h2) - ktap * V(aref, vss) + vtap - voff) / (2.0 * no * ut));
        I(int, vss) <+ -i1;
        I(int, ci) <+ V(int, ci) / rz + ddt(cp * V(int, ci));
        I(ci, vss) <+ ddt(cint * V(ci, vss));
        I(ci, vss) <+ (hold + (1.0 - ens)) * 1e-5 * (V(ci, vss) - vst);
        I(int, vss) <+ (hold + (1.0 - ens)) * 1e-5 * (V(int, vss) - vih);
        I(int, vss) <+ 1e-6 * (`SOFTPLUS(V(int, vdd)) - `SOFTPLUS(-V(int, vss)));

        // RELEASE DELAY, reset at once by en low
        I(rel, vss) <+ (V(rel, vss) - ens) / 1e6 + ddt(trel / ln(1.0 / 0.4) / 1e6 * V(rel, vss));
        I(rel, vss) <+ (1.0 - ens) * 1e-3 * V(rel, vss);

        // SUPPLY
        I(vdd, vss) <+ ens * idd0 + iba + ibb + ibc;
    end
endmodule
