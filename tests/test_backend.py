import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import logic  # noqa: E402
import record_decisions  # noqa: E402
import reset  # noqa: E402
from palpump.calibration import back_end_sum, flash_value, nominal_weights, output_codes  # noqa: E402
from palpump.waveform import MeasurementError  # noqa: E402
from tests.pipeline import convert  # noqa: E402

CASE = ROOT / "tests" / "cases" / "conv_tt1_decisions.txt"
STEP = 1 / 512  # LSB of the back end's weights
GAINS = [1.80, 1.74, 1.86, 1.78, 1.82, 1.76, 1.84, 1.79, 1.81]

# REPLAY TESTBENCH
# A stand-in for the core at 40 MS/s. It keeps CAL and the forced code of every half period, and shows
# the later stages and the flash the recorded bits of a setting only when the forced stage held that
# setting through its sample and amplify phases and the half period before them; any other forced
# sample gets all +1 and a full flash, which a wrongly kept conversion would carry into the weight.
REPLAY_TB = r"""
`timescale 1ns/1ps

module replay_tb;

  localparam int HALVES = 4096;

  logic        clk = 1'b0, rst_n = 1'b0, cal_start = 1'b0;
  logic [9:1]  dp = '0, dn = '0, cal;
  logic [2:0]  t = 3'b011;
  logic        fdp, fdn, cal_busy, code_valid, cal_failed;
  logic [7:0]  code;
  logic [3:0]  weight_sel = 4'd1;
  logic signed [20:0] weight, offset;

  logic [20:0] readings [0:26];        // {dp[9:1], dn[9:1], t[2:0]} at 3 (stage - 1) + setting + 1
  logic [10:0] control [0:HALVES-1];   // {cal[9:1], fdp, fdn} in the half period ending at each edge
  int          half = 1;                 // CLK rises first, at T/2

  palpump_backend dut (
    .clk, .rst_n, .mode(1'b1), .dp, .dn, .t, .cal_start, .cal_avg_log2(4'd0), .code_scale(12'd1956),
    .cal, .fdp, .fdn, .cal_busy, .code, .code_valid, .weight_sel, .weight_bank(1'b1), .weight, .offset,
    .cal_failed);

  always #12.5 clk = ~clk;

  // -1: no stage before `later` forced, -2: a forced stage changed, else the row of the reading
  function automatic int source(input int sample, input int later);
    int row, first;
    bit forced, held;
    row = -1;
    for (int stage = 1; stage < later; stage++) begin
      first = stage % 2 ? 2 * (sample + 1 + (stage - 1) / 2) + 1 : 2 * (sample + stage / 2) + 2;
      if (first - 1 < 0 || first + 1 >= HALVES) continue;
      forced = 0;
      held = 1;
      for (int h = first - 1; h <= first + 1; h++) begin
        if (control[h][stage + 1]) forced = 1;
        else held = 0;
        if (control[h][1:0] != control[first][1:0]) held = 0;
      end
      if (forced) begin
        if (!held || row != -1) return -2;
        row = 3 * (stage - 1) + (control[first][1] ? 2 : control[first][0] ? 0 : 1);
      end
    end
    return row;
  endfunction

  task automatic show(input int stage, input int sample);
    int row;
    row = source(sample, stage);
    if (stage == 10) t <= row == -2 ? 3'b111 : row == -1 ? 3'b011 : readings[row][2:0];
    else begin
      dp[stage] <= row == -2 ? 1'b1 : row == -1 ? 1'b0 : readings[row][11 + stage];
      dn[stage] <= row == -2 ? 1'b0 : row == -1 ? 1'b0 : readings[row][2 + stage];
    end
  endtask

  // Each stage's bits are set half a cycle before the back end reads them.
  always @(clk) begin
    control[half] = {cal, fdp, fdn};
    if (clk) for (int j = 1; j <= 9; j += 2) show(j, (half + 1) / 2 - 2 - (j - 1) / 2);
    else begin
      for (int j = 2; j <= 8; j += 2) show(j, half / 2 - 1 - j / 2);
      show(10, half / 2 - 6);
    end
    half++;
  end

  initial begin
    $readmemb("readings.mem", readings);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (60) @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    for (int n = 0; n < 1000 && cal_busy; n++) @(negedge clk);
    $display("busy %0d failed %0d", cal_busy, cal_failed);
    for (int j = 1; j <= 9; j++) begin
      weight_sel = 4'(j);
      @(negedge clk);
      $display("weight %0d %0d %0d", j, weight, offset);
    end
    $display("replay done");
    $finish;
  end

endmodule
"""


