`timescale 1ns / 1ps

module zapduo_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen,
    input  logic       sdi,
    output logic       sdo,
    output logic       se,
    output logic       gs,
    output logic [7:0] ctrl
);

  // sclk rise side
  logic [3:0] bitcnt;   // 0..8, stops at 8
  logic [6:0] in_sr;    // newest in bit 0
  logic       last;     // eighth rise

  assign last = (bitcnt == 4'd7);

  // cleared by rst_n or sen low
  always_ff @(posedge sclk or negedge rst_n or negedge sen) begin
    if (!rst_n)
      bitcnt <= 4'd0;
    else if (!sen)
      bitcnt <= 4'd0;
    else if (!bitcnt[3])
      bitcnt <= bitcnt + 4'd1;
  end

  // held while sen low
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      in_sr <= 7'd0;
    else if (sen)
      in_sr <= {in_sr[5:0], sdi};
  end

  // stored word
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      ctrl <= 8'h00;
    else if (last)
      ctrl <= {in_sr, sdi};
  end

  assign se = ctrl[0];
  assign gs = ctrl[1];

  // sclk fall side: old word out
  logic [6:0] out_sr;
  logic       out_run;  // first fall seen

  always_ff @(negedge sclk or negedge rst_n or negedge sen) begin
    if (!rst_n) begin
      out_run <= 1'b0;
      out_sr  <= 7'd0;
    end else if (!sen) begin
      out_run <= 1'b0;
      out_sr  <= 7'd0;
    end else if (!out_run) begin
      out_run <= 1'b1;
      out_sr  <= ctrl[6:0];
    end else begin
      out_sr  <= {out_sr[5:0], 1'b0};
    end
  end

  // msb valid from sen rise
  assign sdo = out_run ? out_sr[6] : ctrl[7];

endmodule
