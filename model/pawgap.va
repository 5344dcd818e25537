// pawgap behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pawgap(vref, vdd, vss);
    inout vref, vdd, vss;
    electrical vref, vdd, vss;

    // reference temperature of the fit, C
    parameter real tref = 27.0;

    // npn: bandgap voltage, T ln T term, VBE of Q2 at i_r and tref, emission and its slope per K,
    // unit counts, and the area of each array against its units (1 unless mismatch is drawn)
    parameter real eg = 1.17 from (0.5:2.0);
    parameter real xti = 3.0;
    parameter real vbe_r = 0.65 from (0.2:1.2);
    parameter real i_r = 3e-6 from (0:inf);
    parameter real nf = 1.0 from (0.5:2.0);
    parameter real tnf = 0.0;
    parameter integer q1_units = 256 from [1:inf);
    parameter integer q2_units = 32 from [1:inf);
    parameter real q1_area = 1.0 from (0:inf);
    parameter real q2_area = 1.0 from (0:inf);

    // rhigh and rsil segments of R0, R1 and Rout at tref, ohm
    parameter real r0h = 57e3 from [0:inf);
    parameter real r0s = 0.6e3 from [0:inf);
    parameter real r1h = 290e3 from [0:inf);
    parameter real r1s = 52e3 from [0:inf);
    parameter real routh = 100e3 from [0:inf);
    parameter real routs = 18e3 from [0:inf);
    parameter real tc1h = -1.5e-3;
    parameter real tc2h = 5e-6;
    parameter real tc1s = 3e-3;
    parameter real tc2s = 0.0;

    // mirror ratio and its mismatch at tref, which scales as 1/T in weak inversion;
    // trim DAC: unit share of M1, its temperature terms, and unit count
    parameter real k = 3.0 from (0:inf);
    parameter real k_mismatch = 0.0 from (-0.5:0.5);
    parameter real unit = 0.0025 from [0:0.1);
    parameter real tcu = 0.0;
    parameter real tcu2 = 0.0;
    parameter integer trim_units = 31 from [1:inf);

    // clamp offset va - vb and trim step, V
    parameter real vos = 0.0;
    parameter real vstep = 0.04 from [0:inf);
    parameter real pstep = 0.3;

    // whole-core fit: output gain and VBE offset
    parameter real gain = 1.0 from (0:inf);
    parameter real dvbe = 0.0;

    // supply: relative line term per volt, and the edge below which the core stops
    parameter real line = 0.0;
    parameter real vdd_r = 3.3;
    parameter real vmin = 1.8;
    parameter real vwidth = 0.01 from (0:inf);

    // calibrated trim code
    (* type="instance" *) parameter integer code = 16 from [0:31];

    real temperature, reference, delta, vt, area;
    real fh, fs, r0, r1, rout;
    real emission, share, offset, vbe, dvbe_q, i1, i2, supply, i_m1, iout;
    integer pass;

    analog begin
        temperature = $temperature;
        reference = tref + `P_CELSIUS0;
        delta = temperature - reference;
        vt = `P_K * temperature / `P_Q;
        area = q1_units * q1_area / (q2_units * q2_area);

        // resistors as rhigh plus rsil
        fh = 1.0 + tc1h * delta + tc2h * delta * delta;
        fs = 1.0 + tc1s * delta + tc2s * delta * delta;
        r0 = r0h * fh + r0s * fs;
        r1 = r1h * fh + r1s * fs;
        rout = routh * fh + routs * fs;

        // clamp offset from the trim current through Rta
        share = unit * (1.0 + tcu * delta + tcu2 * delta * delta);
        offset = vos + vstep * pow(temperature / reference, pstep)
            * ln((1.0 + (trim_units / 2.0 + 0.5) * share) / (1.0 + code * share));

        // solve the branch current and dVBE together
        emission = nf + tnf * delta;
        i2 = i_r;
        dvbe_q = emission * vt * ln(3.0 * area);
        for (pass = 0; pass < 40; pass = pass + 1) begin
            vbe = eg + (vbe_r - eg) * temperature / reference
                - xti * vt * ln(temperature / reference)
                + emission * vt * ln(i2 / (i_r * q2_area)) + dvbe;
            i1 = (dvbe_q + offset) / r0;
            i2 = (vbe + offset) / r1 + i1;
            dvbe_q = 0.5 * dvbe_q + 0.5 * emission * vt * ln(area * i2 / i1);
        end

        // output current into Rout, with the supply term and the headroom edge
        supply = (1.0 + line * (V(vdd, vss) - vdd_r)) / (1.0 + limexp((vmin - V(vdd, vss)) / vwidth));
        i_m1 = i2 / (1.0 + trim_units * share);
        iout = gain * k * (1.0 + k_mismatch * reference / temperature) * i_m1 * supply;
        I(vref, vss) <+ V(vref, vss) / rout - iout;

        // core branches from the supply
        I(vdd, vss) <+ (2.0 + k + 2.0 * trim_units * share) * i_m1 * supply;
    end
endmodule