# CODE TESTBENCH
# Decisions held long enough for the alignment, with the nominal weights of reset, so the code of
# each held vector is the Python back end's code of that vector alone.
CODE_TB = r"""
`timescale 1ns/1ps

module code_tb;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [9:1]  dp = '0, dn = '0, cal;
  logic [2:0]  t = '0;
  logic        fdp, fdn, cal_busy, code_valid, cal_failed;
  logic [7:0]  code;
  logic [11:0] scale;
  logic signed [20:0] weight, offset;
  logic [20:0] vectors [0:VECTORS-1];  // {dp[9:1], dn[9:1], t[2:0]}

  palpump_backend dut (
    .clk, .rst_n, .mode(1'b1), .dp, .dn, .t, .cal_start(1'b0), .cal_avg_log2(4'd0), .code_scale(scale),
    .cal, .fdp, .fdn, .cal_busy, .code, .code_valid, .weight_sel(4'd1), .weight_bank(1'b1), .weight,
    .offset, .cal_failed);

  always #12.5 clk = ~clk;

  initial begin
    if (!$value$plusargs("scale=%d", scale)) scale = 12'd1956;
    $readmemb("vectors.mem", vectors);
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (60) @(negedge clk);
    for (int n = 0; n < VECTORS; n++) begin
      {dp, dn, t} = vectors[n];
      repeat (20) @(negedge clk);
      $display("code %0d %0d %0d", n, code, code_valid);
    end
    $display("code done");
    $finish;
  end

endmodule
"""


def held_codes(text, count):
    """Code of each held vector, refusing a missing, invalid or garbled one."""
    lines = text.splitlines()
    if "code done" not in lines:
        raise MeasurementError("the code testbench did not reach its end")
    codes = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["code"] and fields != ["code", "done"]:
            if len(fields) != 4 or not all(field.isdigit() for field in fields[1:]) or fields[3] != "1":
                raise MeasurementError(f"garbled or invalid code line '{line}'")
            codes[int(fields[1])] = int(fields[2])
    if sorted(codes) != list(range(count)):
        raise MeasurementError("a vector's code is missing")
    return [codes[n] for n in range(count)]


def replayed_weights(text):
    """The nine weights and offsets, in flash steps, that the replay testbench read back."""
    lines = text.splitlines()
    if "replay done" not in lines or "busy 0 failed 0" not in lines:
        raise MeasurementError("the replayed calibration did not finish cleanly")
    weights = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["weight"]:
            if len(fields) != 4 or not all(field.lstrip("-").isdigit() for field in fields[1:]):
                raise MeasurementError(f"garbled weight line '{line}'")
            weights[int(fields[1])] = (int(fields[2]) * STEP, int(fields[3]) * STEP)
    if sorted(weights) != list(range(1, 10)):
        raise MeasurementError("a stage's weight is missing")
    return [weights[stage][0] for stage in range(1, 10)], [weights[stage][1] for stage in range(1, 10)]


