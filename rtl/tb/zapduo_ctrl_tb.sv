`timescale 1ns / 1ps

// self-checking, against the model
module zapduo_ctrl_tb;

  localparam int   SEED   = 20240607;
  localparam int   FRAMES = 3000;
  localparam real  T_SU   = 5.0;   // setup and lead, ns
  localparam real  T_H    = 3.0;   // sdi hold, ns
  localparam real  T_AF   = 2.0;   // after a fall, ns
  localparam real  T_HH   = 1.0;   // host's sdo hold, ns

  logic       rst_n, sclk, sen, sdi;
  logic       sdo, se, gs;
  logic [7:0] ctrl;

  zapduo_ctrl dut (
      .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .se(se), .gs(gs),
      .ctrl(ctrl));

  zapduo_ctrl_model model (.rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi));

  int   seed = SEED;
  int   checks = 0;
  int   failures = 0;
  real  period = 20.0;          // this frame's sclk, ns

  function automatic int urange(int lo, int hi);  // uniform, integer
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  function automatic real rrange(real lo, real hi);  // uniform, 10 ps steps
    int steps;
    steps = int'((hi - lo) * 100.0);
    return lo + urange(0, steps) / 100.0;
  endfunction

  task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.3f ns: %s = %b, expected %b", $realtime, what, got, want);
    end
  endtask

  task automatic check_state(input string where);
    check({where, ": ctrl"}, ctrl, model.word);
    check({where, ": se"}, {7'd0, se}, {7'd0, model.word[0]});
    check({where, ": gs"}, {7'd0, gs}, {7'd0, model.word[1]});
  endtask

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // between frames
  task automatic idle(input real t);
    #(t);
    check_state("idle");
    check("sdo idle", {7'd0, sdo}, {7'd0, model.word[7]});
  endtask

  task automatic reset_low();
    rst_n = 1'b0;
    #(1.0);
    check("ctrl in reset", ctrl, 8'h00);
    check("se in reset", {7'd0, se}, 8'h00);
    check("gs in reset", {7'd0, gs}, 8'h00);
    check("sdo in reset", {7'd0, sdo}, 8'h00);
    #(rrange(20.0, 40.0));
  endtask

  // n sclk cycles from r
  task automatic clock_bits(input real r, input int n, input logic [63:0] bits);
    real t_sdi, fall;
    logic want;
    for (int i = 0; i < n; i++) begin
      wait_until(r);
      want = model.sdo_at_rise(model.nrise + 1);
      check("sdo at rise", {7'd0, sdo}, {7'd0, want});
      sclk = 1'b1;
      #(T_HH);
      check("sdo held after rise", {7'd0, sdo}, {7'd0, want});
      t_sdi = r + rrange(T_H, period - T_SU);
      fall = r + period / 2;
      if (t_sdi < fall) begin
        wait_until(t_sdi);
        sdi = bits[62-i];
      end
      wait_until(fall);
      sclk = 1'b0;
      #(0.5);
      check_state("at fall");
      if (i + 1 < n && t_sdi >= fall) begin
        wait_until(t_sdi);
        sdi = bits[62-i];
      end
      r = r + period;
    end
  endtask

  // one frame, reset optional
  task automatic frame(input logic [7:0] word, input int n, input int reset_at,
                       input bit reset_keep_sen, input int reset_more);
    logic [63:0] bits;
    real lead, t0;
    bits = {word, 24'($random(seed)), 32'($random(seed))};
    sen = 1'b1;
    t0 = $realtime;
    lead = rrange(T_SU, 3 * T_SU);
    #(rrange(0.0, lead - T_SU)) sdi = bits[63];
    if (reset_at > 0 && reset_at < n) begin
      clock_bits(t0 + lead, reset_at, bits);
      #(rrange(T_AF, T_SU));
      reset_low();
      if (reset_keep_sen) begin
        sdi = 1'($random(seed));
        rst_n = 1'b1;
        lead = rrange(T_SU, 3 * T_SU);
        clock_bits($realtime + lead, reset_more, {sdi, 31'($random(seed)), 32'($random(seed))});
      end else begin
        sen = 1'b0;
        #(rrange(T_AF, 10.0));
        rst_n = 1'b1;
        return;
      end
    end else begin
      clock_bits(t0 + lead, n, bits);
    end
    #(rrange(T_AF, T_SU));
    sen = 1'b0;
    sdi = 1'($random(seed));
  endtask

  initial begin
    int kind, n;
    logic [7:0] w;
    rst_n = 1'b0;
    sclk  = 1'b0;
    sen   = 1'b0;
    sdi   = 1'b0;
    #(1.0);
    check("ctrl at power-up reset", ctrl, 8'h00);
    check("se at power-up reset", {7'd0, se}, 8'h00);
    check("gs at power-up reset", {7'd0, gs}, 8'h00);
    check("sdo at power-up reset", {7'd0, sdo}, 8'h00);
    #(30.0) rst_n = 1'b1;
    idle(10.0);

    for (int f = 0; f < FRAMES; f++) begin
      period = (urange(0, 9) < 8) ? 20.0 : 100.0;  // 50 or 10 MHz
      w = 8'($random(seed));
      kind = urange(0, 99);
      if (kind < 60) begin                  // whole word
        frame(w, 8, 0, 0, 0);
      end else if (kind < 75) begin         // extra clocks
        frame(w, urange(9, 40), 0, 0, 0);
      end else if (kind < 90) begin         // sen dropped early
        frame(w, urange(0, 7), 0, 0, 0);
      end else if (kind < 95) begin         // reset, sen low
        frame(w, 8, urange(1, 7), 0, 0);
      end else begin                        // reset, sen high
        frame(w, 8, urange(1, 7), 1, urange(0, 10));
      end
      idle(rrange(20.0, 60.0));
    end

    $display("checks = %0d", checks);
    if (checks == 0) begin
      $display("no check was made");
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
