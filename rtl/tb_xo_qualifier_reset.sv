// Icarus reset test of the xo_qualifier kit-cell netlist
`timescale 1ns/1ps

// Every flop of the netlist starts unknown, as the kit's models leave it. The bench pulls
// RSTN low before the first CKRAW edge, releases it between edges three edges later, and
// then samples RELEASE and RDYQ a quarter period after every CKRAW edge through a whole
// count and release. It prints the number of x or z samples as "reset_unknown = N".
module tb_xo_qualifier_reset;

    localparam real PERIOD_NS = 100.0;
    localparam int  RESET_EDGES = 3;
    localparam int  COUNT_CYCLES = 1100;
    localparam int  HOLD_CYCLES = 20;

    logic CKRAW = 1'b0;
    logic RSTN = 1'b1;
    logic AMPOK = 1'b0;
    logic RELEASE;
    logic RDYQ;

    int  samples = 0;
    int  unknown = 0;
    bit  sampling = 1'b0;

    xo_qualifier dut (
        .CKRAW   (CKRAW),
        .RSTN    (RSTN),
        .AMPOK   (AMPOK),
        .RELEASE (RELEASE),
        .RDYQ    (RDYQ)
    );

    always #(PERIOD_NS / 2) CKRAW = ~CKRAW;

    function automatic bit is_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // output samples
    always @(CKRAW) begin
        #(PERIOD_NS / 4);
        if (sampling) begin
            samples += 2;
            unknown += is_unknown(RELEASE) + is_unknown(RDYQ);
        end
    end

    // Inputs move at the falling edge plus a quarter period, away from both clock edges.
    task automatic wait_quiet_point();
        @(negedge CKRAW);
        #(PERIOD_NS / 4);
    endtask

    initial begin
        // The test means nothing if the model starts the flops known, so that case stops the run.
        #(PERIOD_NS / 8);
        if (!is_unknown(RELEASE) || !is_unknown(RDYQ)) begin
            $fatal(1, "outputs known before reset: RELEASE %b, RDYQ %b", RELEASE, RDYQ);
        end

        // reset
        RSTN = 1'b0;
        repeat (RESET_EDGES) @(posedge CKRAW);
        wait_quiet_point();
        RSTN = 1'b1;
        sampling = 1'b1;

        // count and release
        repeat (5) @(posedge CKRAW);
        wait_quiet_point();
        AMPOK = 1'b1;
        repeat (COUNT_CYCLES) @(posedge CKRAW);
        if (RELEASE !== 1'b1) $display("note: RELEASE is %b after %0d cycles of AMPOK", RELEASE, COUNT_CYCLES);

        // AMPOK drop after release
        wait_quiet_point();
        AMPOK = 1'b0;
        repeat (HOLD_CYCLES) @(posedge CKRAW);
        wait_quiet_point();

        $display("%0d output samples after reset, %0d unknown", samples, unknown);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