def replay(rows, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    with open(folder / "readings.mem", "w") as handle:
        for stage in range(1, 10):
            for setting in (-1, 0, 1):
                dp, dn, bits = rows[(stage, setting)]
                handle.write("".join(str(bit) for bit in dp[::-1] + dn[::-1] + bits[::-1]) + "\n")
    (folder / "replay_tb.sv").write_text(REPLAY_TB)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", "-s", "replay_tb", "replay_tb.sv"] + sources,
                   cwd=folder, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    return replayed_weights(result.stdout)


def pipeline_rows(gains):
    """Bits of every forced setting from the behavioural pipeline of tests/pipeline.py."""
    rows = {}
    for stage in range(1, 10):
        for setting in (-1, 0, 1):
            decisions, bits = convert(0.0, gains, forced_stage=stage, forced_setting=setting)
            dp = [int(d > 0) for d in decisions]
            dn = [int(d < 0) for d in decisions]
            rows[(stage, setting)] = (dp, dn, bits)
    return rows


# REPLAY

def test_recorded_converter_calibration_replays_to_the_post_scripts_weights(tmp_path):
    rows, weights, offsets = record_decisions.load_case(CASE)
    found, found_offsets = replay(rows, tmp_path)
    assert np.max(np.abs(np.array(found) - np.array(weights))) <= STEP
    assert np.max(np.abs(np.array(found_offsets) - np.array(offsets))) <= STEP


def test_behavioural_pipeline_replays_to_the_python_calibration(tmp_path):
    rows = pipeline_rows(GAINS)
    weights, offsets = record_decisions.weights_of(rows)
    found, found_offsets = replay(rows, tmp_path)
    assert np.max(np.abs(np.array(found) - weights)) <= STEP
    assert np.max(np.abs(np.array(found_offsets) - offsets)) <= STEP


def test_replayed_weights_refuses_an_unfinished_or_garbled_log():
    good = "busy 0 failed 0\n" + "".join(f"weight {j} {512 * j} -256\n" for j in range(1, 10)) + "replay done\n"
    assert replayed_weights(good)[0] == pytest.approx(list(range(1, 10)))
    assert replayed_weights(good)[1] == pytest.approx([-0.5] * 9)
    with pytest.raises(MeasurementError):
        replayed_weights(good.replace("replay done\n", ""))
    with pytest.raises(MeasurementError):
        replayed_weights(good.replace("weight 4 2048", "weight 4 x"))
    with pytest.raises(MeasurementError):
        replayed_weights(good.replace("weight 4 2048 -256", "weight 4 2048"))
    with pytest.raises(MeasurementError):
        replayed_weights(good.replace("busy 0 failed 0", "busy 0 failed 1"))


# CODE

@pytest.mark.parametrize("scale", [1956, 1500])
def test_held_decisions_give_the_python_back_ends_code(tmp_path, scale):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    rng = np.random.default_rng(7)
    decisions = rng.integers(-1, 2, size=(40, 9))
    decisions[0], decisions[1] = 1, -1
    bits = np.sort(rng.integers(0, 2, size=(40, 3)), axis=1)[:, ::-1]
    bits[0], bits[1] = 1, 0
    with open(tmp_path / "vectors.mem", "w") as handle:
        for row, flash in zip(decisions, bits):
            dp, dn = [int(d > 0) for d in row[::-1]], [int(d < 0) for d in row[::-1]]
            handle.write("".join(str(b) for b in dp + dn + list(flash[::-1])) + "\n")
    (tmp_path / "code_tb.sv").write_text(CODE_TB.replace("VECTORS", str(len(decisions))))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "code.vvp", "-s", "code_tb", "code_tb.sv"] + sources,
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "code.vvp", f"+scale={scale}"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    found = np.array(held_codes(result.stdout, len(decisions)))
    weights = nominal_weights()
    total = back_end_sum(decisions, flash_value(bits), weights)
    expected = output_codes(total, weights[0], scale / 1024)
    exact = 128 + 128 * total / (scale / 1024 * weights[0])
    clear = np.abs(np.abs(exact - np.floor(exact)) - 0.5) > 0.01
    assert found[0] == 255 and found[1] == 0
    assert np.array_equal(found[clear], expected[clear])
    assert np.all(np.abs(found - expected) <= 1)


def test_held_codes_refuses_a_missing_invalid_or_garbled_line():
    good = "code 0 12 1\ncode 1 200 1\ncode done\n"
    assert held_codes(good, 2) == [12, 200]
    with pytest.raises(MeasurementError):
        held_codes(good.replace("code done\n", ""), 2)
    with pytest.raises(MeasurementError):
        held_codes(good.replace("code 1 200 1", "code 1 200 0"), 2)
    with pytest.raises(MeasurementError):
        held_codes(good.replace("code 1 200 1", "code 1 2x0 1"), 2)
    with pytest.raises(MeasurementError):
        held_codes(good, 3)


# RECORDED CASE

def test_case_file_round_trips(tmp_path):
    rows = pipeline_rows(GAINS)
    weights, offsets = record_decisions.weights_of(rows)
    path = tmp_path / "case.txt"
    record_decisions.write_case(path, "tests/pipeline.py", rows, weights, offsets)
    assert path.read_text().startswith("# Generated by tests/cases/record_decisions.py")
    loaded, loaded_weights, loaded_offsets = record_decisions.load_case(path)
    assert loaded == rows
    assert loaded_weights == pytest.approx(list(weights))
    assert loaded_offsets == pytest.approx(list(offsets))


def test_case_file_refuses_a_missing_or_garbled_line(tmp_path):
    rows = pipeline_rows(GAINS)
    weights, offsets = record_decisions.weights_of(rows)
    path = tmp_path / "case.txt"
    record_decisions.write_case(path, "tests/pipeline.py", rows, weights, offsets)
    text = path.read_text()
    (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("reading 5 +1")))
    with pytest.raises(MeasurementError):
        record_decisions.load_case(tmp_path / "short.txt")
    (tmp_path / "bad.txt").write_text(text.replace("weight 3 ", "weight 3 x", 1))
    with pytest.raises(MeasurementError):
        record_decisions.load_case(tmp_path / "bad.txt")
    with pytest.raises(MeasurementError):
        record_decisions.load_case(tmp_path / "absent.txt")


# LOGIC BENCH PARSER

def logic_log():
    # w1 is 5% low and every other weight with it, except stage 2, which is 0.4 flash steps off once scaled
    lines = [f"check {case} 1 fine" for case in logic.CASES]
    lines += ["weight 1 1 171.0 180.0", f"weight 1 2 {0.95 * 100.4} 100.0"]
    lines += [f"weight 1 {stage} {0.95 * 2.0 ** (10 - stage)} {2.0 ** (10 - stage)}" for stage in range(3, 10)]
    lines += ["dc 1 -0.29 1 1.17 1", "dc 1 0.0 128 128.0 1", "failures = 0", "logic_tb done"]
    return "\n".join(lines) + "\n"


