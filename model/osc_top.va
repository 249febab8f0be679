`include "disciplines.vams"
`include "constants.vams"

module osc_top(vdd, vss, en, trim4, trim3, trim2, trim1, trim0, clk);
    inout vdd, vss, en, trim4, trim3, trim2, trim1, trim0, clk;
    electrical vdd, vss, en, trim4, trim3, trim2, trim1, trim0, clk;
    electrical phase;

    // V-to-I resistor and replica voltage
    parameter real r = 6.3e3 from (0:inf);
    parameter real vrep = 0.646 from (0:inf);

    // comparator trip point and ramp start
    parameter real vtrip = 0.646 from (0:inf);
    parameter real v0 = 0.0 from [0:inf);

    // ramp capacitance at code 31, and what each trim bit adds when it is cleared
    parameter real cfix = 250e-15 from (0:inf);
    parameter real cbit0 = 8e-15 from [0:inf);
    parameter real cbit1 = 16e-15 from [0:inf);
    parameter real cbit2 = 32e-15 from [0:inf);
    parameter real cbit3 = 64e-15 from [0:inf);
    parameter real cbit4 = 128e-15 from [0:inf);

    // comparator, latch, driver and release delay
    parameter real td = 0.59e-9 from [0:inf);

    // pin behaviour
    parameter real vsoft = 0.02 from (0:inf);
    parameter real sharpness = 40 from (0:inf);
    parameter real skew = 0.05 from [0:1);
    parameter real rout = 100 from (0:inf);
    parameter real thold = 1e-9 from (0:inf);

    real half, supply, b0, b1, b2, b3, b4, c, f, enabled, cycle, rate;

    analog begin
        supply = V(vdd, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / vsoft));

        // a set bit opens its switch and removes its units
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * supply) / vsoft));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * supply) / vsoft));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * supply) / vsoft));
        b3 = 0.5 * (1 + tanh((V(trim3, vss) - 0.5 * supply) / vsoft));
        b4 = 0.5 * (1 + tanh((V(trim4, vss) - 0.5 * supply) / vsoft));
        c = cfix + (1 - b0) * cbit0 + (1 - b1) * cbit1 + (1 - b2) * cbit2
            + (1 - b3) * cbit3 + (1 - b4) * cbit4;

        // half period: ramp from v0 to vtrip at vrep / r, then the loop delay
        half = r * c * (vtrip - v0) / vrep + td;
        f = 1 / (2 * half);

        // With en low, a high phase runs on to its end, as ramp A does, and a low
        // phase falls back to the cycle's start, as ramp B is held in reset.
        cycle = V(phase) - floor(V(phase));
        if (cycle > 0.5)
            rate = f;
        else
            rate = enabled * f - (1 - enabled) * cycle / thold;

        // phase in cycles, integrated through its own branch
        // analysis("static") reads false at the operating point with OpenVAF and ngspice, so
        // the operating point is told by time zero. There the phase is held at the cycle start,
        // since Newton steps through en high or a high phase make the phase equation singular.
        I(phase) <+ ddt(V(phase)) * 1e-9;
        if ($abstime > 0)
            I(phase) <+ -rate * 1e-9;
        else
            I(phase) <+ V(phase) * 1e-9 / thold;

        // low for the first half cycle, so the first rise comes one half period after en
        I(clk, vss) <+ (V(clk, vss)
            - supply * 0.5 * (1 + tanh(sharpness * (-sin(2 * `M_PI * V(phase)) - skew)))) / rout;
    end
endmodule
