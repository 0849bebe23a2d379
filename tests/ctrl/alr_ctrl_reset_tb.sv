// alr_ctrl power-up reset test
`timescale 1ns/1ps

module alr_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       pd;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       hold, rst, acc, exa, exb, ovf, done;
  logic [5:0] code;

  logic [12:0] seen_unknown = '0;
  int          samples = 0;
  int          extract_cycles = 0;

  alr_ctrl dut (.*);

  always #500 clk = ~clk;

  // Answer high for the first ten extraction cycles
  always @(posedge clk) begin
    if (exb === 1'b1) extract_cycles <= extract_cycles + 1;
    cmp <= #3 (extract_cycles < 10);
  end

  // Note every output bit that is x or z once pd has been applied
  wire [12:0] outputs = {hold, rst, acc, exa, exb, code, ovf, done};

  always @(negedge clk) begin
    if (pd !== 1'bx) begin
      samples++;
      for (int i = 0; i < 13; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen_unknown[i] = 1'b1;
    end
  end

  initial begin
    // Power up with pd high before the clock's first edge
    #100 pd = 1'b1;
    $display("reset: pd high from power-up");
    repeat (8) @(posedge clk);

    $display("reset: pd released");
    @(negedge clk);
    #100 pd = 1'b0;
    repeat (10) @(posedge clk);

    $display("reset: conversion started");
    start = 1'b1;
    repeat (4) @(posedge clk);
    start = 1'b0;
    repeat (200) @(posedge clk);
    if (done !== 1'b1) $display("reset: no result after 200 cycles");

    $display("reset: %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
