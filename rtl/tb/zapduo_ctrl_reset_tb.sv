`timescale 1ns / 1ps

// x or z on any output bit counts
module zapduo_ctrl_reset_tb;

  localparam int OUT_BITS = 11;  // sdo, se, gs, ctrl[7:0]
  localparam int LOOKS    = 8;

  logic       rst_n, sclk, sen, sdi;
  wire        sdo, se, gs;
  wire  [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .gs(gs),
      .ctrl(ctrl));

  // host lines defined from time zero
  logic       p_rst_n = 1'b1;
  logic       p_sclk  = 1'b0;
  logic       p_sen   = 1'b0;
  logic       p_sdi   = 1'b0;
  wire        p_sdo, p_se, p_gs;
  wire  [7:0] p_ctrl;

  zapduo_ctrl dut_pulse (
      .rst_n(p_rst_n), .sclk(p_sclk), .sen(p_sen), .sdi(p_sdi), .sdo(p_sdo), .se(p_se),
      .gs(p_gs), .ctrl(p_ctrl));

  int unknown = 0;
  int steps = 0;

  task automatic look(input string step, input logic [OUT_BITS-1:0] outs);
    steps++;
    for (int i = 0; i < OUT_BITS; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        unknown++;
        $display("%s: output bit %0d of {sdo, se, gs, ctrl} is %b", step, i, outs[i]);
      end
    end
  endtask

  // power-up: reset, inputs unknown
  task automatic power_up();
    rst_n = 1'b0;
    sclk  = 1'bx;
    sen   = 1'bx;
    sdi   = 1'bx;
    #(5.0);
    look("reset, inputs unknown", {sdo, se, gs, ctrl});
    sclk = 1'b0;
    sen  = 1'b0;
    sdi  = 1'b0;
    #(5.0);
    look("reset, inputs idle", {sdo, se, gs, ctrl});
    rst_n = 1'b1;
    #(10.0);
    look("reset released", {sdo, se, gs, ctrl});
    sen = 1'b1;
    #(10.0);
    look("SEN high", {sdo, se, gs, ctrl});
    sclk = 1'b1;
    #(10.0);
    sclk = 1'b0;
    #(10.0);
    look("one SCLK cycle", {sdo, se, gs, ctrl});
    sen = 1'b0;
  endtask

  // 20 ns pulse from high, SEN low; then write 0x01 at 50 MHz
  task automatic pulse_then_write();
    logic [7:0] word = 8'h01;
    logic [OUT_BITS-1:0] want, got;
    #(5.0) p_rst_n = 1'b0;
    #(10.0);
    look("rst_n pulse, SEN low", {p_sdo, p_se, p_gs, p_ctrl});
    #(10.0) p_rst_n = 1'b1;
    #(10.0);
    look("pulse released", {p_sdo, p_se, p_gs, p_ctrl});
    #(10.0) p_sen = 1'b1;
    p_sdi = word[7];
    for (int i = 0; i < 8; i++) begin
      #(5.0) p_sclk = 1'b1;
      #(10.0) p_sclk = 1'b0;
      if (i < 7) p_sdi = word[6-i];
      #(5.0);
    end
    #(2.0) p_sen = 1'b0;
    #(10.0);
    look("first frame after the pulse", {p_sdo, p_se, p_gs, p_ctrl});
    // wrong stored bits count too: an unknown bit count shows there
    want = {word[7], word[0], word[1], word};
    got  = {p_sdo, p_se, p_gs, p_ctrl};
    for (int i = 0; i < OUT_BITS; i++)
      if (got[i] !== want[i] && got[i] !== 1'bx && got[i] !== 1'bz) unknown++;
    if (got !== want)
      $display("FAIL first frame after the pulse: {sdo, se, gs, ctrl} = %b, expected %b",
               got, want);
  endtask

  initial begin
    fork
      power_up();
      pulse_then_write();
    join
    // a short test counts in full
    if (steps != LOOKS) begin
      $display("the test made %0d of its %0d looks", steps, LOOKS);
      unknown += OUT_BITS;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
