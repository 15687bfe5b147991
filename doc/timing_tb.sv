`timescale 1ns / 1ps

// datasheet's timing diagram host
module timing_tb;

  localparam real T_CLK  = 20.0;   // 50 MHz
  localparam real T_AF   = 2.0;    // after a fall
  localparam real T_LEAD = 10.0;   // sen to first rise

  logic       rst_n = 1'b1, sclk, sen, sdi;
  logic       sdo, se, gs;
  logic [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .gs(gs),
      .ctrl(ctrl));

  // one frame, msb first
  task automatic frame(input logic [7:0] word);
    sen = 1'b1;
    sdi = word[7];
    #(T_LEAD);
    for (int k = 7; k >= 0; k--) begin
      sclk = 1'b1;
      #(T_CLK / 2);
      sclk = 1'b0;
      #(T_AF);
      if (k > 0) begin
        sdi = word[k - 1];
        #(T_CLK / 2 - T_AF);
      end
    end
    sen = 1'b0;
    sdi = 1'b0;
  endtask

  string vcd;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "timing.vcd";
    $dumpfile(vcd);
    $dumpvars(0, rst_n, sclk, sen, sdi, sdo, se, gs, ctrl);
    #2 {sclk, sen, sdi} = 3'b000;
    #3 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    #20 frame(8'h01);  // se
    #40 frame(8'h03);  // se and gs
    #40 $finish;
  end

endmodule
