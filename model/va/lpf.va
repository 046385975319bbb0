// Second-order loop filter with calibration force
`include "constants.vams"
`include "disciplines.vams"

module ravspread_lpf(vctrl, plate, force_en, force_sel0, force_sel1);
    inout vctrl, plate;
    input force_en, force_sel0, force_sel1;
    electrical vctrl, plate, force_en, force_sel0, force_sel1;

    parameter real r = 8.5e3;
    parameter real c1 = 32e-12;
    parameter real c2 = 2.4e-12;
    parameter real rscale = 1.0;
    parameter real cscale = 1.0;
    parameter real vdd = 0.7;
    parameter real vhigh = 0.7;
    parameter real rforce = 500;          // tap source, each of vctrl and C1's top plate

    real on, sel0, sel1, tap;

    analog begin
        I(vctrl, plate) <+ V(vctrl, plate) / (r * rscale);
        I(plate) <+ ddt(c1 * cscale * V(plate));
        I(vctrl) <+ ddt(c2 * cscale * V(vctrl));

        // Force both plates to the chosen ladder tap: 0 -> 0.36, 1 or 3 -> 0.50, 2 -> 0.64 of vdd
        on = min(max(V(force_en) / vhigh, 0.0), 1.0);
        sel0 = min(max(V(force_sel0) / vhigh, 0.0), 1.0);
        sel1 = min(max(V(force_sel1) / vhigh, 0.0), 1.0);
        tap = vdd * (0.36 + 0.14 * sel0 + 0.28 * sel1 * (1 - sel0));
        I(vctrl) <+ on * (V(vctrl) - tap) / rforce;
        I(plate) <+ on * (V(plate) - tap) / rforce;
    end
endmodule
