`timescale 1ns / 1ps

// one vector each way for d_cosim
module zapduo_ctrl_cosim (
    input  logic [3:0] din,   // rst_n sclk sen sdi
    output logic [2:0] dout   // sdo gs se
);

  logic [7:0] ctrl;

  zapduo_ctrl ctl (
      .rst_n(din[3]), .sclk(din[2]), .sen(din[1]), .sdi(din[0]),
      .sdo(dout[2]), .gs(dout[1]), .se(dout[0]), .ctrl(ctrl));

endmodule
