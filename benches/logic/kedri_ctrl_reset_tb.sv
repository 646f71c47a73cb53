// =============================================================================
// kedri_ctrl_reset_tb.sv          controller outputs known under reset
// =============================================================================
// The bench prints one line that kedri/logic.py reads:
//   logic_reset samples=N unknown=N

`timescale 1ns / 1ps

module kedri_ctrl_reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en_req;
    logic [3:0]  tc_in;
    logic        tc_load;
    logic [11:0] settle_cycles;
    logic        en;
    logic [3:0]  tc;
    logic        ready;

    kedri_ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .en_req        (en_req),
        .tc_in         (tc_in),
        .tc_load       (tc_load),
        .settle_cycles (settle_cycles),
        .en            (en),
        .tc            (tc),
        .ready         (ready)
    );

    int samples = 0;
    int unknown = 0;

    // Bit by bit, since $isunknown of a concatenation misreads in Icarus
    task automatic sample(input string where);
        logic [5:0] outputs;

        outputs = {en, tc, ready};
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("unknown output bit %0d %s at %0t", bit_index, where, $time);
            end
        end
    endtask

    initial begin
        // Power-up: every input unknown, no clock yet, then reset asserted
        rst_n         = 1'bx;
        en_req        = 1'bx;
        tc_in         = 4'bxxxx;
        tc_load       = 1'bx;
        settle_cycles = 12'hxxx;
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD / 4);
        sample("after reset is asserted, no clock");

        // Clock running under reset, inputs still unknown
        repeat (8) begin
            #(PERIOD / 2) clk = ~clk;
            sample("under reset with the clock running");
        end

        // Release with known inputs, then run the sequence of a start
        en_req        = 1'b0;
        tc_in         = 4'd0;
        tc_load       = 1'b0;
        settle_cycles = 12'd4;
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (8) begin
            #(PERIOD / 2) clk = ~clk;
            sample("after release");
        end
        en_req = 1'b1;
        repeat (20) begin
            #(PERIOD / 2) clk = ~clk;
            sample("after enable");
        end

        // Asserted again mid-run, between clock edges
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 8);
        sample("after reset is asserted while on");
        repeat (4) begin
            #(PERIOD / 2) clk = ~clk;
            sample("under the second reset");
        end

        $display("logic_reset samples=%0d unknown=%0d", samples, unknown);
        $finish;
    end

endmodule
