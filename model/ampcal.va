// AMPCAL behavioural model
`include "constants.vams"
`include "disciplines.vams"

// Complex helpers on (real, imaginary) pairs
`define CMUL(ar, ai, br, bi, cr, ci) begin cr = (ar) * (br) - (ai) * (bi); ci = (ar) * (bi) + (ai) * (br); end
`define CDIV(ar, ai, br, bi, cr, ci) begin mag2 = (br) * (br) + (bi) * (bi); cr = ((ar) * (br) + (ai) * (bi)) / mag2; ci = ((ai) * (br) - (ar) * (bi)) / mag2; end
`define BIT(v) (1.0 / (1.0 + exp(-((v) - vth) / vsoft)))
`define WEIGHT(c) ((((c) & 1) ? bit0 : 1 - bit0) * (((c) & 2) ? bit1 : 1 - bit1) * (((c) & 4) ? bit2 : 1 - bit2) * (((c) & 8) ? bit3 : 1 - bit3))

module ampcal_model(port, out, b0, b1, b2, b3, den, quiet, tone, shift, det);
    inout port, out;
    input b0, b1, b2, b3, den, quiet, tone, shift;
    output det;
    electrical port, out, b0, b1, b2, b3, den, quiet, tone, shift, det;
    electrical pad, g, s, lgm, lsm, ldm, lvl, flt, kick;

    // Logic inputs: 0 and 1 V, decided at vth with a soft edge
    parameter real vth = 0.5;
    parameter real vsoft = 0.02 from (0:inf);
    parameter real freq = 2.44e9 from (0:inf);

    // Instance switch: rf = 0 leaves out the RF branches, for loops that use the envelope alone
    (*type="instance"*) parameter integer rf = 1 from [0:1];

    // Port and bench parts: Lg (Q 30), pad, Ls and Ld (Q 10), Rd, mixer input
    parameter real rs = 50 from (0:inf);
    parameter real lg = 9.8e-9 from (0:inf);
    parameter real qlg = 30 from (0:inf);
    parameter real ls = 2.2e-9 from (0:inf);
    parameter real qls = 10 from (0:inf);
    parameter real ld = 4e-9 from (0:inf);
    parameter real qld = 10 from (0:inf);
    parameter real rd = 300 from (0:inf);
    parameter real cpad = 90e-15;
    parameter real gpad = 0;
    parameter real cmix = 30e-15;
    parameter real gmix = 0;

    // Core: admittances at freq as conductance and capacitance, from the block's nodal matrix
    parameter real gin = 0;
    parameter real cin = 7e-15;
    parameter real gdc = 0;
    parameter real cdc = 4e-12;
    parameter real ggate = 3.3e-5;
    parameter real cgate = 40e-15;
    parameter real ggs = 0;
    parameter real cgs = 100e-15;
    parameter real ggd = 0;
    parameter real cgd = 3e-15;
    parameter real gm = 0.019;
    parameter real cm = -160e-15;
    parameter real gmb = 0.0037;
    parameter real cmb = 34e-15;
    parameter real gsg = 0;
    parameter real csg = -100e-15;
    parameter real gso = 0;
    parameter real cso = 0;
    parameter real gsrc = 0;
    parameter real csrc = 30e-15;
    parameter real gout = 1e-4;
    parameter real cout = 0.86e-12;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real ind = 0 from [0:inf);
    parameter real ing = 0 from [0:inf);

    // Bank between gate and source: floor and the increment of each bit
    parameter real cb0 = 115e-15;
    parameter real cb1 = 17.5e-15;
    parameter real cb2 = 35e-15;
    parameter real cb3 = 70e-15;
    parameter real cb4 = 140e-15;
    parameter real gb0 = 0;
    parameter real gb1 = 0;
    parameter real gb2 = 0;
    parameter real gb3 = 0;
    parameter real gb4 = 0;

    // Bank parts to ground at its gate and source ends: floor and the increment of each bit
    parameter real cbg0 = 0;
    parameter real cbg1 = 0;
    parameter real cbg2 = 0;
    parameter real cbg3 = 0;
    parameter real cbg4 = 0;
    parameter real gbg0 = 0;
    parameter real gbg1 = 0;
    parameter real gbg2 = 0;
    parameter real gbg3 = 0;
    parameter real gbg4 = 0;
    parameter real cbs0 = 0;
    parameter real cbs1 = 0;
    parameter real cbs2 = 0;
    parameter real cbs3 = 0;
    parameter real cbs4 = 0;
    parameter real gbs0 = 0;
    parameter real gbs1 = 0;
    parameter real gbs2 = 0;
    parameter real gbs3 = 0;
    parameter real gbs4 = 0;

    // Detector input: load on OUT, and the divider ratio (series over shunt) per bit
    parameter real cdi0 = 20e-15;
    parameter real cdi1 = 0;
    parameter real cdi2 = 0;
    parameter real cdi3 = 0;
    parameter real cdi4 = 0;
    parameter real gdi0 = 0;
    parameter real gdi1 = 0;
    parameter real gdi2 = 0;
    parameter real gdi3 = 0;
    parameter real gdi4 = 0;
    parameter real xd0 = 1.0 from (0:inf);
    parameter real xd1 = 0.1;
    parameter real xd2 = 0.2;
    parameter real xd3 = 0.4;
    parameter real xd4 = 0.8;

    // Divider gain per code, used in place of the ratios when dg15 is set, since the ratio is not linear in the bits
    parameter real dg0 = 0;
    parameter real dg1 = 0;
    parameter real dg2 = 0;
    parameter real dg3 = 0;
    parameter real dg4 = 0;
    parameter real dg5 = 0;
    parameter real dg6 = 0;
    parameter real dg7 = 0;
    parameter real dg8 = 0;
    parameter real dg9 = 0;
    parameter real dg10 = 0;
    parameter real dg11 = 0;
    parameter real dg12 = 0;
    parameter real dg13 = 0;
    parameter real dg14 = 0;
    parameter real dg15 = 0;

    // Detector law against the amplitude at the follower gate, and its settling
    parameter real vquiet = 0.14;
    parameter real kd1 = 0.3;
    parameter real kd2 = 0;
    parameter real tauup = 10e-9 from (0:inf);
    parameter real taudown = 20e-9 from (0:inf);
    parameter real taufilter = 3e-9 from (0:inf);

    // Gate kick of a code change: gate shift per farad of bank change, and its recovery
    parameter real kickv = 0;
    parameter real taukick = 50e-9 from (0:inf);

    real w, bit0, bit1, bit2, bit3, ccode, gcode, cgnd, ggnd, csgnd, gsgnd, cdet, gdet, xdiv, divider;
    real mag2, tr, ti, ur, ui, vgs;
    real ysrcr, ysrci, yppr, yppi, a11r, a11i, a12r, a12i, a13r, a13i, a21r, a21i, a22r, a22i, a23r, a23i;
    real a31r, a31i, a32r, a32i, a33r, a33i, m1r, m1i, m2r, m2i, m3r, m3i, detr, deti, br, bi;
    real gmr, gmi, gmbr, gmbi, ygsr, ygsi, voutr, vouti;
    real gain, amp, kickshift, gmscale, target, level, tau;

    analog begin
        w = 2 * `M_PI * freq;

        // Code bits and the capacitances that follow them
        bit0 = `BIT(V(b0));
        bit1 = `BIT(V(b1));
        bit2 = `BIT(V(b2));
        bit3 = `BIT(V(b3));
        ccode = cb0 + bit0 * cb1 + bit1 * cb2 + bit2 * cb3 + bit3 * cb4 + V(shift) * 1e-15;
        gcode = gb0 + bit0 * gb1 + bit1 * gb2 + bit2 * gb3 + bit3 * gb4;
        cgnd = cgate + cbg0 + bit0 * cbg1 + bit1 * cbg2 + bit2 * cbg3 + bit3 * cbg4;
        ggnd = ggate + gbg0 + bit0 * gbg1 + bit1 * gbg2 + bit2 * gbg3 + bit3 * gbg4;
        csgnd = csrc + cbs0 + bit0 * cbs1 + bit1 * cbs2 + bit2 * cbs3 + bit3 * cbs4;
        gsgnd = gsrc + gbs0 + bit0 * gbs1 + bit1 * gbs2 + bit2 * gbs3 + bit3 * gbs4;
        cdet = cdi0 + bit0 * cdi1 + bit1 * cdi2 + bit2 * cdi3 + bit3 * cdi4;
        gdet = gdi0 + bit0 * gdi1 + bit1 * gdi2 + bit2 * gdi3 + bit3 * gdi4;
        xdiv = xd0 + bit0 * xd1 + bit1 * xd2 + bit2 * xd3 + bit3 * xd4;
        divider = xdiv / (1 + xdiv);
        if (dg15 > 0)
            divider = dg0 * `WEIGHT(0) + dg1 * `WEIGHT(1) + dg2 * `WEIGHT(2) + dg3 * `WEIGHT(3)
                + dg4 * `WEIGHT(4) + dg5 * `WEIGHT(5) + dg6 * `WEIGHT(6) + dg7 * `WEIGHT(7)
                + dg8 * `WEIGHT(8) + dg9 * `WEIGHT(9) + dg10 * `WEIGHT(10) + dg11 * `WEIGHT(11)
                + dg12 * `WEIGHT(12) + dg13 * `WEIGHT(13) + dg14 * `WEIGHT(14) + dg15 * `WEIGHT(15);

        // Gate kick: the high-passed bank capacitance (in fF on node kick), recovering through the gate feed
        I(kick) <+ V(kick) - ccode * 1e15 + taukick * ddt(V(kick));
        kickshift = kickv * (ccode - V(kick) * 1e-15);
        gmscale = 1 + 2 * k2 * kickshift;

        // RF path: Lg, pad, DC block, gate, Ct, Ls, gm, output load
        if (rf) begin
            V(port, lgm) <+ lg * ddt(I(port, lgm));
            V(lgm, pad) <+ w * lg / qlg * I(lgm, pad);
            V(lgm, pad) <+ white_noise(4 * `P_K * $temperature * w * lg / qlg, "lg");
            I(pad) <+ (gpad + gin) * V(pad) + (cpad + cin) * ddt(V(pad));
            I(pad) <+ white_noise(4 * `P_K * $temperature * (gpad + gin), "pad");
            I(pad, g) <+ gdc * V(pad, g) + cdc * ddt(V(pad, g));
            I(g) <+ ggnd * V(g) + ddt(cgnd * V(g));
            I(g) <+ white_noise(ing, "gate");
            I(g, s) <+ (ggs + gcode) * V(g, s) + ddt((cgs + ccode) * V(g, s));
            I(g, s) <+ white_noise(4 * `P_K * $temperature * gcode, "bank");
            I(g, out) <+ ggd * V(g, out) + cgd * ddt(V(g, out));
            vgs = V(g, s);
            I(out, s) <+ gmscale * (gm * (vgs + k2 * vgs * vgs + k3 * vgs * vgs * vgs) + cm * ddt(vgs));
            I(out, s) <+ -gmscale * (gmb * V(s) + cmb * ddt(V(s)));
            I(out, s) <+ white_noise(ind, "drain");
            I(s) <+ gsg * V(g) + csg * ddt(V(g)) + gso * V(out) + cso * ddt(V(out));
            I(s) <+ gsgnd * V(s) + ddt(csgnd * V(s));
            V(s, lsm) <+ ls * ddt(I(s, lsm));
            V(lsm) <+ w * ls / qls * I(lsm);
            V(lsm) <+ white_noise(4 * `P_K * $temperature * w * ls / qls, "ls");
            I(out) <+ (gout + 1 / rd + gmix + gdet) * V(out) + (cout + cmix + cdet) * ddt(V(out));
            I(out) <+ white_noise(4 * `P_K * $temperature * (1 / rd + gmix + gdet), "load");
            V(out, ldm) <+ ld * ddt(I(out, ldm));
            V(ldm) <+ w * ld / qld * I(ldm);
            V(ldm) <+ white_noise(4 * `P_K * $temperature * w * ld / qld, "ld");
        end else begin
            I(port, lgm) <+ V(port, lgm);
            I(lgm, pad) <+ V(lgm, pad);
            I(pad) <+ V(pad);
            I(g) <+ V(g);
            I(s) <+ V(s);
            I(s, lsm) <+ V(s, lsm);
            I(lsm) <+ V(lsm);
            I(out) <+ V(out);
            I(out, ldm) <+ V(out, ldm);
            I(ldm) <+ V(ldm);
        end

        // Same path as phasors at freq: the source through rs and Lg as a Norton current into the pad
        `CDIV(1, 0, rs + w * lg / qlg, w * lg, ysrcr, ysrci)
        yppr = ysrcr + gpad + gin + gdc;
        yppi = ysrci + w * (cpad + cin + cdc);

        // Eliminate the pad; the gate row keeps the source current
        `CMUL(gdc, w * cdc, gdc, w * cdc, tr, ti)
        `CDIV(tr, ti, yppr, yppi, ur, ui)
        ygsr = ggs + gcode;
        ygsi = w * (cgs + ccode);
        gmr = gmscale * gm;
        gmi = gmscale * w * cm;
        gmbr = gmscale * gmb;
        gmbi = gmscale * w * cmb;
        a11r = gdc + ggnd + ygsr + ggd - ur;
        a11i = w * (cdc + cgnd + cgd) + ygsi - ui;
        a12r = -ygsr;
        a12i = -ygsi;
        a13r = -ggd;
        a13i = -w * cgd;
        `CDIV(gdc * ysrcr - w * cdc * ysrci, gdc * ysrci + w * cdc * ysrcr, yppr, yppi, br, bi)

        // Source and output rows, with Ls and the output load
        `CDIV(1, 0, w * ls / qls, w * ls, tr, ti)
        a21r = gsg - ygsr - gmr;
        a21i = w * csg - ygsi - gmi;
        a22r = ygsr + gmr + gmbr + gsgnd + tr;
        a22i = ygsi + gmi + gmbi + w * csgnd + ti;
        a23r = gso;
        a23i = w * cso;
        `CDIV(1, 0, w * ld / qld, w * ld, tr, ti)
        a31r = gmr - ggd;
        a31i = gmi - w * cgd;
        a32r = -gmr - gmbr;
        a32i = -gmi - gmbi;
        a33r = ggd + gout + 1 / rd + gmix + gdet + tr;
        a33i = w * (cgd + cout + cmix + cdet) + ti;

        // Output voltage by Cramer's rule, the source current being on the gate row alone
        `CMUL(a22r, a22i, a33r, a33i, m1r, m1i)
        `CMUL(a23r, a23i, a32r, a32i, tr, ti)
        m1r = m1r - tr;
        m1i = m1i - ti;
        `CMUL(a21r, a21i, a33r, a33i, m2r, m2i)
        `CMUL(a23r, a23i, a31r, a31i, tr, ti)
        m2r = m2r - tr;
        m2i = m2i - ti;
        `CMUL(a21r, a21i, a32r, a32i, m3r, m3i)
        `CMUL(a22r, a22i, a31r, a31i, tr, ti)
        m3r = m3r - tr;
        m3i = m3i - ti;
        `CMUL(a11r, a11i, m1r, m1i, detr, deti)
        `CMUL(a12r, a12i, m2r, m2i, tr, ti)
        detr = detr - tr;
        deti = deti - ti;
        `CMUL(a13r, a13i, m3r, m3i, tr, ti)
        detr = detr + tr;
        deti = deti + ti;
        `CMUL(br, bi, m3r, m3i, tr, ti)
        `CDIV(tr, ti, detr, deti, voutr, vouti)
        gain = sqrt(voutr * voutr + vouti * vouti);

        // Detector level: quiet level plus the law of the gate amplitude, 0 V while disabled
        amp = gain * V(tone) * divider;
        level = vquiet + kd1 * amp + kd2 * amp * amp;
        target = `BIT(V(den)) * (level + `BIT(V(quiet)) * (vquiet - level));

        // Rectifier: charges with tauup and discharges with taudown, blended over 1 mV. The rate carries the
        // blend and the charge stays linear, since a tau that follows the node made the time step collapse.
        tau = taudown + (tauup - taudown) / (1 + exp(-(target - V(lvl)) / 1e-3));
        I(lvl) <+ (V(lvl) - target) * 10e-9 / tau + 10e-9 * ddt(V(lvl));
        I(flt) <+ V(flt) - V(lvl) + taufilter * ddt(V(flt));
        V(det) <+ V(flt);
    end
endmodule
