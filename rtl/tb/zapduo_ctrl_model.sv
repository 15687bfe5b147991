`timescale 1ns / 1ps

// reference model, not synthesised
module zapduo_ctrl_model (
    input logic rst_n,
    input logic sclk,
    input logic sen,
    input logic sdi
);

  logic [7:0] word;      // stored word
  logic [7:0] old;       // word at frame start
  logic [7:0] got;       // newest in bit 0
  int         nrise;     // rises this frame
  bit         open;      // frame open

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

  // reset abandons the frame
  always @(negedge rst_n) begin
    word  = 8'h00;
    open  = 0;
    nrise = 0;
  end

  always @(posedge rst_n) if (sen === 1'b1) begin_frame();
  always @(posedge sen) if (rst_n === 1'b1) begin_frame();
  always @(negedge sen) open = 0;

  // eighth rise stores
  always @(posedge sclk) begin
    if (open && rst_n === 1'b1) begin
      nrise = nrise + 1;
      if (nrise <= 8) got = {got[6:0], sdi};
      if (nrise == 8) word = got;
    end
  end

  // sdo at the k-th rise
  function automatic logic sdo_at_rise(int k);
    if (k >= 1 && k <= 8) return old[8-k];
    return 1'b0;
  endfunction

endmodule
