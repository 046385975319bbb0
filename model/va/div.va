// Behavioural multi-modulus divider
`include "constants.vams"
`include "disciplines.vams"

module ravspread_div(freq, m0, m1, m2, m3, m4, frac, error, held, fbclk);
    input freq, m0, m1, m2, m3, m4, frac;
    output error, held, fbclk;
    electrical freq, m0, m1, m2, m3, m4, frac, error, held, fbclk, lag;

    parameter real fref = 250e6;
    parameter real fnom = 3.0e9;
    parameter real modulus = -1;          // fixed integer modulus, or -1 to read m0..m4
    parameter real vhigh = 0.7;
    parameter real sharpness = 30;        // edge of about 1/(2 pi sharpness fref)
    parameter real open = 0.03;           // sampling window, as shares of a divided cycle
    parameter real close = 0.2;
    parameter real track = 100;           // tracking rate per divided cycle inside the window
    parameter real wrap = 0;              // 1 holds error within +-limit, as a detector does
    parameter real limit = 1.0;           // detector range in reference cycles
    parameter real pull = 2e9;            // rate at which error returns inside the range, 1/s
    parameter real soft = 0.01;
    parameter real scale = 1e-12;

    real count, f, theta, elapsed, window, ratio, inside;

    analog begin
        // Read modulus bits
        if (modulus > 0)
            count = modulus;
        else
            count = (V(m0) + 2*V(m1) + 4*V(m2) + 8*V(m3) + 16*V(m4)) / vhigh;
        count = max(count + V(frac), 4.0);

        // Locate the divided phase within its cycle
        // With wrap on, the divided clock follows lag, which keeps every cycle, and error is the detector's
        // view of it, held within one reference cycle as a tri-state detector sees any larger error.
        f = fnom + 1e6 * V(freq);
        if (wrap > 0)
            theta = fref * $abstime - V(lag);
        else
            theta = fref * $abstime - V(error);
        elapsed = atan2(sin(`M_TWO_PI * theta), cos(`M_TWO_PI * theta)) / `M_TWO_PI;

        // Sample the modulus early in each cycle and hold it
        // The window is set by the divided phase, not by time, so every modulus acts for exactly one
        // cycle whichever time step the logic's update lands in.
        window = 0.25 * (1 + tanh((elapsed - open) / 0.008)) * (1 + tanh((close - elapsed) / 0.008));
        ratio = max(V(held), 4.0);
        I(held) <+ scale * ddt(V(held));
        I(held) <+ -scale * f / ratio * track * window * (count - V(held));

        // Integrate phase error in reference cycles, reference minus divided
        I(lag) <+ scale * ddt(V(lag));
        I(lag) <+ -scale * (fref - f / ratio);
        I(error) <+ scale * ddt(V(error));
        I(error) <+ -scale * (fref - f / ratio);
        if (wrap > 0) begin
            inside = 0.5 * (sqrt((V(error) + limit)**2 + soft**2) - sqrt((V(error) - limit)**2 + soft**2));
            I(error) <+ scale * pull * (V(error) - inside);
        end

        // Shape the divided clock from its phase
        V(fbclk) <+ 0.5 * vhigh * (1 + tanh(sharpness * sin(`M_TWO_PI * theta)));
    end
endmodule
