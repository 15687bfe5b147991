`timescale 1ns / 1ps
// zapduo_ctrl_model: the behavioural reference of zapduo_ctrl for its benches (not synthesised).
// It watches the host's pins and keeps the control word as the frame rules of zapduo_ctrl's
// header describe it, with no registers of the design: a frame is open from SEN rise (or from
// rst_n rise while SEN is high) to SEN fall; its first eight SCLK rises deliver the new word MSB
// first, and the eighth makes it the stored word; reset clears the word and abandons the frame.
// The host asks it what SDO must read at the k-th rise of a frame (sdo_at_rise) and what the stored
// word is (word).

module zapduo_ctrl_model (
    input logic rst_n,
    input logic sclk,
    input logic sen,
    input logic sdi
);

  logic [7:0] word;      // the stored word (x until the first reset)
  logic [7:0] old;       // the stored word when the open frame began
  logic [7:0] got;       // the open frame's bits so far, newest in bit 0
  int         nrise;     // rises in the open frame
  bit         open;      // a frame is open

  initial begin
    word  = 'x;
    old   = 'x;
    got   = '0;
    nrise = 0;
    open  = 0;
  end

  task automatic begin_frame();
    open  = 1;
    nrise = 0;
    got   = '0;
    old   = word;
  endtask

  always @(negedge rst_n) begin
    word  = 8'h00;
    open  = 0;
    nrise = 0;
  end

  always @(posedge rst_n) if (sen === 1'b1) begin_frame();
  always @(posedge sen) if (rst_n === 1'b1) begin_frame();
  always @(negedge sen) open = 0;

  always @(posedge sclk) begin
    if (open && rst_n === 1'b1) begin
      nrise = nrise + 1;
      if (nrise <= 8) got = {got[6:0], sdi};
      if (nrise == 8) word = got;
    end
  end

  // What a host that samples on SCLK rise reads from SDO at the k-th rise (k = 1, 2, ...) of the
  // open frame: the old word's bits 7..0 on rises 1..8, then 0.
  function automatic logic sdo_at_rise(int k);
    if (k >= 1 && k <= 8) return old[8-k];
    return 1'b0;
  endfunction

endmodule
