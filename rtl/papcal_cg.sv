// ----------------------------------------------------------------------------------------------
// papcal_cg: integrated clock gate
// ----------------------------------------------------------------------------------------------
// GCLK = CLK & (EN latched while CLK is low).
// Synthesis: the kit's latch-based gate sg13g2_lgcp_1 (an enable that changes after an edge
// cannot cut a pulse). RTL simulation: the same latch and AND written out.
module papcal_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_lgcp (.GCLK(gclk), .CLK(clk), .GATE(en));
`else
    logic en_l;
    always_latch if (!clk) en_l = en;
    assign gclk = clk & en_l;
`endif
endmodule
