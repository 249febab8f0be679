`timescale 1ns / 1ps

// d_cosim maps ports by position, so the logic sees one vector each way
module osc_trim_cosim (
    input  logic [2:0] sense,  // clk, ref_clk, rst_n
    output logic [5:0] drive   // done, trim4 .. trim0
);

    osc_trim search (
        .clk    (sense[2]),
        .ref_clk(sense[1]),
        .rst_n  (sense[0]),
        .trim   (drive[4:0]),
        .done   (drive[5])
    );

endmodule
