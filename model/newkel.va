// Behavioural view of the newkel temperature sensor macro, fitted per corner by newkel/fit.py.

`include "disciplines.vams"
`include "constants.vams"

module newkel(VDD, VSS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, SAMPLE, PD, OUT);
    inout VDD, VSS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, SAMPLE, PD, OUT;
    electrical VDD, VSS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, SAMPLE, PD, OUT;
    electrical vbuf, stack;

    // REFERENCE
    parameter real tnom = 35.0;        // C, where every fitted value is taken
    parameter real vnom = 1.8;         // V
    parameter real rsh = 2000.0;       // res_xhigh_po sheet resistance, ohm/sq
    parameter real nshare = 0.75;      // n+ share of the reference resistor at tnom
    parameter real iu0 = 17.5e-9;      // unit current at tnom and vnom
    parameter real iu_a = 0.15;
    parameter real iu_b = -0.2;
    parameter real iu_sv = -0.017;     // 1/V
    parameter real iu_sx = 0.0;
    parameter real iu_sx2 = 0.0;

    // TRIM DAC
    parameter real vsd0 = 0.9;         // probe unit's source-drain voltage in the fit
    parameter real wbase = 8.0;
    parameter real w0 = 1.0;
    parameter real w1 = 2.0;
    parameter real w2 = 4.0;
    parameter real w3 = 8.0;
    parameter real w4 = 16.0;
    parameter real w5 = 32.0;
    parameter real w6 = 64.0;
    parameter real lam0 = 0.02;        // 1/V
    parameter real lam1 = 0.0;         // 1/(V K)
    parameter real lam2 = 0.0;         // 1/(V K2)
    parameter real lamv = 0.0;         // 1/V2
    parameter real lame = 0.0;
    parameter real vsd_edge = 0.3;     // V, fixed in the fit
    parameter real vedge = 0.08;       // V, fixed in the fit

    // BIT SWITCHES
    parameter real sw_v0 = 1.09;       // held unit drain at tnom and vnom
    parameter real sw_kt = -0.9e-3;    // V/K
    parameter real sw_b = 0.155;       // held drain over the supply
    parameter real sw_s = 1.55;
    parameter real sw_is = 1e-6;
    parameter real sw_mexp = -1.0;

    // STACK, DEVICE 1 AT THE BOTTOM
    parameter real vt01 = 0.43;
    parameter real kt1 = -0.36e-3;
    parameter real ktq1 = 0.0;
    parameter real n01 = 1.27;
    parameter real n11 = 0.0;
    parameter real ntc1 = 0.0;
    parameter real is1 = 1e-4;
    parameter real mexp1 = -0.5;
    parameter real vt02 = 0.43;
    parameter real kt2 = -0.24e-3;
    parameter real ktq2 = 0.0;
    parameter real n02 = 1.22;
    parameter real n12 = -0.05;
    parameter real ntc2 = 0.0;
    parameter real is2 = 1e-4;
    parameter real mexp2 = -1.3;
    parameter real vt03 = 0.42;
    parameter real kt3 = -0.22e-3;
    parameter real ktq3 = 0.0;
    parameter real n03 = 1.2;
    parameter real n13 = -0.04;
    parameter real ntc3 = 0.0;
    parameter real is3 = 1e-4;
    parameter real mexp3 = -1.8;

    // BUFFER OFFSET
    parameter real vmid = 0.85;
    parameter real os0 = 1e-3;
    parameter real os_x = 0.0;
    parameter real os_x2 = 0.0;
    parameter real os_x3 = 0.0;
    parameter real os_t = 0.0;
    parameter real os_t2 = 0.0;
    parameter real os_xt = 0.0;
    parameter real os_s = 0.0;
    parameter real os_xs = 0.0;
    parameter real os_x2s = 0.0;
    parameter real os_x3s = 0.0;
    parameter real os_ts = 0.0;
    parameter real os_t2s = 0.0;
    parameter real os_xts = 0.0;
    parameter real os_s2 = 0.0;

    // SWITCH AND SUPPLY CURRENT
    parameter real ron = 20e3;
    parameter real goff = 1e-15;
    parameter real q0 = 300.0;         // reference and buffer current over the unit current
    parameter real q_t = 0.0;
    parameter real q_s = 0.0;
    parameter integer loops = 6 from [1:50];

    // POWER-DOWN
    parameter real tau = 5e-6 from (0:inf);   // wake-up lag of the stack, s
    parameter real ipd = 1e-9 from [0:inf);   // supply current in power-down

    real vdd, kelvin, delta, rfactor, iunit, weight, lambda, istack;
    real b0, b1, b2, b3, b4, b5, b6;
    real v1, v2, v3, x, s, offset, closed, iquiet, down;
    integer k;

    // The code pins and SAMPLE are logic, at a rail, so a steep logistic reads
    // them as exact bits at DC and keeps the equations smooth for Newton.
    analog function real bit;
        input volts, vdd;
        real volts, vdd;
        begin
            bit = 1.0 / (1.0 + exp(-(volts - 0.5 * vdd) / 0.02));
        end
    endfunction

    // Gate voltage of one diode-connected device over its source, all-region EKV
    analog function real device;
        input source, current, kelvin, vt0, kt, ktq, n0, n1, ntc, isp, mexp, tnomk;
        real source, current, kelvin, vt0, kt, ktq, n0, n1, ntc, isp, mexp, tnomk;
        real delta, slope, specific;
        begin
            delta = kelvin - tnomk;
            slope = (n0 + n1 * source) * (1.0 + ntc * delta);
            specific = isp * pow(kelvin / tnomk, 2.0 - mexp);
            device = vt0 + kt * delta + ktq * delta * delta + slope * source
                     + 2.0 * slope * `P_K * kelvin / `P_Q * ln(exp(sqrt(current / specific)) - 1.0);
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0.0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // Current of one leg of units. Its bit switch, gate at vss and body at
    // vdd, holds the units' drain near its own threshold until the stack top
    // comes close, so the drain is solved from the switch's all-region law.
    analog function real leg;
        input share, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge, v0, kt, b, s, isp, mexp, vnom, tnomk;
        real share, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge, v0, kt, b, s, isp, mexp, vnom, tnomk;
        real scale, held, specific, reverse, forward, source_drain, beyond;
        begin
            scale = 2.0 * s * `P_K * kelvin / `P_Q;
            held = v0 + kt * (kelvin - tnomk) + b * (vdd - vnom);
            specific = isp * pow(kelvin / tnomk, 2.0 - mexp);
            reverse = softplus((v3 - held) / scale);
            forward = sqrt(share / specific + reverse * reverse);
            source_drain = vdd - held - scale * ln(exp(forward) - 1.0);
            beyond = source_drain - vsd0;
            leg = share * (1.0 + lambda * beyond + lamv * beyond * beyond
                           + lame / (1.0 + exp((source_drain - vsd_edge) / vedge)));
        end
    endfunction

    // res_xhigh_po length factor against 25 C
    analog function real xhigh;
        input celsius, rsh;
        real celsius, rsh;
        begin
            xhigh = 1.0 + (-1.47e-3 - 5e-7 * rsh) * (celsius - 25.0) + 2.7e-6 * (celsius - 25.0) * (celsius - 25.0);
        end
    endfunction

    // n+ diffusion against 27 C, since ngspice reads the card's tref of 30 C as its own tnom of 27 C
    analog function real ndiff;
        input celsius;
        real celsius;
        begin
            ndiff = 1.0 + 1.422e-3 * (celsius - 27.0) + 6.569e-7 * (celsius - 27.0) * (celsius - 27.0);
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        kelvin = $temperature;
        delta = kelvin - (tnom + `P_CELSIUS0);

        // REFERENCE CURRENT
        rfactor = (1.0 - nshare) * xhigh(kelvin - `P_CELSIUS0, rsh) / xhigh(tnom, rsh)
                  + nshare * ndiff(kelvin - `P_CELSIUS0) / ndiff(tnom);
        x = ln(kelvin / (tnom + `P_CELSIUS0));
        iunit = iu0 * exp(iu_a * x + iu_b * x * x + (iu_sv + iu_sx * x + iu_sx2 * x * x) * (vdd - vnom)) / rfactor;

        // CODE
        b0 = w0 * bit(V(CODE0, VSS), vdd);
        b1 = w1 * bit(V(CODE1, VSS), vdd);
        b2 = w2 * bit(V(CODE2, VSS), vdd);
        b3 = w3 * bit(V(CODE3, VSS), vdd);
        b4 = w4 * bit(V(CODE4, VSS), vdd);
        b5 = w5 * bit(V(CODE5, VSS), vdd);
        b6 = w6 * bit(V(CODE6, VSS), vdd);
        weight = wbase + b0 + b1 + b2 + b3 + b4 + b5 + b6;
        lambda = lam0 + lam1 * delta + lam2 * delta * delta;

        // STACK
        // The units' current depends on the stack top through their drains,
        // so the two are solved together by a few substitutions.
        istack = iunit * weight;
        v3 = 0.0;
        for (k = 0; k <= loops; k = k + 1) begin
            if (k > 0)
                istack = leg(iunit * wbase, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                             sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b0, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b1, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b2, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b3, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b4, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b5, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0)
                         + leg(iunit * b6, v3, vdd, kelvin, lambda, lamv, lame, vsd0, vsd_edge, vedge,
                               sw_v0, sw_kt, sw_b, sw_s, sw_is, sw_mexp, vnom, tnom + `P_CELSIUS0);
            v1 = device(0.0, istack, kelvin, vt01, kt1, ktq1, n01, n11, ntc1, is1, mexp1, tnom + `P_CELSIUS0);
            v2 = device(v1, istack, kelvin, vt02, kt2, ktq2, n02, n12, ntc2, is2, mexp2, tnom + `P_CELSIUS0);
            v3 = device(v2, istack, kelvin, vt03, kt3, ktq3, n03, n13, ntc3, is3, mexp3, tnom + `P_CELSIUS0);
        end

        // WAKE-UP LAG
        // The stack node is a 1 ohm resistor to the DC stack top with tau
        // farads across it, so it falls to zero in power-down and comes back
        // as a first-order lag when PD falls. At DC it is v3 exactly.
        down = bit(V(PD, VSS), vdd);
        I(stack, VSS) <+ V(stack, VSS) - (1.0 - down) * v3;
        I(stack, VSS) <+ ddt(tau * V(stack, VSS));

        // BUFFER
        x = v3 - vmid;
        s = vdd - vnom;
        offset = os0 + os_x * x + os_x2 * x * x + os_x3 * x * x * x + os_t * delta + os_t2 * delta * delta
                 + os_xt * x * delta + (os_s + os_xs * x + os_x2s * x * x + os_x3s * x * x * x + os_ts * delta
                    + os_t2s * delta * delta + os_xts * x * delta) * s
                 + os_s2 * s * s;
        V(vbuf, VSS) <+ V(stack, VSS) + offset;

        // SWITCH
        // Closed on SAMPLE only while the macro runs, as the macro's gate does.
        closed = bit(V(SAMPLE, VSS), vdd) * (1.0 - down);
        I(vbuf, OUT) <+ V(vbuf, OUT) * (closed / ron + (1.0 - closed) * goff);

        // SUPPLY
        iquiet = iunit * (q0 + q_t * delta + q_s * (vdd - vnom));
        I(VDD, VSS) <+ (1.0 - down) * (istack + iquiet) + down * ipd;
    end
endmodule
