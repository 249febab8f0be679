`timescale 1ns / 1ps

module search_tb;

    localparam real REF_HALF_NS = 1.0e9 / 32768.0 / 2.0;
    localparam real TARGET_MHZ = 100.0;
    localparam real RESOLUTION_MHZ = TARGET_MHZ * 32768.0 / 1.0e8;
    localparam integer TIMEOUT_PERIODS = 20;

    logic clk = 1'b0;
    logic ref_clk = 1'b0;
    logic rst_n = 1'bx;
    logic [4:0] trim;
    logic done;

    osc_trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .ref_clk(ref_clk),
        .trim(trim),
        .done(done)
    );

    // behavioural oscillator: period = fastest + step * (31 - code)
    real fastest_ns = 7.48;
    real step_ns = 0.163;
    real bump_ns = 0.0;
    integer bump_code = -1;

    function automatic real period_ns(input integer code);
        period_ns = fastest_ns + step_ns * (31 - code) + (code == bump_code ? bump_ns : 0.0);
    endfunction

    function automatic real freq_mhz(input integer code);
        freq_mhz = 1.0e3 / period_ns(code);
    endfunction

    always begin
        if ($isunknown(trim))
            #(period_ns(16) / 2.0) clk = ~clk;
        else
            #(period_ns(trim) / 2.0) clk = ~clk;
    end

    // reference, started at a phase unrelated to clk
    initial begin
        #1234.567;
        forever #(REF_HALF_NS) ref_clk = ~ref_clk;
    end

    integer failures = 0;

    function automatic real distance_mhz(input integer code);
        real value;
        value = freq_mhz(code) - TARGET_MHZ;
        distance_mhz = value < 0.0 ? -value : value;
    endfunction

    task automatic run_case(input string name, input real fastest, input real step,
                            input integer bumped, input real bump);
        integer best, code, periods;
        real error_pct;
        begin
            fastest_ns = fastest;
            step_ns = step;
            bump_code = bumped;
            bump_ns = bump;

            best = 0;
            for (code = 1; code < 32; code = code + 1)
                if (distance_mhz(code) < distance_mhz(best))
                    best = code;

            rst_n = 1'b0;
            #(0.3 * period_ns(16));
            if (trim !== 5'd16 || done !== 1'b0) begin
                $display("reset %s: trim = %b done = %b", name, trim, done);
                failures = failures + 1;
            end
            #(3.4 * period_ns(16));
            @(negedge clk) rst_n = 1'b1;

            periods = 0;
            while (!done && periods < TIMEOUT_PERIODS) begin
                @(posedge ref_clk);
                periods = periods + 1;
            end

            if (done !== 1'b1 || $isunknown(trim)) begin
                $display("case %s: no result after %0d reference periods", name, periods);
                failures = failures + 1;
            end else begin
                error_pct = 100.0 * distance_mhz(trim) / TARGET_MHZ;
                $display("case %s: code = %0d best = %0d freq_mhz = %.4f error_pct = %.4f periods = %0d",
                         name, trim, best, freq_mhz(trim), error_pct, periods);
                // a nearly equal neighbour may win by one count
                if (distance_mhz(trim) > distance_mhz(best) + 2.0 * RESOLUTION_MHZ)
                    failures = failures + 1;
            end
        end
    endtask

    initial begin
        run_case("typical", 7.48, 0.163, -1, 0.0);
        run_case("slow", 9.05, 0.198, -1, 0.0);
        run_case("fast", 6.24, 0.136, -1, 0.0);
        run_case("fast_edge", 5.0, 0.1, -1, 0.0);
        run_case("slow_edge", 11.0, 0.1, -1, 0.0);
        // code 16 runs slow, so the neighbour below the search result wins
        run_case("bumped", 7.392, 0.163, 16, 0.4);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
