// timing_tb: the datasheet's serial-port timing diagram (doc/img/serial_timing.png), drawn by
// doc/timing.py from the VCD that this host writes around rtl/zapduo_ctrl.sv in Icarus.  A
// document's stimulus, not a check: the control logic's own benches are rtl/tb/.
//
// The host keeps zapduo_ctrl's timing contract at the fastest SCLK (50 MHz, 20 ns period):
// SCLK idles low; SDI moves 2 ns after each SCLK fall (8 ns of setup before the next rise, 12 ns
// of hold after the last); SEN and rst_n move only while SCLK is low, 2 ns after a fall or 10 ns
// before a frame's first rise.
//   power-up: SCLK, SEN and SDI unknown until 2 ns, then idle low (so SEN low clears the frame
//   state); the word is unknown until rst_n falls (5 ns); rst_n low to 30 ns clears it to 0x00
//   (se = 0, DIFF)
//   frame 1: writes 0x01 (se = 1); SDO reads back the old word, 0x00
//   frame 2: writes 0x01 again; SDO reads back 0x01, the word stored by frame 1
//
//   vvp timing_tb.vvp +vcd=FILE      FILE defaults to timing.vcd
`timescale 1ns / 1ps

module timing_tb;

  localparam real T_CLK  = 20.0;   // SCLK period at 50 MHz
  localparam real T_AF   = 2.0;    // SDI, SEN and rst_n move this long after an SCLK fall
  localparam real T_LEAD = 10.0;   // SEN rise to the frame's first SCLK rise

  logic       rst_n = 1'b1, sclk, sen, sdi;
  logic       sdo, se;
  logic [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .ctrl(ctrl));

  // One frame: SEN rises with SDI at the word's MSB, eight SCLK periods, SEN falls T_AF after
  // the eighth fall, and SDI returns to 0 with it.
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
    $dumpvars(0, rst_n, sclk, sen, sdi, sdo, se, ctrl);
    #2 {sclk, sen, sdi} = 3'b000;
    #3 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    #20 frame(8'h01);
    #40 frame(8'h01);
    #40 $finish;
  end

endmodule
