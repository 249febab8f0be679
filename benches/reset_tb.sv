`timescale 1ns / 1ps

module reset_tb;

    localparam real CLK_HALF_NS = 5.0;
    localparam real REF_HALF_NS = 1.0e9 / 32768.0 / 2.0;

    logic clk = 1'b0;
    logic ref_clk = 1'bx;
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

    always #(CLK_HALF_NS) clk = ~clk;

    // reference, unknown until it starts at a phase unrelated to clk
    initial begin
        #77.7 ref_clk = 1'b0;
        forever #(REF_HALF_NS) ref_clk = ~ref_clk;
    end

    // unknown output bits, on both clk edges from the first assertion on
    logic checking = 1'b0;
    integer unknowns = 0;
    integer samples = 0;

    task automatic sample;
        integer i;
        begin
            for (i = 0; i < 5; i = i + 1)
                if (trim[i] !== 1'b0 && trim[i] !== 1'b1)
                    unknowns = unknowns + 1;
            if (done !== 1'b0 && done !== 1'b1)
                unknowns = unknowns + 1;
            samples = samples + 1;
        end
    endtask

    always @(clk)
        if (checking)
            #1 sample;

    task automatic run_to_done;
        fork
            wait (done === 1'b1);
            #(40 * REF_HALF_NS);
        join_any
        disable fork;
        #(4 * REF_HALF_NS);
    endtask

    // Every assertion and release falls between clk edges, and the second
    // and third assertions cut a search in progress.
    initial begin
        #53.3 rst_n = 1'b0;
        checking = 1'b1;
        #950.1 rst_n = 1'b1;
        run_to_done;
        $display("first search done = %b at %.1f us, trim = %0d", done, $realtime / 1.0e3, trim);

        #3.3 rst_n = 1'b0;
        #0.1 sample;
        #52.6 rst_n = 1'b1;
        #(6 * REF_HALF_NS);

        #7.1 rst_n = 1'b0;
        #0.1 sample;
        #(2 * REF_HALF_NS + 41.9) rst_n = 1'b1;
        run_to_done;

        $display("reset test finished after %0d samples, done = %b", samples, done);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
