// Back end of the palpump ADC, from the raw decisions to the 8-bit code.
module palpump_backend (
  input  logic               clk,           // CLK of the core
  input  logic               rst_n,         // asynchronous reset, active low
  input  logic               mode,          // 1 = 40 MS/s, 0 = 10 MS/s; selects the weight bank
  input  logic [9:1]         dp, dn,        // stage decisions: D = +1, 0, -1 as (dp, dn) = (1,0), (0,0), (0,1)
  input  logic [2:0]         t,             // flash thermometer, thresholds -Vref/2, 0, +Vref/2
  input  logic               cal_start,     // one-cycle pulse: calibrate the bank of the present mode
  input  logic [3:0]         cal_avg_log2,  // 2^n conversions averaged for each forced setting (0 = one)
  input  logic [11:0]        code_scale,    // u_nom times the SHA gain, unsigned with 10 fraction bits; 1.91 by default
  output logic [9:1]         cal,           // one-hot stage under calibration (its input shorted)
  output logic               fdp, fdn,      // forced code of that stage, same encoding as dp, dn
  output logic               cal_busy,
  output logic [7:0]         code,
  output logic               code_valid,
  input  logic [3:0]         weight_sel,    // stage 1 to 9 for the read-back
  input  logic               weight_bank,   // bank of the read-back, 1 = 40 MS/s
  output logic signed [20:0] weight,        // one edge after weight_sel; 9 fraction bits, in flash steps
  output logic signed [20:0] offset,        // B(0) of that stage, same format
  output logic               cal_failed     // the last calibration ended early and changed no bank
);

  logic rst_sync_n;

  palpump_reset_sync reset_sync (.clk, .rst_n, .rst_sync_n);

  // MODE
  // After a mode change the samples in flight were taken at the other rate, so the outputs wait
  // for the alignment to fill again.
  localparam logic [3:0] FILL = 4'd12;

  logic       mode_q;
  logic [3:0] filled;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode_q <= 1'b1;
      filled <= '0;
    end else begin
      mode_q <= mode;
      if (mode != mode_q)   filled <= '0;
      else if (filled != FILL) filled <= filled + 4'd1;
    end

  // ALIGNMENT
  logic [9:1] aligned_p, aligned_n;
  logic [2:0] aligned_t;

  palpump_align align (
    .clk, .rst_n(rst_sync_n), .dp, .dn, .t, .aligned_p, .aligned_n, .aligned_t);

  // WEIGHTED SUM
  logic [9:1][20:0]   weights;
  logic [9:1]         active;
  logic signed [24:0] sum, sum_q;
  logic               sum_valid;

  palpump_sum weighted (
    .dp(aligned_p), .dn(aligned_n), .t(aligned_t), .weights, .active, .sum);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sum_q     <= '0;
      sum_valid <= 1'b0;
    end else begin
      sum_q     <= sum;
      sum_valid <= filled == FILL && !cal_busy;
    end

  // CALIBRATION
  logic [19:0] first_weight;

  palpump_calibration calibration (
    .clk, .rst_n(rst_sync_n), .mode(mode_q), .cal_start, .cal_avg_log2, .sum(sum_q),
    .weights, .active, .first_weight, .cal, .fdp, .fdn, .busy(cal_busy), .failed(cal_failed),
    .weight_sel, .weight_bank, .weight, .offset);

  // CODE
  logic [23:0] gain;
  logic        gain_ready;

  palpump_reciprocal reciprocal (
    .clk, .rst_n(rst_sync_n), .first_weight, .code_scale, .gain, .ready(gain_ready));

  palpump_code coder (
    .clk, .rst_n(rst_sync_n), .sum(sum_q), .sum_valid, .gain, .gain_ready, .code, .code_valid);

endmodule
