// =============================================================================
// kedri_ctrl.sv          KEDRI enable, TC code and ready controller
// =============================================================================
// settle_cycles = 0 behaves as 1: ready rises on the first clock edge after
// the change of en or tc, never on the edge that makes the change.
// settle_cycles is compared live, so the chip must hold it steady while the
// reference is on.

`timescale 1ns / 1ps

module kedri_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en_req,
    input  logic [3:0]  tc_in,
    input  logic        tc_load,
    input  logic [11:0] settle_cycles,
    output logic        en,
    output logic [3:0]  tc,
    output logic        ready
);

    // Reset synchroniser
    // rst_n clears both stages at once and is released two edges later.
    logic reset_meta_n;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // Next state
    logic [3:0]  code;
    logic [3:0]  code_next;
    logic [3:0]  tc_next;
    logic [11:0] count;
    logic        restart;
    logic        settled;

    assign code_next = tc_load ? tc_in : code;
    assign tc_next   = en_req ? code_next : tc;

    // Every load while on restarts the count, even one that keeps the code.
    assign restart = (en_req != en) || (en_req && tc_load);

    // count holds the cycles since the change, less one
    assign settled = ({1'b0, count} + 13'd1) >= {1'b0, settle_cycles};

    // Registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code  <= 4'd0;
            en    <= 1'b0;
            tc    <= 4'd0;
            count <= 12'd0;
            ready <= 1'b0;
        end else begin
            code <= code_next;
            en   <= en_req;
            tc   <= tc_next;

            if (!en_req || restart) begin
                count <= 12'd0;
                ready <= 1'b0;
            end else if (!ready) begin
                if (settled) begin
                    ready <= 1'b1;
                end else begin
                    count <= count + 12'd1;
                end
            end
        end
    end

endmodule
