// Self-checking Icarus bench of xo_qualifier
`timescale 1ns/1ps

// The bench drives CKRAW at 10 MHz and moves RSTN and AMPOK half a period
// away from the rising edges, as asynchronous inputs would. It counts CKRAW
// rising edges from each input step to RELEASE and holds them to the design's
// latency: two synchroniser edges and 1024 counted edges, then a falling edge.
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
    int rising_edges = 0;
    int gated_edges = 0;
    int output_errors = 0;
    bit outputs_checked = 1'b0;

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

    // no X after reset, RDYQ equal to RELEASE
    // Icarus 13 gives $isunknown of a concatenation as 1, so each bit is compared alone.
    always @(CKRAW) begin
        if (outputs_checked) begin
            if ((RELEASE !== 1'b0 && RELEASE !== 1'b1) || (RDYQ !== 1'b0 && RDYQ !== 1'b1)) begin
                output_errors++;
                if (output_errors <= 10) $display("FAIL at %0t ns: output unknown", $time);
            end else if (RELEASE !== RDYQ) begin
                output_errors++;
                if (output_errors <= 10) $display("FAIL at %0t ns: RDYQ differs from RELEASE", $time);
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
        outputs_checked = 1'b1;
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

        check(output_errors == 0, $sformatf("outputs known and equal on every edge: %0d errors", output_errors));
        summary();
    end

    // A failure ends the run with a non-zero exit code for make.
    task automatic summary();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "xo_qualifier bench failed");
        $finish;
    endtask

    // time-out
    initial begin
        #(20000 * PERIOD_NS);
        check(1'b0, "time-out");
        summary();
    end

endmodule
