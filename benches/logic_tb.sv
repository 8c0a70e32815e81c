`timescale 1ns/1ps

module logic_tb;

  // LIMITS
  // Weights are in flash steps and codes in LSB, each judged against the ideal pipeline built from the
  // plusargs that set the model. The code depends on the weights only through S / w1, and without noise
  // the flash's coarse steps leave every weight off by a common few percent, so each weight is judged
  // after scaling the bank by ideal w1 / found w1, and w1 on its own by a looser ratio.
  localparam real FIRST_TOLERANCE  = 0.10;  // found w1 over ideal w1, less one
  localparam real WEIGHT_TOLERANCE = 0.5;   // flash steps, after scaling
  localparam real CODE_TOLERANCE   = 0.8;   // LSB from the ideal transfer, inside the full scale
  localparam int  CAL_CYCLES       = 20000; // longest calibration waited for
  localparam logic [11:0] SCALE    = 12'd1956;  // 1.91 with 10 fraction bits

  // CORE AND BACK END
  real        vinp = 0.6, vinn = 0.6;
  logic       clk = 1'b0, rst_n = 1'b0, mode = 1'b1;
  logic [9:1] dp, dn, cal, cal_core;
  logic [2:0] t;
  logic       fdp, fdn, fdp_core, fdn_core;
  logic       cal_start = 1'b0, cal_busy, code_valid, cal_failed;
  logic [3:0] cal_avg_log2 = 4'd0;
  logic [7:0] code;
  logic [3:0] weight_sel = 4'd1;
  logic       weight_bank = 1'b1;
  logic signed [20:0] weight, offset;

  palpump_model core (
    .vinp, .vinn, .clk, .mode, .cal(cal_core), .fdp(fdp_core), .fdn(fdn_core), .dp, .dn, .t);

  palpump_backend dut (
    .clk, .rst_n, .mode, .dp, .dn, .t, .cal_start, .cal_avg_log2, .code_scale(SCALE), .cal, .fdp, .fdn,
    .cal_busy, .code, .code_valid, .weight_sel, .weight_bank, .weight, .offset, .cal_failed);

  // CLOCK
  real half_period = 12.5;

  always #(half_period) clk = ~clk;

  // CONTROL LINES
  // The core sees CAL and the forced code after control_delay, to show that the weights do not
  // depend on where in the phase the lines change.
  real control_delay = 1.5;

  always @(cal)        cal_core <= #(control_delay) cal;
  always @(fdp, fdn)   {fdp_core, fdn_core} <= #(control_delay) {fdp, fdn};

  // MODEL PARAMETERS
  // Read as the model reads them: the plain name for every stage, an indexed name for one.
  function automatic real parameter_of(input string prefix, input int index, input string name,
                                       input real fallback);
    real value;
    parameter_of = fallback;
    if ($value$plusargs({prefix, "_", name, "=%f"}, value)) parameter_of = value;
    if (index > 0 && $value$plusargs($sformatf("%s%0d_%s=%%f", prefix, index, name), value))
      parameter_of = value;
  endfunction

  // IDEAL PIPELINE
  // Stage i moves its residue by settled * asf * vref / (u - 1) per step of D, and every later
  // stage multiplies that by its gain, so the ideal weight in flash steps (Vref/2 at the flash) is
  // that step times the later gains over the flash step.
  real ideal_weight [1:9];
  real first_step, first_gain, sha_gain, flash_step;

  task automatic ideal_pipeline();
    real gain [1:10];
    real step [1:9];
    real pump, later;
    for (int i = 1; i <= 9; i++) begin
      pump    = parameter_of("stage", i, "u", 2.20);
      step[i] = parameter_of("stage", i, "settled", 1.0) * parameter_of("stage", i, "asf", 0.98)
              * parameter_of("stage", i, "vref", 0.30) / (pump - 1.0);
      gain[i] = parameter_of("stage", i, "settled", 1.0) * parameter_of("stage", i, "asf", 0.98)
              * pump / (pump - 1.0);
    end
    flash_step = parameter_of("flash", 0, "t2", 0.15) - parameter_of("flash", 0, "t1", 0.0);
    sha_gain   = parameter_of("sha", 0, "gain", 0.89);
    later = 1.0 / flash_step;
    for (int i = 9; i >= 1; i--) begin
      ideal_weight[i] = step[i] * later;
      later = later * gain[i];
    end
    first_step = step[1];
    first_gain = gain[1];
  endtask

  function automatic real ideal_code(input real differential);
    ideal_code = 128.0 + 128.0 * first_gain * sha_gain * differential / (first_step * SCALE / 1024.0);
  endfunction

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) failures++;
    $display("check %s %0d %s", name, pass, detail);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic set_mode(input logic value);
    @(negedge clk);
    mode = value;
    half_period = value ? 12.5 : 50.0;
  endtask

  task automatic set_input(input real differential);
    vinp = 0.6 + differential / 2;
    vinn = 0.6 - differential / 2;
  endtask

  task automatic calibrate(input int average, output bit finished);
    int waited;
    @(negedge clk);
    cal_avg_log2 = 4'(average);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    waited = 0;
    while (cal_busy && waited < CAL_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    finished = !cal_busy && !cal_failed;
    $display("calibration cycles = %0d", waited);
  endtask

  // READ-BACK
  real found [1:9];

  task automatic read_bank(input logic bank);
    weight_bank = bank;
    for (int i = 1; i <= 9; i++) begin
      weight_sel = 4'(i);
      @(negedge clk);
      found[i] = $itor(weight) / 512.0;
    end
  endtask

  localparam int FIRST_RUN = 0, NOMINAL = 1;
  real saved [0:1][1:9];

  task automatic save(input int slot);
    for (int i = 1; i <= 9; i++) saved[slot][i] = found[i];
  endtask

  function automatic bit found_equals(input int slot);
    found_equals = 1;
    for (int i = 1; i <= 9; i++) if (found[i] != saved[slot][i]) found_equals = 0;
  endfunction

  task automatic check_weights(input string name, input logic bank);
    real ratio, scaled;
    read_bank(bank);
    ratio = found[1] / ideal_weight[1];
    $display("weight %0d 1 %.6f %.6f", bank, found[1], ideal_weight[1]);
    check(name, ratio - 1.0 <= FIRST_TOLERANCE && 1.0 - ratio <= FIRST_TOLERANCE,
          $sformatf("bank %0d stage 1 weight %.4f ideal %.4f", bank, found[1], ideal_weight[1]));
    for (int i = 2; i <= 9; i++) begin
      scaled = found[i] / ratio;
      $display("weight %0d %0d %.6f %.6f", bank, i, found[i], ideal_weight[i]);
      check(name, scaled - ideal_weight[i] <= WEIGHT_TOLERANCE && ideal_weight[i] - scaled <= WEIGHT_TOLERANCE,
            $sformatf("bank %0d stage %0d weight %.4f, scaled %.4f, ideal %.4f", bank, i, found[i], scaled,
                      ideal_weight[i]));
    end
  endtask

  // The reciprocal of a new w1 takes up to two rounds of about 40 cycles, so a code is waited for.
  task automatic code_of(input real differential, output int value, output bit valid);
    int waited;
    set_input(differential);
    cycles(16);
    waited = 0;
    while (code_valid !== 1'b1 && waited < 100) begin
      @(negedge clk);
      waited++;
    end
    value = code;
    valid = code_valid;
  endtask

  // DC SWEEP
  // Inside the full scale the code must be monotonic and near the ideal transfer; past either end
  // it must sit at 0 or 255.
  task automatic sweep(input string name, input int points);
    int value, previous;
    bit valid, rising;
    real differential, expected;
    previous = -1;
    rising = 1;
    for (int n = 0; n < points; n++) begin
      differential = -0.29 + 0.58 * n / (points - 1);
      code_of(differential, value, valid);
      expected = ideal_code(differential);
      $display("dc %0d %.6f %0d %.4f %0d", mode, differential, value, expected, valid);
      check({name, "_valid"}, valid, $sformatf("code_valid at %.4f V", differential));
      check({name, "_error"}, $itor(value) - expected <= CODE_TOLERANCE
                              && expected - $itor(value) <= CODE_TOLERANCE,
            $sformatf("code %0d at %.4f V, ideal %.3f", value, differential, expected));
      if (value < previous) rising = 0;
      previous = value;
    end
    check({name, "_monotonic"}, rising, "codes rise with the input");
  endtask

  task automatic beyond(input string name);
    int value;
    bit valid;
    code_of(-0.45, value, valid);
    check(name, valid && value == 0, $sformatf("code %0d at -0.45 V", value));
    code_of(-0.34, value, valid);
    check(name, valid && value == 0, $sformatf("code %0d at -0.34 V", value));
    code_of(0.34, value, valid);
    check(name, valid && value == 255, $sformatf("code %0d at +0.34 V", value));
    code_of(0.45, value, valid);
    check(name, valid && value == 255, $sformatf("code %0d at +0.45 V", value));
  endtask

  // CHANGING INPUT
  // A new level every cycle, set on the rising edge so the SHA holds it when P1 ends. The code of
  // the sample taken at one falling edge is out at the falling edge LATENCY cycles later.
  localparam int LATENCY = 11;
  localparam int LEVELS  = 64;

  task automatic stream(input string name);
    real level [0:LEVELS + LATENCY];
    int  state, errors, invalid;
    real expected;
    state = 12345;
    errors = 0;
    invalid = 0;
    for (int n = 0; n < LEVELS + LATENCY; n++) begin
      state = (state * 1103515245 + 12345) & 32'h7fffffff;
      level[n] = -0.28 + 0.56 * (state % 10000) / 9999.0;
      @(posedge clk);
      set_input(level[n]);
      @(negedge clk);
      if (n >= LATENCY) begin
        expected = ideal_code(level[n - LATENCY]);
        if (code_valid !== 1'b1) invalid++;
        if ($itor(code) - expected > CODE_TOLERANCE || expected - $itor(code) > CODE_TOLERANCE) errors++;
      end
    end
    check({name, "_valid"}, invalid == 0, $sformatf("%0d of %0d codes not valid", invalid, LEVELS));
    check({name, "_error"}, errors == 0, $sformatf("%0d of %0d codes off the ideal of their sample", errors, LEVELS));
  endtask

  // SEQUENCE
  bit finished;

  initial begin
    ideal_pipeline();

    // reset
    cycles(4);
    rst_n = 1'b1;
    cycles(60);
    check("reset_state", cal === 9'b0 && fdp === 1'b0 && fdn === 1'b0 && cal_busy === 1'b0
                         && code_valid === 1'b1, "idle and converting after reset");
    read_bank(1'b0);
    save(NOMINAL);

    // calibration of unequal stages at 40 MS/s, lines changed 1.5 ns after CLK
    calibrate(0, finished);
    check("calibration_40", finished, "calibration at 40 MS/s ends without failure");
    check_weights("calibration_40", 1'b1);
    save(FIRST_RUN);

    // the same with the lines changed late in the phase and four conversions a setting
    control_delay = half_period - 1.5;
    calibrate(2, finished);
    control_delay = 1.5;
    read_bank(1'b1);
    check("change_instant", finished && found_equals(FIRST_RUN),
          "weights equal with the lines changed 1.5 ns and T/2 - 1.5 ns after CLK");

    // codes of held inputs at 40 MS/s
    sweep("dc_40", 41);
    beyond("full_scale_40");
    stream("stream_40");

    // a mode change part way through: the run stops and no bank changes
    @(negedge clk);
    cal_avg_log2 = 4'd0;
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    cycles(120);
    check("mode_change", cal_busy === 1'b1 && cal[5] === 1'b1, "calibration reached stage 5 before the change");
    set_mode(1'b0);
    cycles(3);
    check("mode_change", cal_busy === 1'b0 && cal === 9'b0 && fdp === 1'b0 && fdn === 1'b0
                         && cal_failed === 1'b1, "run ended, CAL and forced code released, failure flagged");
    read_bank(1'b1);
    check("mode_change", found_equals(FIRST_RUN), "40 MS/s bank kept its weights");
    read_bank(1'b0);
    check("mode_change", found_equals(NOMINAL), "10 MS/s bank kept its weights");

    // the 10 MS/s bank on its own
    calibrate(1, finished);
    check("calibration_10", finished, "calibration at 10 MS/s ends without failure");
    check_weights("calibration_10", 1'b0);
    sweep("dc_10", 9);
    stream("stream_10");

    // a reset part way through: every register returns to its reset value
    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    cycles(60);
    check("reset_during_calibration", cal_busy === 1'b1, "calibration running before the reset");
    rst_n = 1'b0;
    cycles(2);
    check("reset_during_calibration", cal === 9'b0 && fdp === 1'b0 && fdn === 1'b0 && cal_busy === 1'b0
                                      && code_valid === 1'b0 && cal_failed === 1'b0,
          "outputs at their reset values while reset is asserted");
    rst_n = 1'b1;
    cycles(60);
    read_bank(1'b0);
    check("reset_during_calibration", found_equals(NOMINAL), "10 MS/s bank nominal after the reset");
    read_bank(1'b1);
    check("reset_during_calibration", found_equals(NOMINAL), "40 MS/s bank nominal after the reset");
    check("reset_during_calibration", code_valid === 1'b1 && cal_busy === 1'b0, "converting after the reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic_tb done");
    $finish;
  end

endmodule
