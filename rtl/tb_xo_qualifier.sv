// Self-checking Icarus bench of xo_qualifier
`timescale 1ns/1ps

// The bench drives CKRAW at 10 MHz and moves RSTN and AMPOK half a period
// away from the rising edges, as asynchronous inputs would. It counts CKRAW
// rising edges from each input step to RELEASE and holds them to the design's
// latency: two synchroniser edges and 1024 counted edges, then a falling edge.
// A cycle-level reference model runs beside the design, and RELEASE and RDYQ are
// compared with it after every CKRAW edge. The summary gives failed checks and
// model mismatches together as "failures = N".
module tb_xo_qualifier;

    localparam real PERIOD_NS = 100.0;
    localparam int  COUNTED_EDGES = 1024;
    localparam int  SYNC_EDGES = 2;

    logic CKRAW = 1'b0;
    logic RSTN = 1'b0;
    logic AMPOK = 1'b0;
    logic RELEASE;
    logic RDYQ;

    int passed = 0;
    int failed = 0;
    int mismatches = 0;
    int rising_edges = 0;
    int gated_edges = 0;

    xo_qualifier dut (
        .CKRAW   (CKRAW),
        .RSTN    (RSTN),
        .AMPOK   (AMPOK),
        .RELEASE (RELEASE),
        .RDYQ    (RDYQ)
    );

    always #(PERIOD_NS / 2) CKRAW = ~CKRAW;

    always @(posedge CKRAW) rising_edges++;

    // counter clock edges, to see the gate stop it
    always @(posedge dut.count_clock) gated_edges++;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 10) $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // reference model
    // It follows the specified sequence edge by edge: SYNC_EDGES rising edges out of reset, AMPOK
    // seen SYNC_EDGES edges late, COUNTED_EDGES edges with AMPOK high, cleared by a low AMPOK and
    // frozen once done, then RELEASE on the next falling edge.
    int       model_reset_edges = 0;
    bit [1:0] model_ampok = '0;
    int       model_count = 0;
    bit       model_done = 1'b0;
    bit       model_release = 1'b0;

    always @(posedge CKRAW or negedge RSTN) begin
        if (!RSTN) begin
            model_reset_edges = 0;
            model_ampok = '0;
            model_count = 0;
            model_done = 1'b0;
        end else if (model_reset_edges < SYNC_EDGES) begin
            model_reset_edges++;
        end else begin
            if (!model_done) begin
                model_count = model_ampok[1] ? model_count + 1 : 0;
                model_done = (model_count == COUNTED_EDGES);
            end
            model_ampok = {model_ampok[0], AMPOK};
        end
    end

    always @(negedge CKRAW or negedge RSTN) begin
        if (!RSTN) model_release = 1'b0;
        else       model_release = model_release | model_done;
    end

    // outputs against the model
    // Each sample is a quarter period after a CKRAW edge, and an x or z output is a mismatch.
    always @(CKRAW) begin
        #(PERIOD_NS / 4);
        if (RELEASE !== model_release || RDYQ !== model_release) begin
            mismatches++;
            if (mismatches <= 10) begin
                $display("MISMATCH at %0t ns: RELEASE %b, RDYQ %b, model %b", $time, RELEASE, RDYQ, model_release);
            end
        end
    end

    // Inputs move at the falling edge plus a quarter period, away from both clock edges.
    task automatic wait_quiet_point();
        @(negedge CKRAW);
        #(PERIOD_NS / 4);
    endtask

    // Rising edges from now until RELEASE rises, which must be on a falling edge.
    task automatic edges_to_release(input int limit, output int edges, output bit on_falling_edge);
        int start;
        start = rising_edges;
        on_falling_edge = 1'b0;
        fork
            begin
                @(posedge RELEASE);
                on_falling_edge = (CKRAW == 1'b0);
            end
            begin
                repeat (limit) @(posedge CKRAW);
            end
        join_any
        disable fork;
        edges = rising_edges - start;
    endtask

    task automatic reset_pulse();
        wait_quiet_point();
        RSTN = 1'b0;
        // a few gate delays in the netlist run
        #5;
        check(RELEASE === 1'b0 && RDYQ === 1'b0, "outputs low at once under reset");
        repeat (3) @(posedge CKRAW);
        wait_quiet_point();
        RSTN = 1'b1;
    endtask

    int edges;
    bit on_falling_edge;
    int gated_before;

    initial begin
        $timeformat(-9, 0, "", 0);

        // power-up under reset
        #(3 * PERIOD_NS);
        check(RELEASE === 1'b0 && RDYQ === 1'b0, "outputs low under reset with CKRAW running");
        wait_quiet_point();
        RSTN = 1'b1;
        repeat (10) @(posedge CKRAW);
        check(RELEASE === 1'b0, "no release without AMPOK");

        // count and release
        wait_quiet_point();
        AMPOK = 1'b1;
        edges_to_release(2000, edges, on_falling_edge);
        check(edges == SYNC_EDGES + COUNTED_EDGES, $sformatf("release after %0d rising edges from AMPOK", edges));
        check(on_falling_edge, "release on a falling edge");

        // counter clock stopped after release
        @(posedge CKRAW);
        gated_before = gated_edges;
        repeat (20) @(posedge CKRAW);
        check(gated_edges == gated_before, "counter clock stopped after release");

        // AMPOK drop after release
        wait_quiet_point();
        AMPOK = 1'b0;
        repeat (10) @(posedge CKRAW);
        check(RELEASE === 1'b1, "release held when AMPOK falls after release");

        // clear on an AMPOK drop
        reset_pulse();
        check(RELEASE === 1'b0, "reset clears release");
        repeat (5) @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b1;
        repeat (600) @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b0;
        repeat (3) @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b1;
        edges_to_release(2000, edges, on_falling_edge);
        check(edges == SYNC_EDGES + COUNTED_EDGES, $sformatf("count cleared by AMPOK drop: release after %0d edges", edges));
        check(on_falling_edge, "release on a falling edge after a clear");

        // single-edge AMPOK pulse
        reset_pulse();
        repeat (5) @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b1;
        @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b0;
        repeat (1200) @(posedge CKRAW);
        check(RELEASE === 1'b0, "no release from a one-edge AMPOK pulse");

        // reset mid-count with AMPOK held high
        wait_quiet_point();
        AMPOK = 1'b1;
        repeat (700) @(posedge CKRAW);
        check(RELEASE === 1'b0, "no release before the count is done");
        reset_pulse();
        edges_to_release(2000, edges, on_falling_edge);
        check(edges == 2 * SYNC_EDGES + COUNTED_EDGES, $sformatf("reset mid-count restarts the count: release after %0d edges", edges));
        check(on_falling_edge, "release on a falling edge after a reset");

        summary();
    end

    // A failure ends the run with a non-zero exit code for make.
    // With +figures the run always ends normally and its failures line is the verdict, as sign-off reads it.
    task automatic summary();
        $display("%0d checks passed, %0d failed, %0d model mismatches", passed, failed, mismatches);
        $display("failures = %0d", failed + mismatches);
        if (failed + mismatches != 0 && !$test$plusargs("figures")) $fatal(1, "xo_qualifier bench failed");
        $finish;
    endtask

    // time-out
    initial begin
        #(20000 * PERIOD_NS);
        check(1'b0, "time-out");
        summary();
    end

endmodule
