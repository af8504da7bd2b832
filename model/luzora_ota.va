// =============================================================================
// luzora_ota.va -- Luzora integrator amplifier, hybrid cascode network
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module luzora_ota(inp, inn, outp, outn, vocm, vdd, vss, zero,
                  trim5, trim4, trim3, trim2, trim1, trim0);

    inout inp, inn, outp, outn, vocm, vdd, vss, zero;
    inout trim5, trim4, trim3, trim2, trim1, trim0;
    electrical inp, inn, outp, outn, vocm, vdd, vss, zero;
    electrical trim5, trim4, trim3, trim2, trim1, trim0;

    // folding nodes N1, cascode sources N3, class-AB gates N2, one per side,
    // the active mirror of each output, and the pair's tail
    electrical n1a, n1b, n2a, n2b, n3a, n3b, ma, mb, tail;

    // ------------------------------------------------------------------------
    // Fig. 2 network, one side
    // ------------------------------------------------------------------------
    parameter real gm1 = 266e-6  from (0:inf);   // input device
    parameter real gm2 = 400e-6  from (0:inf);   // NMOS cascode, gm + gmbs
    parameter real gm3 = 500e-6  from (0:inf);   // PMOS cascode, gm + gmbs
    parameter real gm4 = 150e-6  from (0:inf);   // NMOS output through the mirror
    parameter real gm5 = 300e-6  from (0:inf);   // PMOS output
    parameter real c1  = 0.2e-12 from (0:inf);   // N1 to ground
    parameter real c2  = 1.2e-12 from (0:inf);   // N2 to ground
    parameter real c3  = 0.2e-12 from (0:inf);   // N3 to ground
    parameter real ca  = 1.0e-12 from (0:inf);   // output to N1
    parameter real cs  = 1.5e-12 from (0:inf);   // output to N3
    parameter real co  = 0.4e-12 from [0:inf);   // output to ground in the macro
    parameter real cin = 60e-15  from [0:inf);   // input to ground

    // conductances to ground, and across the cascodes
    parameter real g1   = 25e-6 from [0:inf);
    parameter real g2   = 0.0   from [0:inf);
    parameter real g3   = 10e-6 from [0:inf);
    parameter real gds2 = 6e-6  from [0:inf);
    parameter real gds3 = 4e-6  from [0:inf);
    parameter real go   = 3e-6  from [0:inf);

    // The mirror carries the gm4 share from the opposite N2 with one pole.
    parameter real mirror_pole = 1e9 from (0:inf);   // rad/s

    // ------------------------------------------------------------------------
    // Large signal
    // ------------------------------------------------------------------------
    // quiescent currents, one side; islew is half the tail current
    parameter real islew = 20e-6 from (0:inf);
    parameter real i2    = 35e-6 from (0:inf);
    parameter real i3    = 35e-6 from (0:inf);
    parameter real i4    = 9e-6  from (0:inf);
    parameter real i5    = 18e-6 from (0:inf);

    // slope factor of the pair, and its tail node
    parameter real n1    = 1.3     from [1:inf);
    parameter real ctail = 0.1e-12 from [0:inf);
    parameter real gtail = 0.1e-6  from (0:inf);

    // saturation voltages of the output devices, which set how close to
    // either rail the outputs can be driven
    parameter real vdsat5 = 0.1 from (0:inf);
    parameter real vdsat4 = 0.1 from (0:inf);

    // N2 swing to the cascodes' triode edges, with a stiff clamp past them
    parameter real n2_up   = 0.3  from (0:inf);
    parameter real n2_down = 0.3  from (0:inf);
    parameter real gclamp  = 1e-3 from (0:inf);
    parameter real vknee   = 0.01 from (0:inf);

    // ------------------------------------------------------------------------
    // Offset, trim, CMFB and calibration shorts
    // ------------------------------------------------------------------------
    parameter real vos       = 0.0;                   // input offset, volts
    parameter real trim_step = 0.6e-3 from [0:inf);   // input-referred, one code
    parameter real trim_mid  = 31.5;                  // code of zero trim current
    parameter real gcmfb     = 60e-6  from [0:inf);   // into each N3, per volt of output CM
    parameter real gzero     = 1e-3   from (0:inf);   // output and N2 shorts

    real vt, vlogic, code, vd, sz, vcm_err;
    real u1, u2, u3;
    real ipa, ipb, i2a, i2b, i3a, i3b, i5a, i5b, i4a, i4b;

    // ------------------------------------------------------------------------
    // EKV law
    // ------------------------------------------------------------------------
    // exp(x), continued as its tangent past x = 2. Past about seven times
    // their quiescent current the output devices leave weak inversion, and an
    // output held at a rail in open loop must not ask for milliamps.
    analog function real capexp;
        input x;
        real x;
        capexp = (x < 2.0) ? exp(x) : exp(2.0) * (x - 1.0);
    endfunction

    analog function real softplus;
        input x, scale;
        real x, scale;
        softplus = (x > 20.0 * scale) ? x : scale * ln(1.0 + exp(x / scale));
    endfunction

    // Inversion variable u of a device whose gm/ID, times n kT/q, is g:
    // g = (1 - exp(-q)) / q with q = ln(1 + exp(u)), solved by Newton's method.
    analog function real inversion;
        input g;
        real g, q, f, slope;
        integer step;
        begin
            q = (g < 0.999) ? 2.0 * (1.0 - g) / g : 1e-3;
            for (step = 0; step < 40; step = step + 1) begin
                f = 1.0 - exp(-q) - g * q;
                slope = exp(-q) - g;
                if (slope < 0.0)
                    q = max(q - f / slope, 1e-6);
            end
            inversion = ln(exp(q) - 1.0);
        end
    endfunction

    // Drain current over its operating-point value, for a gate (or, with the
    // sign turned, a source) that moves by v against the source.
    analog function real ekv;
        input v, u, nut;
        real v, u, nut, now, rest;
        begin
            now  = softplus(u - v / (2.0 * nut), 1.0);
            rest = softplus(u, 1.0);
            ekv  = now * now / (rest * rest);
        end
    endfunction

    analog begin

        vt = $vt($temperature);

        // Operating points. A cascode is driven at its source, where its
        // transconductance gm + gmbs is n gm, so its slope factor is one.
        u1 = inversion(min(gm1 * n1 * vt / islew, 0.999));
        u2 = inversion(min(gm2 * vt / i2, 0.999));
        u3 = inversion(min(gm3 * vt / i3, 0.999));

        // Logic levels are read against the supply. The floor keeps the first
        // Newton steps, which start with vdd at zero, away from a division by zero.
        vlogic = max(V(vdd, vss), 0.1);

        // trim code, offset referred to the input
        code = (32.0 * V(trim5, vss) + 16.0 * V(trim4, vss) + 8.0 * V(trim3, vss)
              + 4.0 * V(trim2, vss) + 2.0 * V(trim1, vss) + V(trim0, vss)) / vlogic;
        vd = V(inp, inn) + vos - trim_step * (code - trim_mid);

        // inputs
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // Input pair. The tail settles where both devices together carry the
        // tail current, which sets the slew limit.
        ipa = islew * ekv(0.5 * vd - V(tail), u1, n1 * vt);
        ipb = islew * ekv(-0.5 * vd - V(tail), u1, n1 * vt);
        // The tail node is held against the input common mode, so the tail's
        // own capacitance takes its current when that common mode moves.
        I(tail) <+ ipa + ipb - 2.0 * islew + gtail * V(tail)
                   + ctail * ddt(V(tail) + 0.5 * (V(inp, vss) + V(inn, vss)));

        // cascode currents, M2 from N2 into N1 and M3 from N3 into N2
        i2a = i2 * (ekv(V(n1a), u2, vt) - 1.0) + gds2 * V(n2a, n1a);
        i2b = i2 * (ekv(V(n1b), u2, vt) - 1.0) + gds2 * V(n2b, n1b);
        i3a = i3 * (ekv(-V(n3a), u3, vt) - 1.0) + gds3 * V(n3a, n2a);
        i3b = i3 * (ekv(-V(n3b), u3, vt) - 1.0) + gds3 * V(n3b, n2b);

        // N1: pair, sinks and Ca, into the NMOS cascode
        I(n1a) <+ c1 * ddt(V(n1a)) + g1 * V(n1a) - (ipa - islew) - i2a;
        I(n1b) <+ c1 * ddt(V(n1b)) + g1 * V(n1b) - (ipb - islew) - i2b;
        I(n1a, outp) <+ ca * ddt(V(n1a, outp));
        I(n1b, outn) <+ ca * ddt(V(n1b, outn));

        // N3: PMOS sources and Cs, into the PMOS cascode
        I(n3a) <+ c3 * ddt(V(n3a)) + g3 * V(n3a) + i3a;
        I(n3b) <+ c3 * ddt(V(n3b)) + g3 * V(n3b) + i3b;
        I(n3a, outp) <+ cs * ddt(V(n3a, outp));
        I(n3b, outn) <+ cs * ddt(V(n3b, outn));

        // N2: both cascode drains, and the triode edges
        I(n2a) <+ c2 * ddt(V(n2a)) + g2 * V(n2a) + i2a - i3a;
        I(n2b) <+ c2 * ddt(V(n2b)) + g2 * V(n2b) + i2b - i3b;
        I(n2a) <+ gclamp * (softplus(V(n2a) - n2_up, vknee) - softplus(-n2_down - V(n2a), vknee));
        I(n2b) <+ gclamp * (softplus(V(n2b) - n2_up, vknee) - softplus(-n2_down - V(n2b), vknee));

        // mirror of outp follows N2b, that of outn follows N2a; scaled by 1 uS
        I(ma) <+ 1e-6 * (ddt(V(ma)) / mirror_pole + V(ma) - V(n2b));
        I(mb) <+ 1e-6 * (ddt(V(mb)) / mirror_pole + V(mb) - V(n2a));

        // Class-AB outputs. M5 is driven by its own N2 and M4 by the mirror
        // of the other, each exponentially at its own gm/ID (the EKV law gave
        // a smaller overshoot than the transistors); the fixed sink M8
        // balances them. Each device gives out as its output nears the
        // rail that it pulls to, so the open-loop outputs stay between them.
        i5a = i5 * capexp(-gm5 * V(n2a) / i5) * tanh(V(vdd, outp) / vdsat5);
        i5b = i5 * capexp(-gm5 * V(n2b) / i5) * tanh(V(vdd, outn) / vdsat5);
        i4a = (i4 * capexp(-gm4 * V(ma) / i4) + i5 - i4) * tanh(V(outp, vss) / vdsat4);
        i4b = (i4 * capexp(-gm4 * V(mb) / i4) + i5 - i4) * tanh(V(outn, vss) / vdsat4);
        I(outp, vocm) <+ -i5a + i4a + go * V(outp, vocm);
        I(outn, vocm) <+ -i5b + i4b + go * V(outn, vocm);
        I(outp, vss) <+ co * ddt(V(outp, vss));
        I(outn, vss) <+ co * ddt(V(outn, vss));

        // The sense capacitors follow the output common mode at once, so the
        // switched-capacitor CMFB acts as a transconductance into N3. Its
        // refresh only restores the DC level, which the model keeps at vocm.
        vcm_err = 0.5 * (V(outp, vocm) + V(outn, vocm));
        I(n3a) <+ -gcmfb * vcm_err;
        I(n3b) <+ -gcmfb * vcm_err;

        // calibration shorts
        sz = V(zero, vss) / vlogic;
        I(n2a, n2b)   <+ gzero * sz * V(n2a, n2b);
        I(outp, outn) <+ gzero * sz * V(outp, outn);
    end

endmodule