def test_logic_log_known_answer():
    figures = logic.parse_log(logic_log())
    assert figures["failures"] == 0
    assert figures["cases"] == len(logic.CASES)
    assert figures["first_weight_error_max_pct"] == pytest.approx(5.0)
    assert figures["weight_error_max_steps"] == pytest.approx(0.4)
    assert figures["code_error_max_lsb"] == pytest.approx(0.17)


def test_logic_log_counts_a_failed_check():
    text = logic_log().replace("check mode_change 1", "check mode_change 0").replace("failures = 0", "failures = 1")
    assert logic.parse_log(text)["failures"] == 1


def test_logic_log_refuses_missing_or_garbled_lines():
    with pytest.raises(MeasurementError):
        logic.parse_log(logic_log().replace("logic_tb done", ""))
    with pytest.raises(MeasurementError):
        logic.parse_log(logic_log().replace("check mode_change 1 fine\n", ""))
    with pytest.raises(MeasurementError):
        logic.parse_log(logic_log().replace("dc 1 0.0 128", "dc 1 0.0 1x8"))
    with pytest.raises(MeasurementError):
        logic.parse_log(logic_log().replace("failures = 0", "failures = 2"))
    with pytest.raises(MeasurementError):
        logic.parse_log(logic_log().replace("weight 1 7 ", "weight 1 7 nan "))


def test_logic_worst_weight_is_picked_in_either_order():
    ideal = {1: 180.0, **{stage: 2.0 ** (10 - stage) for stage in range(2, 10)}}
    small = {stage: (1.02 * value, value) for stage, value in ideal.items()}
    small[4] = (1.02 * 64.2, 64.0)
    large = {stage: (0.95 * value, value) for stage, value in ideal.items()}
    large[3] = (0.95 * 128.5, 128.0)
    for banks in ({"0": small, "1": large}, {"0": large, "1": small}):
        first, scaled = logic.weight_errors(banks)
        assert first == pytest.approx(5.0)
        assert scaled == pytest.approx(0.5)


def test_logic_worst_code_error_is_picked_in_either_order():
    for order in (("dc 1 0.1 160 159.2 1", "dc 1 0.2 200 200.1 1"), ("dc 1 0.2 200 200.1 1", "dc 1 0.1 160 159.2 1")):
        text = logic_log().replace("dc 1 0.0 128 128.0 1", "\n".join(order))
        assert logic.parse_log(text)["code_error_max_lsb"] == pytest.approx(0.8)


def test_logic_plusargs_set_the_stage_gains():
    args = logic.plusargs()
    pump = float(next(arg for arg in args if arg.startswith("+stage_u=")).split("=")[1])
    for stage, gain in enumerate(logic.GAINS, start=1):
        asf = float(next(arg for arg in args if arg.startswith(f"+stage{stage}_asf=")).split("=")[1])
        assert asf * pump / (pump - 1) == pytest.approx(gain, abs=1e-5)


# RESET TEST PARSER

def reset_log(bits="0" * 64):
    lines = [f"look {name} {bits}" for name in reset.INSTANTS]
    unknown = sum(bit in "xz" for bit in bits)
    return "\n".join(lines + ["outputs = 64", f"unknown_outputs = {unknown}", "reset_tb done"]) + "\n"


def test_reset_log_known_answer():
    assert reset.parse_log(reset_log()) == {"unknown_outputs": 0, "outputs": 64}
    assert reset.parse_log(reset_log("x" + "0" * 62 + "z"))["unknown_outputs"] == 2


def test_reset_log_counts_a_bit_once_over_the_instants():
    text = reset_log().replace("look held " + "0" * 64, "look held 1x" + "0" * 62)
    text = text.replace("unknown_outputs = 0", "unknown_outputs = 1")
    assert reset.parse_log(text)["unknown_outputs"] == 1


def test_reset_log_refuses_missing_or_garbled_lines():
    with pytest.raises(MeasurementError):
        reset.parse_log(reset_log().replace("reset_tb done", ""))
    with pytest.raises(MeasurementError):
        reset.parse_log(reset_log().replace("look running", "look later"))
    with pytest.raises(MeasurementError):
        reset.parse_log(reset_log().replace("look held " + "0" * 64, "look held " + "0" * 63))
    with pytest.raises(MeasurementError):
        reset.parse_log(reset_log().replace("unknown_outputs = 0", "unknown_outputs = 3"))
    with pytest.raises(MeasurementError):
        reset.parse_log(reset_log().replace("unknown_outputs = 0", "unknown_outputs = none"))
