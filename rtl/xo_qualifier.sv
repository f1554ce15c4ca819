// Clock qualifier of godpierce_xo
`timescale 1ns/1ps

// The qualifier holds RELEASE low until the oscillator has given 1024 rising
// edges of CKRAW with AMPOK high, then sets RELEASE on a falling edge so that
// the first downstream CLK pulse is whole. AMPOK is synchronised to CKRAW and a
// low synchronised AMPOK clears the count, so a false AMPOK pulse at enable
// cannot start the count early. Once the count is done its clock is stopped by a
// latch clock gate (the sky130_fd_sc_hd__dlclkp structure), and only the reset
// and AMPOK synchronisers and the release flop still toggle.
module xo_qualifier (
    input  logic CKRAW,
    input  logic RSTN,
    input  logic AMPOK,
    output logic RELEASE,
    output logic RDYQ
);

    logic       reset_meta_n;
    logic       reset_sync_n;
    logic       ampok_meta;
    logic       ampok_sync;
    logic       count_clock;
    logic [9:0] count;
    logic       count_done;
    logic       release_q;

    // reset synchroniser
    // RSTN asserts at once; its release reaches the other flops on a CKRAW rising edge.
    always_ff @(posedge CKRAW or negedge RSTN) begin
        if (!RSTN) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // AMPOK synchroniser
    always_ff @(posedge CKRAW or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            ampok_meta <= 1'b0;
            ampok_sync <= 1'b0;
        end else begin
            ampok_meta <= AMPOK;
            ampok_sync <= ampok_meta;
        end
    end

    // counter clock gate
    xo_qualifier_clock_gate counter_gate (
        .CLK  (CKRAW),
        .GATE (!count_done),
        .GCLK (count_clock)
    );

    // edge counter
    // count_done is the carry out of the 10-bit count: it rises on the 1024th
    // counted edge and closes the clock gate, which freezes the whole counter.
    always_ff @(posedge count_clock or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            count      <= '0;
            count_done <= 1'b0;
        end else if (ampok_sync) begin
            {count_done, count} <= {1'b0, count} + 11'd1;
        end else begin
            count      <= '0;
            count_done <= 1'b0;
        end
    end

    // release flop, falling edge
    always_ff @(negedge CKRAW or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            release_q <= 1'b0;
        end else begin
            release_q <= release_q | count_done;
        end
    end

    assign RELEASE = release_q;
    assign RDYQ    = release_q;

endmodule

// Integrated clock gate: a latch open while CLK is low, then an AND.
// Synthesis maps this module to sky130_fd_sc_hd__dlclkp_1 (scripts/clock_gate_map.v).
module xo_qualifier_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic gate_latched;

    always_latch begin
        if (!CLK) begin
            gate_latched = GATE;
        end
    end

    assign GCLK = CLK & gate_latched;

endmodule
