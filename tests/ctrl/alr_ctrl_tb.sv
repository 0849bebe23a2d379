// alr_ctrl testbench
`timescale 1ns/1ps

module alr_ctrl_tb;

  localparam logic [5:0] P_HOLD     = 6'b100000;
  localparam logic [5:0] P_RST      = 6'b010000;
  localparam logic [5:0] P_RST_DONE = 6'b010001;
  localparam logic [5:0] P_ACC      = 6'b001000;
  localparam logic [5:0] P_HALF     = 6'b000100;
  localparam logic [5:0] P_EXT      = 6'b000110;
  localparam logic [5:0] P_LAST     = 6'b000000;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       hold, rst, acc, exa, exb, ovf, done;
  logic [5:0] code;

  int  failures = 0;
  real x = 0.0;
  real residual = 0.0;

  alr_ctrl dut (.*);

  always #500 clk = ~clk;

  initial $timeformat(-9, 0, " ns", 0);

  // Integrator and comparator stand-in
  // The residual is counted in full extraction steps. The mode seen at the
  // falling edge acts in that cycle's phi2, and the strobe at the next rising
  // edge judges it, with cmp valid 3 ns later.
  logic [3:0] mode;
  always @(negedge clk) mode <= {hold | rst, acc, exa, exb};
  always @(posedge clk) begin
    if (mode[3] === 1'b1) residual = 0.0;
    else residual = residual + (mode[2] ? x / 64.0 : 0.0)
                             - (mode[1] ? 0.5 : 0.0) - (mode[0] ? 0.5 : 0.0);
    cmp <= #3 (residual > 0.0);
  end

  // Flag unknown outputs once pd has reset the design
  // The XOR reduction is x when any bit is x or z; $isunknown of a
  // concatenation is not reliable in Icarus.
  always @(negedge clk) begin
    if ($time > 1 && ^{hold, rst, acc, exa, exb, code, ovf, done} === 1'bx) begin
      $display("FAIL unknown output at %t", $time);
      failures++;
    end
  end

  // Run-length record of the mode outputs, sampled at falling edges
  logic [5:0] run_pattern [0:31];
  int         run_length  [0:31];
  int         run_count;
  logic [5:0] expect_pattern [0:31];
  int         expect_length  [0:31];
  int         expect_count;

  function automatic logic [5:0] pattern();
    return {hold, rst, acc, exa, exb, done};
  endfunction

  // Record until done has been high for three samples or max_cycles pass.
  // start is pulsed for three cycles at samples poke_a and poke_b (0 for none).
  task automatic record(input int max_cycles, input int poke_a, input int poke_b);
    logic seen_low;
    int   high_count;
    int   release_at;
    logic [5:0] sample;
    run_count  = 0;
    seen_low   = 1'b0;
    high_count = 0;
    release_at = -1;
    for (int n = 1; n <= max_cycles; n++) begin
      @(negedge clk);
      sample = pattern();
      if (run_count > 0 && run_pattern[run_count - 1] == sample) begin
        run_length[run_count - 1]++;
      end else if (run_count < 32) begin
        run_pattern[run_count] = sample;
        run_length[run_count]  = 1;
        run_count++;
      end
      if (!done) seen_low = 1'b1;
      if (done && seen_low) high_count++;
      if (n == poke_a || n == poke_b) begin
        #200 start = 1'b1;
        release_at = n + 3;
      end
      if (n == release_at) start = 1'b0;
      if (high_count == 3) break;
    end
    start = 1'b0;
  endtask

  task automatic expect_clear();
    expect_count = 0;
  endtask

  task automatic expect_run(input logic [5:0] p, input int length);
    expect_pattern[expect_count] = p;
    expect_length[expect_count]  = length;
    expect_count++;
  endtask

  task automatic expect_conversion(input int exp_code);
    expect_run(P_ACC, 64);
    expect_run(P_HALF, 1);
    if (exp_code == 63) begin
      expect_run(P_EXT, 63);
      expect_run(P_LAST, 1);
    end else begin
      expect_run(P_EXT, exp_code + 1);
    end
    expect_run(P_RST_DONE, 3);
  endtask

  // Compare the record with the expected runs; the last run is open-ended
  task automatic check_runs(input string name);
    logic ok;
    ok = (run_count == expect_count);
    for (int i = 0; ok && i < expect_count; i++) begin
      if (run_pattern[i] != expect_pattern[i]) ok = 1'b0;
      if (i < expect_count - 1 && run_length[i] != expect_length[i]) ok = 1'b0;
    end
    if (!ok) begin
      $display("FAIL %s: sequence differs", name);
      for (int i = 0; i < run_count; i++)
        $display("  got %06b x %0d", run_pattern[i], run_length[i]);
      for (int i = 0; i < expect_count; i++)
        $display("  want %06b x %0d", expect_pattern[i], expect_length[i]);
      failures++;
    end
  endtask

  task automatic check_result(input string name, input int exp_code, input logic exp_ovf);
    if (code !== exp_code[5:0] || ovf !== exp_ovf || done !== 1'b1) begin
      $display("FAIL %s: code %0d ovf %b done %b, want code %0d ovf %b",
               name, code, ovf, done, exp_code, exp_ovf);
      failures++;
    end else begin
      $display("  %s: code %0d ovf %b", name, code, ovf);
    end
  endtask

  // One conversion from the idle or done state with start at sample 0
  task automatic convert(input string name, input real value, input int exp_code,
                         input logic exp_ovf);
    logic was_done;
    x = value;
    was_done = done;
    @(negedge clk);
    #100 start = 1'b1;
    record(300, 0, 0);
    expect_clear();
    if (was_done) begin
      expect_run(P_RST_DONE, 2);
      expect_run(P_RST, 2);
    end else begin
      expect_run(P_RST, 4);
    end
    expect_conversion(exp_code);
    check_runs(name);
    check_result(name, exp_code, exp_ovf);
  endtask

  task automatic check_reset_state(input string name);
    if (hold !== 1'b1 || rst !== 1'b0 || acc !== 1'b0 || exa !== 1'b0 || exb !== 1'b0
        || code !== 6'd0 || ovf !== 1'b0 || done !== 1'b0) begin
      $display("FAIL %s: outputs %b %b %b %b %b %0d %b %b after pd", name,
               hold, rst, acc, exa, exb, code, ovf, done);
      failures++;
    end else begin
      $display("  %s: reset at once", name);
    end
  endtask

  // Release pd 100 ns after a falling edge
  task automatic release_pd();
    @(negedge clk);
    #100 pd = 1'b0;
  endtask

  initial begin
    $display("test: wake-up with start during wake-up");
    repeat (5) @(posedge clk);
    x = 16.0;
    release_pd();
    record(300, 8, 0);
    expect_clear();
    expect_run(P_HOLD, 2);
    expect_run(P_RST, 18);
    expect_conversion(16);
    check_runs("wake with start");
    check_result("wake with start", 16, 1'b0);

    $display("test: start in the last wake-up cycle");
    #237 pd = 1'b1;
    #1 check_reset_state("pd after done");
    repeat (3) @(posedge clk);
    x = 48.0;
    release_pd();
    record(300, 16, 0);
    expect_clear();
    expect_run(P_HOLD, 2);
    expect_run(P_RST, 18);
    expect_conversion(48);
    check_runs("start in last wake cycle");
    check_result("start in last wake cycle", 48, 1'b0);

    $display("test: wake-up without start stays idle");
    #237 pd = 1'b1;
    repeat (3) @(posedge clk);
    release_pd();
    record(60, 0, 0);
    expect_clear();
    expect_run(P_HOLD, 2);
    expect_run(P_RST, 58);
    check_runs("idle after wake");
    if (run_length[run_count - 1] != 58) begin
      $display("FAIL idle after wake: %0d idle cycles", run_length[run_count - 1]);
      failures++;
    end

    $display("test: codes");
    convert("x = 16 from idle", 16.0, 16, 1'b0);
    convert("x = 0", 0.0, 0, 1'b0);
    convert("x = 1", 1.0, 1, 1'b0);
    convert("x = 48", 48.0, 48, 1'b0);
    convert("x = 62", 62.0, 62, 1'b0);
    convert("x = 63", 63.0, 63, 1'b0);
    convert("x = 63.4", 63.4, 63, 1'b0);
    convert("x = 63.6 overflows", 63.6, 63, 1'b1);
    convert("x = 80 overflows", 80.0, 63, 1'b1);
    convert("x = 15.4 rounds down", 15.4, 15, 1'b0);
    convert("x = 15.6 rounds up", 15.6, 16, 1'b0);
    convert("x = -5 gives 0", -5.0, 0, 1'b0);
    convert("x = 0.4 gives 0", 0.4, 0, 1'b0);

    $display("test: start during a conversion is ignored");
    x = 30.0;
    @(negedge clk);
    #100 start = 1'b1;
    record(300, 40, 90);
    expect_clear();
    expect_run(P_RST_DONE, 2);
    expect_run(P_RST, 2);
    expect_conversion(30);
    check_runs("start during conversion");
    check_result("start during conversion", 30, 1'b0);

    $display("test: done holds");
    record(200, 0, 0);
    if (run_count != 1 || run_pattern[0] != P_RST_DONE || run_length[0] != 200) begin
      $display("FAIL done holds: %0d runs, first %06b x %0d", run_count, run_pattern[0],
               run_length[0]);
      failures++;
    end
    check_result("done holds", 30, 1'b0);

    $display("test: pd aborts accumulation");
    x = 40.0;
    @(negedge clk);
    #100 start = 1'b1;
    repeat (30) @(posedge clk);
    start = 1'b0;
    if (acc !== 1'b1) begin
      $display("FAIL pd in accumulation: not accumulating");
      failures++;
    end
    #237 pd = 1'b1;
    #1 check_reset_state("pd in accumulation");

    $display("test: pd aborts extraction");
    repeat (3) @(posedge clk);
    release_pd();
    start = 1'b1;
    repeat (20 + 64 + 1 + 10) @(posedge clk);
    start = 1'b0;
    if (exb !== 1'b1) begin
      $display("FAIL pd in extraction: not extracting");
      failures++;
    end
    #411 pd = 1'b1;
    #1 check_reset_state("pd in extraction");

    $display("test: conversion after abort");
    repeat (3) @(posedge clk);
    release_pd();
    repeat (30) @(posedge clk);
    convert("x = 20 after abort", 20.0, 20, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  // Guard against a hung sequence
  initial begin
    #20_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
