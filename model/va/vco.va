// Behavioural ring oscillator
`include "constants.vams"
`include "disciplines.vams"

// The last three ports may be left off. Each then reads zero, which is the middle tracking code and no drift.
module ravspread_vco(vctrl, b0, b1, b2, b3, b4, en, bank_code, freq, phase, trk, dvdd, dtemp);
    input vctrl, b0, b1, b2, b3, b4, en, trk, dvdd, dtemp;
    output bank_code, freq, phase;
    electrical vctrl, b0, b1, b2, b3, b4, en, bank_code, freq, phase, trk, dvdd, dtemp, lagged;

    // Quadratic form: fcenter at vcenter on band bcenter, bank as relative capacitance per band step
    parameter real fcenter = 3.0e9;
    parameter real bcenter = 10;
    parameter real vcenter = 0.35;
    parameter real gain = 0.45;           // Kvco/f in 1/V
    parameter real curve = 0.0;           // quadratic term in 1/V^2
    parameter real bank = 0.0548;

    // Period form, used when p0 > 0: the period at vcenter as a cubic in the band code, and its relative
    // change with vctrl - vcenter, linear and square terms, each a quadratic in the band code
    parameter real p0 = 0.0;
    parameter real p1 = 0.0;
    parameter real p2 = 0.0;
    parameter real p3 = 0.0;
    parameter real g10 = 0.0;
    parameter real g11 = 0.0;
    parameter real g12 = 0.0;
    parameter real g20 = 0.0;
    parameter real g21 = 0.0;
    parameter real g22 = 0.0;

    parameter real band = -1;             // fixed band, or -1 to read b0..b4
    parameter real vhigh = 0.7;
    parameter real fnom = 3.0e9;          // reference of the freq and phase outputs
    parameter real settle = 50e-12;       // bank code settling time
    parameter real scale = 1e-12;

    // Tracking code, read as units from the middle code (trk in V): frequency at code 0 and at code 255 over
    // that at the middle code, and the ring-bias filter's time constant
    parameter real code_low = 1.0;
    parameter real code_high = 1.0;
    parameter real code_tau = 6e-6 from (0:inf);

    // Drift from the calibration point: supply change dvdd in V, temperature change dtemp read in C
    parameter real supply_coef = 0.0;     // 1/V
    parameter real temp_coef = 0.0;       // 1/C
    parameter real leak = 1e-12;          // holds an open input at zero

    real code, bit0, bit1, bit2, bit3, bit4, held, linear, square, dv, f, on, distance, factor, drift;

    analog begin
        // Read band bits
        if (band >= 0) begin
            bit0 = band - 2 * floor(band / 2);
            bit1 = floor(band / 2) - 2 * floor(band / 4);
            bit2 = floor(band / 4) - 2 * floor(band / 8);
            bit3 = floor(band / 8) - 2 * floor(band / 16);
            bit4 = floor(band / 16);
        end else begin
            bit0 = V(b0) / vhigh;
            bit1 = V(b1) / vhigh;
            bit2 = V(b2) / vhigh;
            bit3 = V(b3) / vhigh;
            bit4 = V(b4) / vhigh;
        end
        code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4;

        // Follow the band bits only while enabled
        // The bank code starts from its initial condition and holds it through the logic's reset, so a run
        // can start from a preset band.
        on = min(max(V(en) / vhigh, 0.0), 1.0);
        I(bank_code) <+ scale * ddt(V(bank_code));
        I(bank_code) <+ -scale * on * (code - V(bank_code)) / settle;

        // Tune band and control voltage
        dv = V(vctrl) - vcenter;
        held = max(V(bank_code), 0.0);
        if (p0 > 0) begin
            linear = g10 + g11*held + g12*held*held;
            square = g20 + g21*held + g22*held*held;
            f = 1 / ((p0 + p1*held + p2*held*held + p3*held*held*held) * max(1 + linear*dv + square*dv*dv, 0.05));
        end else
            f = fcenter * (1 + bank*bcenter) / (1 + bank*held) * (1 + gain*dv + curve*dv*dv);

        // Scale by the tracking code behind the bias filter, and by the drift
        I(trk) <+ leak * V(trk);
        I(dvdd) <+ leak * V(dvdd);
        I(dtemp) <+ leak * V(dtemp);
        I(lagged) <+ scale * ddt(V(lagged));
        I(lagged) <+ -scale * (V(trk) - V(lagged)) / code_tau;
        distance = V(lagged);
        if (distance < 0)
            factor = 1 + (1 - code_low) * distance / 128;
        else
            factor = 1 + (code_high - 1) * distance / 127;
        drift = 1 + supply_coef * V(dvdd) + temp_coef * V(dtemp);
        f = f * factor * drift;
        f = max(f, 0.05 * fnom);

        // Stop the ring while disabled
        // The legacy form runs whatever en reads, as the settling run ties en to a driven line.
        if (p0 > 0)
            f = f * on;

        // Report offset in MHz, integrate excess phase in cycles
        V(freq) <+ (f - fnom) * 1e-6;
        I(phase) <+ scale * ddt(V(phase));
        I(phase) <+ -scale * (f - fnom);
    end
endmodule
