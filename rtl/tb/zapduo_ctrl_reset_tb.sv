// zapduo_ctrl_reset_tb: Icarus reset test of zapduo_ctrl.  Every output bit (sdo, se, ctrl[7:0])
// is checked for x or z:
//   1. with rst_n low from time 0 and SCLK, SEN and SDI unknown (x), no clock: as at power-up;
//   2. with rst_n still low and the inputs at their idle levels (SCLK, SEN, SDI low);
//   3. after rst_n is released, with no clock;
//   4. after SEN rises (SDO must show the stored word's MSB) and after one SCLK cycle in the frame.
// An output bit that is x or z counts once at each step.  The bench reads the outputs through its
// own wires (OUT_BITS bits): a bit that the design does not drive (a port gone, narrowed or left
// open) reads z there and counts; a port name that the design lacks stops the compile.  If the
// test did not reach all of its steps, OUT_BITS more count.  Prints "unknown_outputs = N".
// Compile with -Wall: a port-width mismatch is also printed as a warning.
`timescale 1ns / 1ps

module zapduo_ctrl_reset_tb;

  localparam int OUT_BITS = 10;  // sdo, se, ctrl[7:0]

  logic       rst_n, sclk, sen, sdi;
  wire        sdo, se;
  wire  [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .ctrl(ctrl));

  int unknown = 0;
  int steps = 0;

  task automatic look(input string step);
    logic [OUT_BITS-1:0] outs;
    outs = {sdo, se, ctrl};
    steps++;
    for (int i = 0; i < OUT_BITS; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown++;
        $display("%s: output bit %0d of {sdo, se, ctrl} is %b", step, i, outs[i]);
      end
    end
  endtask

  initial begin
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
    if (steps != 5) begin
      $display("the test made %0d of its 5 looks", steps);
      unknown += OUT_BITS;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
