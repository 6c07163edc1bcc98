// ----------------------------------------------------------------------------
// clock_gate.sv  Latch-and-AND clock gate
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // Transparent while clk is low, as in sky130_fd_sc_hd__dlclkp
    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
