// AMPCAL behavioural model
`include "constants.vams"
`include "disciplines.vams"

// Complex helpers on (real, imaginary) pairs
`define CMUL(ar, ai, br, bi, cr, ci) begin cr = (ar) * (br) - (ai) * (bi); ci = (ar) * (bi) + (ai) * (br); end
`define CDIV(ar, ai, br, bi, cr, ci) begin mag2 = (br) * (br) + (bi) * (bi); cr = ((ar) * (br) + (ai) * (bi)) / mag2; ci = ((ai) * (br) - (ar) * (bi)) / mag2; end
`define BIT(v) (1.0 / (1.0 + exp(-((v) - vth) / vsoft)))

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

    // Port and bench parts: Lg (Q 30), pad, Ls and Ld (Q 10), Rd, mixer input
    parameter real rs = 50 from (0:inf);
    parameter real lg = 9.8e-9 from (0:inf);
    parameter real qlg = 30 from (0:inf);
    parameter real ls = 2.2e-9 from (0:inf);
    parameter real qls = 10 from (0:inf);
    parameter real ld = 4e-9 from (0:inf);
    parameter real qld = 10 from (0:inf);
    parameter real rd = 300 from (0:inf);
    parameter real cpad = 90e-15 from [0:inf);
    parameter real gpad = 0 from [0:inf);
    parameter real cmix = 30e-15 from [0:inf);
    parameter real gmix = 0 from [0:inf);

    // Core two-port: DC block, gate, gate-source, source, output, transconductance
    parameter real cin = 7e-15 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real cdc = 4e-12 from (0:inf);
    parameter real gdc = 0 from [0:inf);
    parameter real cgate = 40e-15 from [0:inf);
    parameter real ggate = 3.3e-5 from [0:inf);
    parameter real cgs = 110e-15 from [0:inf);
    parameter real ggs = 0 from [0:inf);
    parameter real csrc = 30e-15 from [0:inf);
    parameter real gsrc = 0 from [0:inf);
    parameter real cout = 0.82e-12 from [0:inf);
    parameter real gout = 2e-4 from [0:inf);
    parameter real gm = 0.025 from (0:inf);
    parameter real cm = 0;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real ind = 0 from [0:inf);
    parameter real ing = 0 from [0:inf);

    // Bank between gate and source: floor and the increment of each bit
    parameter real cb0 = 115e-15 from [0:inf);
    parameter real cb1 = 17.5e-15;
    parameter real cb2 = 35e-15;
    parameter real cb3 = 70e-15;
    parameter real cb4 = 140e-15;
    parameter real gb0 = 0 from [0:inf);
    parameter real gb1 = 0;
    parameter real gb2 = 0;
    parameter real gb3 = 0;
    parameter real gb4 = 0;

    // Detector input: load on OUT, and the divider ratio (series over shunt) per bit
    parameter real cdi0 = 20e-15 from [0:inf);
    parameter real cdi1 = 0;
    parameter real cdi2 = 0;
    parameter real cdi3 = 0;
    parameter real cdi4 = 0;
    parameter real gdi0 = 0 from [0:inf);
    parameter real xd0 = 1.0 from (0:inf);
    parameter real xd1 = 0.1;
    parameter real xd2 = 0.2;
    parameter real xd3 = 0.4;
    parameter real xd4 = 0.8;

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

    real w, bit0, bit1, bit2, bit3, ccode, gcode, cdet, gdet, xdiv, divider;
    real mag2, tr, ti, ur, ui;
    real ylsr, ylsi, ysr, ysi, ygsr, ygsi, ygmr, ygmi, ydenr, ydeni, ygr, ygi;
    real yser_r, yser_i, ysum_r, ysum_i, ypadr, ypadi, zinr, zini, zpadr, zpadi;
    real vportr, vporti, vpadr, vpadi, vgr, vgi, vgsr, vgsi, ioutr, iouti;
    real ylr, yli, voutr, vouti, gain, amp, kickshift, gmscale, target, level, tau, vgs;

    analog begin
        w = 2 * `M_PI * freq;

        // Code bits and the capacitances that follow them
        bit0 = `BIT(V(b0));
        bit1 = `BIT(V(b1));
        bit2 = `BIT(V(b2));
        bit3 = `BIT(V(b3));
        ccode = cb0 + bit0 * cb1 + bit1 * cb2 + bit2 * cb3 + bit3 * cb4 + V(shift) * 1e-15;
        gcode = gb0 + bit0 * gb1 + bit1 * gb2 + bit2 * gb3 + bit3 * gb4;
        cdet = cdi0 + bit0 * cdi1 + bit1 * cdi2 + bit2 * cdi3 + bit3 * cdi4;
        gdet = gdi0;
        xdiv = xd0 + bit0 * xd1 + bit1 * xd2 + bit2 * xd3 + bit3 * xd4;
        divider = xdiv / (1 + xdiv);

        // Gate kick: the high-passed bank capacitance (in fF on node kick), recovering through the gate feed
        I(kick) <+ V(kick) - ccode * 1e15 + taukick * ddt(V(kick));
        kickshift = kickv * (ccode - V(kick) * 1e-15);
        gmscale = 1 + 2 * k2 * kickshift;

        // RF path: Lg, pad, DC block, gate, Ct, Ls, gm, output load
        V(port, lgm) <+ lg * ddt(I(port, lgm));
        V(lgm, pad) <+ w * lg / qlg * I(lgm, pad);
        V(lgm, pad) <+ white_noise(4 * `P_K * $temperature * w * lg / qlg, "lg");
        I(pad) <+ (gpad + gin) * V(pad) + (cpad + cin) * ddt(V(pad));
        I(pad) <+ white_noise(4 * `P_K * $temperature * (gpad + gin), "pad");
        I(pad, g) <+ gdc * V(pad, g) + cdc * ddt(V(pad, g));
        I(g) <+ ggate * V(g) + cgate * ddt(V(g));
        I(g) <+ white_noise(ing, "gate");
        I(g, s) <+ (ggs + gcode) * V(g, s) + ddt((cgs + ccode) * V(g, s));
        I(g, s) <+ white_noise(4 * `P_K * $temperature * (ggs + gcode), "bank");
        vgs = V(g, s);
        I(out, s) <+ gmscale * gm * (vgs + k2 * vgs * vgs + k3 * vgs * vgs * vgs) + cm * ddt(vgs);
        I(out, s) <+ white_noise(ind, "drain");
        I(s) <+ gsrc * V(s) + csrc * ddt(V(s));
        V(s, lsm) <+ ls * ddt(I(s, lsm));
        V(lsm) <+ w * ls / qls * I(lsm);
        V(lsm) <+ white_noise(4 * `P_K * $temperature * w * ls / qls, "ls");
        I(out) <+ (gout + 1 / rd + gmix + gdet) * V(out) + (cout + cmix + cdet) * ddt(V(out));
        I(out) <+ white_noise(4 * `P_K * $temperature * (gout + 1 / rd + gmix + gdet), "load");
        V(out, ldm) <+ ld * ddt(I(out, ldm));
        V(ldm) <+ w * ld / qld * I(ldm);
        V(ldm) <+ white_noise(4 * `P_K * $temperature * w * ld / qld, "ld");

        // Same path as phasors at freq, for the tone amplitude at OUT
        `CDIV(1, 0, w * ls / qls, w * ls, ylsr, ylsi)
        ysr = gsrc + ylsr;
        ysi = w * csrc + ylsi;
        ygsr = ggs + gcode;
        ygsi = w * (cgs + ccode);
        ygmr = gmscale * gm;
        ygmi = w * cm;
        ydenr = ysr + ygsr + ygmr;
        ydeni = ysi + ygsi + ygmi;
        `CMUL(ygsr, ygsi, ysr, ysi, tr, ti)
        `CDIV(tr, ti, ydenr, ydeni, ygr, ygi)
        ygr = ygr + ggate;
        ygi = ygi + w * cgate;
        `CMUL(gdc, w * cdc, ygr, ygi, tr, ti)
        `CDIV(tr, ti, gdc + ygr, w * cdc + ygi, yser_r, yser_i)
        ypadr = gpad + gin + yser_r;
        ypadi = w * (cpad + cin) + yser_i;
        `CDIV(1, 0, ypadr, ypadi, zpadr, zpadi)
        zinr = w * lg / qlg + zpadr;
        zini = w * lg + zpadi;
        `CDIV(zinr, zini, zinr + rs, zini, vportr, vporti)
        `CDIV(zpadr, zpadi, zinr, zini, tr, ti)
        `CMUL(vportr, vporti, tr, ti, vpadr, vpadi)
        `CDIV(gdc, w * cdc, gdc + ygr, w * cdc + ygi, tr, ti)
        `CMUL(vpadr, vpadi, tr, ti, vgr, vgi)
        `CDIV(ysr, ysi, ydenr, ydeni, tr, ti)
        `CMUL(vgr, vgi, tr, ti, vgsr, vgsi)
        `CMUL(ygmr, ygmi, vgsr, vgsi, ioutr, iouti)
        `CDIV(1, 0, w * ld / qld, w * ld, ur, ui)
        ylr = ur + gout + 1 / rd + gmix + gdet;
        yli = ui + w * (cout + cmix + cdet);
        `CDIV(-ioutr, -iouti, ylr, yli, voutr, vouti)
        gain = sqrt(voutr * voutr + vouti * vouti);

        // Detector level: quiet level plus the law of the gate amplitude, 0 V while disabled
        amp = gain * V(tone) * divider;
        level = vquiet + kd1 * amp + kd2 * amp * amp;
        target = `BIT(V(den)) * (level + `BIT(V(quiet)) * (vquiet - level));

        // Rectifier: charges with tauup, discharges with taudown, then the RC filter
        tau = target > V(lvl) ? tauup : taudown;
        I(lvl) <+ V(lvl) - target + tau * ddt(V(lvl));
        I(flt) <+ V(flt) - V(lvl) + taufilter * ddt(V(flt));
        V(det) <+ V(flt);
    end
endmodule
