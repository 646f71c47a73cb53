// =============================================================================
// kedri_ctrl_tb.sv          controller against a cycle model, self-checking
// =============================================================================
// The bench prints one line that kedri/logic.py reads:
//   logic_bench cases=N cycles=N random=N failures=N
// and one "case NAME" line for each directed case that ran.

`timescale 1ns / 1ps

module kedri_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int  RANDOM_CYCLES = 12000;
    localparam int  SEED = 20261225;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en_req = 1'b0;
    logic [3:0]  tc_in = 4'd0;
    logic        tc_load = 1'b0;
    logic [11:0] settle_cycles = 12'd20;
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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // The model counts the edges since the last change of en or tc. Inputs
    // move only on the falling edge, so the values seen at a rising edge are
    // those of the half cycle before it.

    int         model_en;
    int         model_tc;
    int         model_code;
    int         model_ready;
    int         elapsed;
    int         released_edges;
    int         failures = 0;
    int         cycles = 0;
    int         cases = 0;
    int         last_change = 0;
    int         edge_count = 0;
    int         wanted_edge = 1;

    task automatic model_reset();
        model_en       = 0;
        model_tc       = 0;
        model_code     = 0;
        model_ready    = 0;
        elapsed        = 0;
        released_edges = 0;
    endtask

    initial model_reset();

    always @(negedge rst_n) model_reset();

    always @(posedge clk) begin
        int wanted;
        int code_now;
        int tc_now;

        edge_count = edge_count + 1;
        if (!rst_n) begin
            model_reset();
        end else if (released_edges < 2) begin
            released_edges = released_edges + 1;
        end else begin
            code_now = tc_load ? int'(tc_in) : model_code;
            tc_now   = en_req ? code_now : model_tc;
            wanted   = (settle_cycles == 0) ? 1 : int'(settle_cycles);
            wanted_edge = wanted;

            if (!en_req) begin
                elapsed     = 0;
                model_ready = 0;
            end else if (model_en == 0 || tc_load) begin
                elapsed     = 0;
                model_ready = 0;
            end else begin
                if (elapsed < 8192)
                    elapsed = elapsed + 1;
                if (elapsed >= wanted)
                    model_ready = 1;
            end

            if (int'(en_req) != model_en || tc_now != model_tc)
                last_change = edge_count;
            model_code = code_now;
            model_tc   = tc_now;
            model_en   = int'(en_req);
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // Outputs are compared at mid-cycle and again just before the next rising
    // edge, so an output that moves between edges is caught too.

    task automatic compare(input string where);
        if (en !== model_en[0] || tc !== model_tc[3:0] || ready !== model_ready[0]) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch %s at %0t: en %b/%0d tc %b/%0d ready %b/%0d",
                         where, $time, en, model_en, tc, model_tc, ready, model_ready);
        end
    endtask

    // ready must never rise earlier than settle_cycles edges after the last
    // change of en or tc, whatever the model says. The count is the one seen
    // at the rising edge, since the stimulus may move it at this falling one.
    logic ready_before = 1'b0;

    always @(negedge clk) begin
        compare("mid-cycle");
        if (ready === 1'b1 && ready_before !== 1'b1 && edge_count - last_change < wanted_edge) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("early ready at %0t: %0d edges after the change, %0d wanted",
                         $time, edge_count - last_change, wanted_edge);
        end
        ready_before = ready;
        cycles = cycles + 1;
    end

    initial begin
        forever begin
            @(negedge clk);
            #(PERIOD / 2 - 0.1);
            compare("pre-edge");
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    // Every input moves just after a falling edge.

    task automatic idle(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic load(input logic [3:0] code);
        @(negedge clk);
        tc_in   = code;
        tc_load = 1'b1;
        @(negedge clk);
        tc_load = 1'b0;
    endtask

    task automatic wait_ready(input int limit);
        int waited;

        waited = 0;
        while (ready !== 1'b1 && waited < limit) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (ready !== 1'b1) begin
            failures = failures + 1;
            $display("ready did not rise within %0d cycles at %0t", limit, $time);
        end
    endtask

    task automatic start_case(input string name);
        cases = cases + 1;
        $display("case %s", name);
    endtask

    task automatic cycle_enable(input int off_cycles, input int limit);
        @(negedge clk);
        en_req = 1'b0;
        idle(off_cycles);
        @(negedge clk);
        en_req = 1'b1;
        wait_ready(limit);
    endtask

    task automatic apply_reset();
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        idle(3);
        rst_n = 1'b1;
        idle(3);
    endtask

    // -------------------------------------------------------------------------
    // Directed cases and random sequence
    // -------------------------------------------------------------------------

    int seed;
    int pick;

    initial begin
        seed = SEED;

        start_case("reset");
        idle(4);
        rst_n = 1'b1;
        idle(4);
        if (en !== 1'b0 || tc !== 4'd0 || ready !== 1'b0) begin
            failures = failures + 1;
            $display("outputs after reset: en %b tc %b ready %b", en, tc, ready);
        end

        start_case("enable");
        settle_cycles = 12'd20;
        @(negedge clk);
        en_req = 1'b1;
        wait_ready(40);
        idle(5);

        start_case("load_while_on");
        load(4'd7);
        wait_ready(40);
        idle(3);

        start_case("load_while_off");
        @(negedge clk);
        en_req = 1'b0;
        idle(4);
        load(4'b1000);
        idle(4);
        if (tc !== 4'd7) begin
            failures = failures + 1;
            $display("a load while off reached tc at once: %b", tc);
        end
        @(negedge clk);
        en_req = 1'b1;
        idle(2);
        if (tc !== 4'b1000) begin
            failures = failures + 1;
            $display("the code loaded while off was not applied with en: %b", tc);
        end
        wait_ready(40);

        start_case("load_while_settling");
        load(4'd3);
        idle(10);
        load(4'd5);
        idle(10);
        load(4'd5);
        wait_ready(40);
        idle(2);

        start_case("en_drop_mid_count");
        load(4'd2);
        idle(8);
        cycle_enable(3, 40);

        start_case("settle_zero");
        settle_cycles = 12'd0;
        load(4'd1);
        wait_ready(4);
        settle_cycles = 12'd1;
        load(4'd4);
        wait_ready(4);

        start_case("count_20us_50mhz");
        settle_cycles = 12'd1000;
        load(4'b1111);
        wait_ready(1100);
        idle(2);

        start_case("largest_count");
        settle_cycles = 12'hfff;
        load(4'b1001);
        wait_ready(4200);
        cycle_enable(2, 4200);

        start_case("reset_while_on");
        settle_cycles = 12'd20;
        load(4'd6);
        idle(5);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(PERIOD / 8);
        if (en !== 1'b0 || tc !== 4'd0 || ready !== 1'b0) begin
            failures = failures + 1;
            $display("reset did not clear the outputs at once: en %b tc %b ready %b", en, tc, ready);
        end
        idle(3);
        rst_n = 1'b1;
        idle(6);

        start_case("random");
        repeat (RANDOM_CYCLES) begin
            @(negedge clk);
            pick = $unsigned($random(seed)) % 1000;
            tc_load = (pick < 60);
            tc_in   = $unsigned($random(seed)) % 16;
            if (pick >= 60 && pick < 75)
                en_req = ~en_req;
            if (pick == 999)
                settle_cycles = $unsigned($random(seed)) % 40;
            if (pick == 998) begin
                #(PERIOD / 3);
                rst_n = 1'b0;
                @(negedge clk);
                rst_n = 1'b1;
            end
        end
        tc_load = 1'b0;
        idle(4);

        $display("logic_bench cases=%0d cycles=%0d random=%0d failures=%0d",
                 cases, cycles, RANDOM_CYCLES, failures);
        $finish;
    end

endmodule
