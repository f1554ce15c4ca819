// Clock gate onto the kit's integrated clock gate
module xo_qualifier_clock_gate (
    input  CLK,
    input  GATE,
    output GCLK
);
    sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (
        .CLK  (CLK),
        .GATE (GATE),
        .GCLK (GCLK)
    );
endmodule
