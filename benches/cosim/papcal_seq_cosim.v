// papcal_seq_cosim: bench wrapper that puts the synthesised sequencer (build/seq/papcal_seq_gl.v,
// sg13g2 cells with the kit's Verilog models) into ngspice's d_cosim. d_cosim reorders ports, so
// the netlist is reached through one input and one output vector; the first node listed on the
// XSPICE instance is the vector's top bit.
//   din  = {CLK, PD, RST_N, CAL_REQ, DEC}
//   dout = {PD_A, CLKEN, PRESET, CAL, GEAR, READY, CAL_ERR}
`timescale 1ps/1ps
module papcal_seq_cosim (input [4:0] din, output [6:0] dout);
    papcal_seq u_seq (
        .CLK(din[4]), .PD(din[3]), .RST_N(din[2]), .CAL_REQ(din[1]), .DEC(din[0]),
        .PD_A(dout[6]), .CLKEN(dout[5]), .PRESET(dout[4]), .CAL(dout[3]), .GEAR(dout[2]),
        .READY(dout[1]), .CAL_ERR(dout[0]));
endmodule
