// Testbench that drives the palpump model with a tone and a calibration schedule and logs its decisions.
`timescale 1ns/1ps

module model_tb;

  // SETTINGS
  real period, frequency, amplitude;
  integer cycles, schedule_file, log_file, status, cycle, average, use_backend, mode_value;
  string schedule_name, log_name;

  initial begin
    if (!$value$plusargs("backend=%d", use_backend)) use_backend = 0;
    if (!$value$plusargs("cal_avg_log2=%d", average)) average = 0;
    if (!$value$plusargs("mode=%d", mode_value)) mode_value = 1;
    if (!$value$plusargs("period_ns=%f", period)) period = 25.0;
    if (!$value$plusargs("tone_hz=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("schedule=%s", schedule_name)) schedule_name = "";
    if (!$value$plusargs("log=%s", log_name)) log_name = "model_tb.log";
  end

  // CLOCK
  // Cycle k starts with CLK low at k * period, as in the converter bench.
  logic clk = 1'b0;
  initial begin
    #0.001;
    forever begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  end

  // TONE
  // The input is updated every 0.25 ns off the phase edges, so each sample lags by the same time.
  real vinp = 0.6, vinn = 0.6;
  real phase;
  initial begin
    #0.05;
    forever begin
      phase = 2.0 * 3.141592653589793 * frequency * $realtime * 1.0e-9;
      vinp = 0.6 + amplitude / 2 * $sin(phase);
      vinn = 0.6 - amplitude / 2 * $sin(phase);
      #0.25;
    end
  end

  // CALIBRATION SCHEDULE
  // One line a cycle: cycle, odd CAL mask and code, even CAL mask and code (mask bit k-1 is stage k).
  // Odd stages take theirs 1.5 ns after CLK falls, even stages 1.5 ns after it rises. Where an odd and
  // an even window overlap, the shared code follows the stage that amplifies next, switched 0.15 ns
  // after the phase edges as in the converter bench.
  logic [9:1] cal = '0;
  integer odd_mask = 0, even_mask = 0, odd_code = 0, even_code = 0;
  integer line_cycle, next_odd_mask, next_odd_code, next_even_mask, next_even_code;
  logic late_p1 = 1'b0;
  always @(clk) late_p1 <= #1.35 clk;

  integer code;
  always @* begin
    if (odd_mask != 0 && even_mask != 0)
      code = late_p1 ? odd_code : even_code;
    else
      code = (odd_mask != 0 ? odd_code : 0) + (even_mask != 0 ? even_code : 0);
  end
  wire fdp = code > 0;
  wire fdn = code < 0;

  initial begin
    if (schedule_name != "") begin
      schedule_file = $fopen(schedule_name, "r");
      if (schedule_file == 0) begin
        $display("model_tb: cannot open %s", schedule_name);
        $fatal(1);
      end
      while (!$feof(schedule_file)) begin
        status = $fscanf(schedule_file, "%d %d %d %d %d\n", line_cycle, next_odd_mask, next_odd_code,
                         next_even_mask, next_even_code);
        if (status != 5) begin
          $display("model_tb: bad line in %s", schedule_name);
          $fatal(1);
        end
        #(line_cycle * period - $realtime);
        #1.5;
        odd_mask = next_odd_mask;
        odd_code = next_odd_code;
        cal[1] = odd_mask[0]; cal[3] = odd_mask[2]; cal[5] = odd_mask[4]; cal[7] = odd_mask[6]; cal[9] = odd_mask[8];
        #(period / 2);
        even_mask = next_even_mask;
        even_code = next_even_code;
        cal[2] = even_mask[1]; cal[4] = even_mask[3]; cal[6] = even_mask[5]; cal[8] = even_mask[7];
      end
      $fclose(schedule_file);
    end
  end

  // BACK END
  // With +backend=1 the back end runs the calibration and its CAL and forced code reach the model 1.5 ns
  // after the clock edge, inside the reset pulse of the stage's sample phase.
  logic [9:1] model_cal, dp, dn;
  logic [2:0] t;
  logic model_fdp, model_fdn;
  logic [7:0] code_out;
  logic code_valid, cal_busy, cal_failed;
  wire mode = mode_value != 0;

`ifdef BACKEND
  logic rst_n = 1'b0, cal_start = 1'b0;
  logic [9:1] backend_cal;
  logic backend_fdp, backend_fdn;
  logic [9:1] delayed_cal = '0;
  logic delayed_fdp = 1'b0, delayed_fdn = 1'b0;

  palpump_backend backend (
    .clk(clk), .rst_n(rst_n), .mode(mode), .dp(dp), .dn(dn), .t(t), .cal_start(cal_start),
    .cal_avg_log2(average[3:0]), .code_scale(12'd1956), .cal(backend_cal), .fdp(backend_fdp),
    .fdn(backend_fdn), .cal_busy(cal_busy), .code(code_out), .code_valid(code_valid), .weight_sel(4'd1),
    .weight_bank(1'b1), .weight(), .offset(), .cal_failed(cal_failed));

  always @(backend_cal) delayed_cal <= #1.5 backend_cal;
  always @(backend_fdp, backend_fdn) {delayed_fdp, delayed_fdn} <= #1.5 {backend_fdp, backend_fdn};

  initial begin
    #(4 * period) rst_n = 1'b1;
    #(4 * period + period / 4) cal_start = use_backend != 0;
    #(period) cal_start = 1'b0;
  end

  assign model_cal = use_backend != 0 ? delayed_cal : cal;
  assign model_fdp = use_backend != 0 ? delayed_fdp : fdp;
  assign model_fdn = use_backend != 0 ? delayed_fdn : fdn;
`else
  assign {code_out, code_valid, cal_busy, cal_failed} = '0;
  assign model_cal = cal;
  assign model_fdp = fdp;
  assign model_fdn = fdn;
`endif

  // MODEL
  palpump_model dut (.vinp(vinp), .vinn(vinn), .clk(clk), .mode(mode), .cal(model_cal), .fdp(model_fdp),
                     .fdn(model_fdn), .dp(dp), .dn(dn), .t(t));

  // LOG
  // Odd stages are read a quarter period into each cycle, even stages and the flash three quarters in.
  logic [9:1] odd_dp, odd_dn;
  initial begin
    log_file = $fopen(log_name, "w");
    for (cycle = 0; cycle < cycles; cycle++) begin
      #(cycle * period + period / 4 - $realtime);
      odd_dp = dp;
      odd_dn = dn;
      #(cycle * period + 3 * period / 4 - $realtime);
      $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, odd_dp, odd_dn, dp, dn, t, code_out,
                code_valid === 1'b1, cal_busy === 1'b1, cal_failed === 1'b1);
    end
    $fclose(log_file);
    $finish;
  end

endmodule
