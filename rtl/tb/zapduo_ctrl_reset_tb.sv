`timescale 1ns / 1ps

// x or z on any output bit counts
module zapduo_ctrl_reset_tb;

  localparam int OUT_BITS = 11;  // sdo, se, gs, ctrl[7:0]

  logic       rst_n, sclk, sen, sdi;
  wire        sdo, se, gs;
  wire  [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .gs(gs),
      .ctrl(ctrl));

  int unknown = 0;
  int steps = 0;

  task automatic look(input string step);
    logic [OUT_BITS-1:0] outs;
    outs = {sdo, se, gs, ctrl};
    steps++;
    for (int i = 0; i < OUT_BITS; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown++;
        $display("%s: output bit %0d of {sdo, se, gs, ctrl} is %b", step, i, outs[i]);
      end
    end
  endtask

  initial begin
    // power-up: reset, inputs unknown
    rst_n = 1'b0;
    sclk  = 1'bx;
    sen   = 1'bx;
    sdi   = 1'bx;
    #(5.0);
    look("reset, inputs unknown");
    sclk = 1'b0;
    sen  = 1'b0;
    sdi  = 1'b0;
    #(5.0);
    look("reset, inputs idle");
    rst_n = 1'b1;
    #(10.0);
    look("reset released");
    sen = 1'b1;
    #(10.0);
    look("SEN high");
    sclk = 1'b1;
    #(10.0);
    sclk = 1'b0;
    #(10.0);
    look("one SCLK cycle");
    sen = 1'b0;
    // a short test counts in full
    if (steps != 5) begin
      $display("the test made %0d of its 5 looks", steps);
      unknown += OUT_BITS;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
