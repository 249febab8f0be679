`include "disciplines.vams"
`include "constants.vams"

module osc_top(vdd, vss, en, pd, trim4, trim3, trim2, trim1, trim0, clk);
    inout vdd, vss, en, pd, trim4, trim3, trim2, trim1, trim0, clk;
    electrical vdd, vss, en, pd, trim4, trim3, trim2, trim1, trim0, clk;
    electrical phase, start, count;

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

    // wake from power-down: bias and V-to-I start, then the count of internal cycles
    parameter real tstart = 35e-9 from (0:inf);
    parameter integer wake_count = 32 from [1:inf);

    real half, supply, b0, b1, b2, b3, b4, c, f, enabled, cycle, rate;
    real down, powered, ready, released, run, off;

    analog begin
        supply = V(vdd, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / vsoft));
        down = 0.5 * (1 + tanh((V(pd, vss) - 0.5 * supply) / vsoft));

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

        // wake state
        // start runs from 0 to 1 over tstart once off falls, and stops at 1.1. count follows the
        // phase from the wake on and stops at the rising edge after the count, wake_count + 0.5.
        // ready (ready_a) is set in the middle of the last counted high phase, where run does not
        // act on the phase; set at the rising edge, it met the low phase's fall-back and held the
        // phase there. clk is let through from the middle of the next low phase, so its first
        // edge is the rising edge after the count and a whole high phase follows.
        powered = 0.5 * (1 + tanh((V(start) - 1) / 0.002));
        ready = 0.5 * (1 + tanh((V(count) - wake_count + 0.25) / 0.01));
        released = 0.5 * (1 + tanh((V(count) - wake_count - 0.25) / 0.01));

        // pd acts as en low, and the count holds the run bit set until ready
        run = (1 - down) * (1 - (1 - enabled) * ready);

        // With run low, a high phase runs on to its end, as ramp A does, and a low phase falls
        // back to the cycle's start, as ramp B is held in reset. The analog blocks are off from
        // then on while pd is high.
        cycle = V(phase) - floor(V(phase));
        if (cycle > 0.5) begin
            rate = f;
            off = 0;
        end else begin
            rate = run * powered * f - (1 - run) * cycle / thold;
            off = down;
        end

        // phase in cycles, start and count, each integrated through its own branch
        // analysis("static") reads false at the operating point with OpenVAF and ngspice, so
        // the operating point is told by time zero. There the phase is held at the cycle start,
        // since Newton steps through en high or a high phase make the phase equation singular,
        // and the wake is done with pd low and not begun with pd high.
        I(phase) <+ ddt(V(phase)) * 1e-9;
        I(start) <+ ddt(V(start)) * 1e-9;
        I(count) <+ ddt(V(count)) * 1e-9;
        if ($abstime > 0) begin
            I(phase) <+ -rate * 1e-9;
            I(start) <+ off * V(start) * 1e-9 / thold;
            I(count) <+ off * V(count) * 1e-9 / thold;
            if (V(start) < 1.1)
                I(start) <+ -(1 - off) * 1e-9 / tstart;
            if (V(count) < wake_count + 0.5)
                I(count) <+ -(1 - off) * max(rate, 0) * 1e-9;
        end else begin
            I(phase) <+ V(phase) * 1e-9 / thold;
            I(start) <+ (V(start) - 1.1 * (1 - down)) * 1e-9 / thold;
            I(count) <+ (V(count) - (wake_count + 0.5) * (1 - down)) * 1e-9 / thold;
        end

        // low for the first half cycle, so the first rise comes one half period after en
        I(clk, vss) <+ (V(clk, vss) - released * supply
            * 0.5 * (1 + tanh(sharpness * (-sin(2 * `M_PI * V(phase)) - skew)))) / rout;
    end
endmodule
