// zapduo_ctrl_cosim: zapduo_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng"), as the whole
// circuit's transient bench (benches/tran.sp) runs it.  d_cosim hands the ports over in an order of
// its own, so the wrapper has one input vector and one output vector:
//   din  = {rst_n, sclk, sen, sdi}   (din[3] .. din[0])
//   dout = {sdo, se}                 (dout[1], dout[0])
// Built by `make cosim` (iverilog -g2012) into build/cosim/zapduo_ctrl_cosim.vvp.
`timescale 1ns / 1ps

module zapduo_ctrl_cosim (
    input  logic [3:0] din,
    output logic [1:0] dout
);

  logic [7:0] ctrl;

  zapduo_ctrl ctl (
      .rst_n(din[3]), .sclk(din[2]), .sen(din[1]), .sdi(din[0]),
      .sdo(dout[1]), .se(dout[0]), .ctrl(ctrl));

endmodule
