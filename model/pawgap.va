// pawgap behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pawgap(vref, vdd, vss);
    inout vref, vdd, vss;
    electrical vref, vdd, vss;

    // reference temperature of the fit, C
    parameter real tref = 27.0;

    // npn: bandgap voltage, T ln T term, VBE of Q2 at i_r and tref, emission and its slope per K,
    // collector-substrate leakage of a unit at tref and its activation energy in eV,
    // unit counts, and the area of each array against its units (1 unless mismatch is drawn)
    parameter real eg = 0.9787 from (0.5:2.0);
    parameter real xti = 4.352;
    parameter real vbe_r = 0.6027 from (0.2:1.2);
    parameter real i_r = 3e-6 from (0:inf);
    parameter real nf = 1.0234 from (0.5:2.0);
    parameter real tnf = 1.70e-4;
    parameter real leak = 8.1e-14 from [0:inf);
    parameter real leak_energy = 0.66;
    parameter integer q1_units = 256 from [1:inf);
    parameter integer q2_units = 32 from [1:inf);
    parameter real q1_area = 1.0 from (0:inf);
    parameter real q2_area = 1.0 from (0:inf);

    // rhigh and rsil segments of R0, R1, Rout and one clamp-source resistor Rt at tref, ohm
    parameter real r0h = 72.45e3 from [0:inf);
    parameter real r0s = 0.798e3 from [0:inf);
    parameter real r1h = 323.2e3 from [0:inf);
    parameter real r1s = 70.00e3 from [0:inf);
    parameter real routh = 114.6e3 from [0:inf);
    parameter real routs = 24.81e3 from [0:inf);
    parameter real rth = 9.78e3 from [0:inf);
    parameter real rts = 4.47e3 from [0:inf);
    parameter real tc1h = -2.3e-3;
    parameter real tc2h = 2.1e-6;
    parameter real tc1s = 3.1e-3;
    parameter real tc2s = 0.3e-6;

    // mirror ratio and its mismatch at tref, which scales as 1/T in weak inversion;
    // trim DAC: unit share of M1, its temperature terms, and unit count
    parameter real k = 3.0 from (0:inf);
    parameter real k_mismatch = 0.0 from (-0.5:0.5);
    parameter real unit = 0.00304 from [0:0.1);
    parameter real tcu = -1.333e-3;
    parameter real tcu2 = 3.99e-6;
    parameter integer trim_units = 31 from [1:inf);

    // slope DAC into Q2: unit share of M1, its temperature terms, and the units of each bit
    parameter real us = 0.005451 from [0:0.1);
    parameter real tcus = -5.52e-4;
    parameter real tcus2 = 1.56e-6;
    parameter real slope_weight0 = 1.0 from [0:inf);
    parameter real slope_weight1 = 2.0 from [0:inf);
    parameter real slope_weight2 = 4.0 from [0:inf);
    parameter real slope_weight3 = 8.0 from [0:inf);
    parameter real slope_weight4 = 16.0 from [0:inf);
    parameter real slope_weight5 = 32.0 from [0:inf);

    // clamp offset va - vb at the middle code, V, and the trim step against one unit current in Rt
    parameter real vos = 0.026e-3;
    parameter real kstep = 1.004 from (0:inf);
    parameter real pstep = 0.0;

    // whole-core fit: output gain and VBE offset
    parameter real gain = 0.9964 from (0:inf);
    parameter real dvbe = 4.09e-3;

    // supply: relative line term per volt, and the edge below which the core stops
    parameter real line = 0.22e-3;
    parameter real vdd_r = 3.3;
    parameter real vmin = 1.8;
    parameter real vwidth = 0.01 from (0:inf);

    // calibrated trim code and fused slope code
    (* type="instance" *) parameter integer code = 16 from [0:31];
    (* type="instance" *) parameter integer slope = 32 from [0:63];

    real temperature, reference, delta, vt, area;
    real fh, fs, r0, r1, rout, rt;
    real emission, share, offset, vbe, dvbe_q, i1, i2, supply, i_m1, iout;
    real slope_share, slope_units, beta, q2_gain, unit_leak, q2;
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
        rt = rth * fh + rts * fs;

        // unit shares of the trim and slope DACs
        share = unit * (1.0 + tcu * delta + tcu2 * delta * delta);
        slope_share = us * (1.0 + tcus * delta + tcus2 * delta * delta);
        slope_units = (slope % 2) * slope_weight0 + ((slope / 2) % 2) * slope_weight1
            + ((slope / 4) % 2) * slope_weight2 + ((slope / 8) % 2) * slope_weight3
            + ((slope / 16) % 2) * slope_weight4 + ((slope / 32) % 2) * slope_weight5;
        beta = slope_units * slope_share;

        // Q2 carries I2 and the slope current beta I(M1), with I(M1) = I2 / (1 + 31 u)
        q2_gain = 1.0 + beta / (1.0 + trim_units * share);

        // leakage of one npn unit, which bypasses both junctions
        unit_leak = leak * exp(leak_energy / `P_K * `P_Q * (1.0 / reference - 1.0 / temperature));

        // solve the branch current, the clamp offset and dVBE together
        emission = nf + tnf * delta;
        i2 = i_r;
        dvbe_q = emission * vt * ln(3.0 * area * q2_gain);
        for (pass = 0; pass < 40; pass = pass + 1) begin
            i_m1 = i2 / (1.0 + trim_units * share);
            offset = vos + kstep * pow(temperature / reference, pstep) * share * i_m1 * rt
                * (trim_units / 2.0 + 0.5 - code);
            q2 = q2_gain * i2 - q2_units * unit_leak;
            vbe = eg + (vbe_r - eg) * temperature / reference
                - xti * vt * ln(temperature / reference)
                + emission * vt * ln(q2 / (i_r * q2_area)) + dvbe;
            i1 = (dvbe_q + offset) / r0;
            i2 = (vbe + offset) / r1 + i1;
            q2 = q2_gain * i2 - q2_units * unit_leak;
            dvbe_q = 0.5 * dvbe_q + 0.5 * emission * vt * ln(area * q2 / (i1 - q1_units * unit_leak));
        end

        // output current into Rout, with the supply term and the headroom edge
        supply = (1.0 + line * (V(vdd, vss) - vdd_r)) / (1.0 + limexp((vmin - V(vdd, vss)) / vwidth));
        i_m1 = i2 / (1.0 + trim_units * share);
        iout = gain * k * (1.0 + k_mismatch * reference / temperature) * i_m1 * supply;
        I(vref, vss) <+ V(vref, vss) / rout - iout;

        // core branches and the slope DAC from the supply
        I(vdd, vss) <+ (2.0 + k + 2.0 * trim_units * share + beta) * i_m1 * supply;
    end
endmodule
