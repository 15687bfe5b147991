// zapduo_ctrl: the serial control register of the zapduo LNA.  It holds the 8-bit control word;
// bit 0 drives the IP's SE pin (1 = single-ended, 0 = DIFF), bits 7..1 are stored and read back and
// drive nothing yet (bit 1 is kept for the switched gain step that follows).
//
// Interface (host side, SPI mode 0: SCLK idles low, data sampled on its rise):
//   rst_n  asynchronous, active low: clears everything; the stored word resets to 8'h00 (se = 0,
//          DIFF, which shorts no pin).  A frame in progress is abandoned, and nothing of it is
//          stored; if SEN is still high when rst_n rises, the SCLK rises that follow count as the
//          bits of a new word from its first bit (a host that resets the part drops SEN before
//          its next word).
//   sclk   up to 50 MHz (20 ns period).
//   sen    high frames a word.  While it is low the bit count and the read-back shifter are held
//          clear (SEN acts on them asynchronously).
//   sdi    the new word, MSB first, sampled on each SCLK rise while SEN is high.
//   sdo    the old word (the stored word as it was at SEN rise), MSB first.
//   ctrl   the stored word; se = ctrl[0].
//
// Frame rules:
//   - On the eighth SCLK rise of a frame the word (the seven bits before it and SDI at that rise)
//     is stored in ctrl; ctrl and se change there, and nowhere else but at reset.
//   - SEN dropped before the eighth rise: nothing is stored.
//   - Rises after the eighth while SEN is still high are ignored: nothing more is stored, and a
//     second word needs a new frame (SEN low, then high).
//   - SDO: from SEN rise until the first SCLK fall it shows ctrl[7] (with SEN low it shows ctrl[7]
//     too); each SCLK fall moves it one bit on, so a host sampling on SCLK rise reads the old
//     word's bits 7..0 on rises 1..8.  After the eighth fall SDO is 0 until SEN drops.
//
// Timing contract (what the host guarantees; flow/zapduo_ctrl.sdc says the same to the tools):
//   - SDI stable from 5 ns before each SCLK rise to 3 ns after it.
//   - SEN and rst_n change only while SCLK is low: at least 2 ns after an SCLK fall and at least
//     5 ns before the next rise (with SCLK idle low, only the second bound applies).  So SEN
//     rises at least 5 ns before a frame's first rise, and falls after the fall that follows the
//     frame's last rise.  SEN stays low for at least 20 ns between frames, and an rst_n pulse
//     lasts at least 20 ns (SDO turns back to ctrl[7], or to 0, through the clear).
//   - SDO changes after SCLK fall; the host samples it at the next rise.
//
//   SEN  ___/````````````````````````````````````````````````````\_____
//   SCLK ______/``\__/``\__/``\__/``\__/``\__/``\__/``\__/``\__________
//   rise       1     2     3     4     5     6     7     8
//   SDI  ===X=n7==X=n6==X=n5==X=n4==X=n3==X=n2==X=n1==X=n0==X==========
//   SDO  =o7======X=o6==X=o5==X=o4==X=o3==X=o2==X=o1==X=o0==X=0===X=new7
//   (o7..o0: the old word; n7..n0: the new one, stored in ctrl at rise 8; new7 = ctrl[7] after it)
//
// Registers: ctrl (8, SCLK rise, rst_n), in_sr (7, SCLK rise, rst_n), bitcnt (4, SCLK rise,
// cleared by rst_n or SEN low), out_sr (7) and out_run (1) (SCLK fall, cleared by rst_n or SEN low).

`timescale 1ns / 1ps

module zapduo_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen,
    input  logic       sdi,
    output logic       sdo,
    output logic       se,
    output logic [7:0] ctrl
);

  // SEN low or reset clears the frame state (asynchronously).
  logic frame_n;
  assign frame_n = rst_n & sen;

  // ---- input side: SCLK rise ----
  logic [3:0] bitcnt;   // rises seen in this frame, 0..8 (stops at 8)
  logic [6:0] in_sr;    // the frame's bits so far, newest in bit 0
  logic       last;     // this rise is the frame's eighth

  assign last = (bitcnt == 4'd7);

  always_ff @(posedge sclk or negedge frame_n) begin
    if (!frame_n)
      bitcnt <= 4'd0;
    else if (!bitcnt[3])
      bitcnt <= bitcnt + 4'd1;
  end

  // in_sr shifts only while SEN is high, so that SCLK on a shared bus does not toggle it.
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      in_sr <= 7'd0;
    else if (sen)
      in_sr <= {in_sr[5:0], sdi};
  end

  // bitcnt is held at 0 while SEN is low, so `last` can only be true inside a frame.
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      ctrl <= 8'h00;
    else if (last)
      ctrl <= {in_sr, sdi};
  end

  assign se = ctrl[0];

  // ---- read-back side: SCLK fall ----
  // Until the frame's first fall, SDO shows ctrl[7] directly (valid from SEN rise).  The first
  // fall copies ctrl[6:0] (still the old word: ctrl changes only at the eighth rise) into out_sr,
  // and each later fall shifts it up, filling with 0.
  logic [6:0] out_sr;
  logic       out_run;  // the frame has seen its first fall

  always_ff @(negedge sclk or negedge frame_n) begin
    if (!frame_n) begin
      out_run <= 1'b0;
      out_sr  <= 7'd0;
    end else if (!out_run) begin
      out_run <= 1'b1;
      out_sr  <= ctrl[6:0];
    end else begin
      out_sr  <= {out_sr[5:0], 1'b0};
    end
  end

  assign sdo = out_run ? out_sr[6] : ctrl[7];

endmodule
