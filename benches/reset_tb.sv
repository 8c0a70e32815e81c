`timescale 1ns/1ps

module reset_tb;

  logic        clk = 1'b0, rst_n = 1'b1;
  logic [9:1]  cal;
  logic        fdp, fdn, cal_busy, code_valid, cal_failed;
  logic [7:0]  code;
  logic signed [20:0] weight, offset;

  palpump_backend dut (
    .clk, .rst_n, .mode(1'b1), .dp(9'b0), .dn(9'b0), .t(3'b011), .cal_start(1'b0), .cal_avg_log2(4'd0),
    .code_scale(12'd1956), .cal, .fdp, .fdn, .cal_busy, .code, .code_valid, .weight_sel(4'd1),
    .weight_bank(1'b1), .weight, .offset, .cal_failed);

  always #12.5 clk = ~clk;

  wire [63:0] outputs = {cal, fdp, fdn, cal_busy, code, code_valid, weight, offset, cal_failed};

  // A bit counts once, however many of the instants find it unknown.
  logic [63:0] unknown = '0;

  task automatic look(input string when);
    for (int b = 0; b < 64; b++) if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
    $display("look %s %b", when, outputs);
  endtask

  initial begin
    #30 rst_n = 1'b0;
    #1 look("asserted");
    repeat (3) @(negedge clk);
    look("held");
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    look("released");
    repeat (60) @(negedge clk);
    look("running");
    $display("outputs = 64");
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_tb done");
    $finish;
  end

endmodule
