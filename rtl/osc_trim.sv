`timescale 1ns / 1ps

module osc_trim #(
    parameter integer CLK_HZ = 100_000_000,
    parameter integer REF_HZ = 32_768,
    // one reference period already resolves 0.033 %, a twentieth of half a trim step
    parameter integer WINDOW = 1,
    parameter integer TARGET = (WINDOW * CLK_HZ + REF_HZ / 2) / REF_HZ
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref_clk,
    output logic [4:0] trim,
    output logic       done
);

    localparam integer WIDTH = $clog2(2 * TARGET + 1);
    localparam logic [WIDTH-1:0] GOAL = TARGET;
    localparam logic [WIDTH-1:0] FULL = {WIDTH{1'b1}};
    localparam integer PERIOD_BITS = $clog2(WINDOW + 1);
    localparam logic [PERIOD_BITS-1:0] LAST_PERIOD = WINDOW - 1;

    typedef enum logic [1:0] {
        SETTLE,
        MEASURE,
        FINISHED
    } stage_t;

    // reset synchroniser
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // reference synchroniser and edge detect
    // The chain resets high, so that a reference already high at release
    // is not taken for a rising edge in the middle of its period.
    logic ref_meta, ref_sync, ref_last, ref_edge;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_meta <= 1'b1;
            ref_sync <= 1'b1;
            ref_last <= 1'b1;
        end else begin
            ref_meta <= ref_clk;
            ref_sync <= ref_meta;
            ref_last <= ref_sync;
        end
    end

    assign ref_edge = ref_sync & ~ref_last;

    // window count
    logic [WIDTH-1:0] count;
    logic [PERIOD_BITS-1:0] periods;
    logic window_end;

    assign window_end = ref_edge && periods == LAST_PERIOD;

    // search state, steps 0 to 4 deciding bits 4 to 0 and steps 5 and 6
    // measuring the neighbours below and above
    stage_t stage;
    logic [2:0] step;
    logic [4:0] code;
    logic [4:0] best_code;
    logic [WIDTH-1:0] best_distance;

    // decision on the window just ended
    logic low, keep;
    logic [WIDTH-1:0] distance;
    logic [4:0] trial_bit, kept, above;

    assign low = count <= GOAL;
    assign distance = low ? GOAL - count : count - GOAL;
    assign keep = low;
    assign trial_bit = 5'b10000 >> step;
    assign kept = keep ? trim : trim & ~trial_bit;
    assign above = code == 5'd31 ? 5'd31 : code + 5'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage      <= SETTLE;
            step       <= 3'd0;
            code       <= 5'd0;
            trim       <= 5'd16;
            done       <= 1'b0;
            count      <= '0;
            periods    <= '0;
            best_code     <= 5'd16;
            best_distance <= FULL;
        end else begin
            if (stage != FINISHED && count != FULL)
                count <= count + 1'b1;

            case (stage)
                // The window in progress saw the last code change, so it is
                // dropped and counting starts on the next reference edge.
                SETTLE: begin
                    if (ref_edge) begin
                        stage   <= MEASURE;
                        count   <= 1;
                        periods <= '0;
                    end
                end

                MEASURE: begin
                    if (ref_edge && !window_end)
                        periods <= periods + 1'b1;

                    if (window_end) begin
                        stage <= SETTLE;
                        step  <= step + 3'd1;

                        if (step < 3'd5) begin
                            code <= kept;
                            if (keep) begin
                                best_code     <= trim;
                                best_distance <= distance;
                            end
                            if (step < 3'd4)
                                trim <= kept | (trial_bit >> 1);
                            else
                                trim <= kept == 5'd0 ? 5'd0 : kept - 5'd1;
                        end else begin
                            if (distance < best_distance) begin
                                best_code     <= trim;
                                best_distance <= distance;
                            end
                            if (step == 3'd5) begin
                                trim <= above;
                            end else begin
                                trim  <= distance < best_distance ? trim : best_code;
                                done  <= 1'b1;
                                stage <= FINISHED;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
