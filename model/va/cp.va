// Behavioural detector and charge pump
`include "constants.vams"
`include "disciplines.vams"

module ravspread_cp(error, vctrl, c0, c1, c2, en);
    input error, c0, c1, c2, en;
    inout vctrl;
    electrical error, vctrl, c0, c1, c2, en, average;

    parameter real fref = 250e6;
    parameter real unit = 3.44e-6;
    parameter real code = -1;             // fixed trim code, or -1 to read c0..c2 and en
    parameter real mismatch = 0.0;        // (up - down) / nominal, when no measured currents are given
    parameter real vhigh = 0.7;
    parameter real vdd = 0.7;
    parameter real margin = 0.12;         // current falls off this close to a rail
    parameter real knee = 0.02;
    parameter real soft = 0.005;          // rounding of the +-1 cycle limit

    // Measured currents per code at vmid, used when iup0 > 0, and their relative change with vctrl - vmid
    parameter real iup0 = -1, iup1 = -1, iup2 = -1, iup3 = -1, iup4 = -1, iup5 = -1, iup6 = -1, iup7 = -1;
    parameter real idn0 = -1, idn1 = -1, idn2 = -1, idn3 = -1, idn4 = -1, idn5 = -1, idn6 = -1, idn7 = -1;
    parameter real vmid = 0.35;
    parameter real up1 = 0.0, up2 = 0.0, dn1 = 0.0, dn2 = 0.0;

    // Detector pulses at zero phase error, each up and down, in seconds
    parameter real pulse_up = 0.0;
    parameter real pulse_dn = 0.0;

    real trim, enable, clipped, up, down, icp, room_up, room_down, iup, idn, dv;

    // Weight of code k at a trim value between codes
    analog function real near;
        input x, k;
        real x, k;
        begin
            near = max(1 - abs(x - k), 0.0);
        end
    endfunction

    analog begin
        // Read trim and enable
        if (code >= 0) begin
            trim = code;
            enable = 1;
        end else begin
            trim = (V(c0) + 2*V(c1) + 4*V(c2)) / vhigh;
            enable = V(en) / vhigh;
        end
        trim = min(max(trim, 0.0), 7.0);
        enable = min(max(enable, 0.0), 1.0);

        // Choose the source and sink currents
        if (iup0 > 0) begin
            dv = V(vctrl) - vmid;
            iup = near(trim, 0)*iup0 + near(trim, 1)*iup1 + near(trim, 2)*iup2 + near(trim, 3)*iup3
                + near(trim, 4)*iup4 + near(trim, 5)*iup5 + near(trim, 6)*iup6 + near(trim, 7)*iup7;
            idn = near(trim, 0)*idn0 + near(trim, 1)*idn1 + near(trim, 2)*idn2 + near(trim, 3)*idn3
                + near(trim, 4)*idn4 + near(trim, 5)*idn5 + near(trim, 6)*idn6 + near(trim, 7)*idn7;
            iup = iup * (1 + up1*dv + up2*dv*dv) * enable;
            idn = idn * (1 + dn1*dv + dn2*dv*dv) * enable;
        end else begin
            icp = (4 + trim) * unit * enable;
            iup = icp * (1 + 0.5*mismatch);
            idn = icp * (1 - 0.5*mismatch);
        end

        // Limit the error to one reference cycle
        clipped = 0.5 * (sqrt((V(error) + 1)**2 + soft**2) - sqrt((V(error) - 1)**2 + soft**2));

        // Average over a reference cycle, as a lag of half a cycle
        I(average) <+ ddt(V(average)) * 0.5 / fref * 1e-6;
        I(average) <+ (V(average) - clipped) * 1e-6;

        // Split into up and down, each with its reset pulse
        up = 0.5 * (V(average) + sqrt(V(average)**2 + 1e-8)) + pulse_up * fref;
        down = up - V(average) - pulse_up * fref + pulse_dn * fref;

        // Lose current near the rails
        room_up = 0.5 * (1 + tanh((vdd - margin - V(vctrl)) / knee));
        room_down = 0.5 * (1 + tanh((V(vctrl) - margin) / knee));

        I(vctrl) <+ -(iup * up * room_up - idn * down * room_down);
    end
endmodule
