// One 1.5-bit charge-pump stage of the palpump model: residue, comparators, calibration input and noise.
`timescale 1ns/1ps

module palpump_stage_model #(
  parameter int INDEX = 1
) (
  input  real  vin,        // differential residue of the previous stage
  input  logic amplify,    // own amplify phase, high while amplifying
  input  logic cal,
  input  logic fdp, fdn,
  output real  vout,
  output logic dp, dn
);

  import palpump_model_params::model_param;

  localparam real DECISION_DELAY = 1.5;  // ns after the amplify phase starts

  // RESIDUE EQUATION
  // y = settled * A_sf * (u x - D Vref) / (u - 1) + offset, and the residue adds the fitted bow on y and
  // a share of the previous residue
  real pump, follower, settled, vref, offset, memory, first, second, third;
  real high, low, noise, input_memory, input_kick;
  integer seed;

  initial begin
    pump     = model_param("stage", INDEX, "u", 2.20);
    follower = model_param("stage", INDEX, "asf", 0.98);
    settled  = model_param("stage", INDEX, "settled", 1.0);
    vref     = model_param("stage", INDEX, "vref", 0.30);
    offset   = model_param("stage", INDEX, "offset", 0.0);
    memory   = model_param("stage", INDEX, "memory", 0.0);
    first    = model_param("stage", INDEX, "nl1", 0.0);
    second   = model_param("stage", INDEX, "nl2", 0.0);
    third    = model_param("stage", INDEX, "nl3", 0.0);
    high     = model_param("stage", INDEX, "high", 0.075);
    low      = model_param("stage", INDEX, "low", -0.075);
    noise    = model_param("stage", INDEX, "noise", 0.0);
    input_memory = model_param("stage", INDEX, "input_memory", 0.0);
    input_kick   = model_param("stage", INDEX, "input_kick", 0.0);
    seed     = 1 + $rtoi(model_param("model", 0, "seed", 1.0)) * 97 + 7 * INDEX;
    vout = 0.0;
    dp = 1'b0;
    dn = 1'b0;
  end

  real settling, sampled, previous, previous_input = 0.0;
  integer compared, decision, previous_decision = 0;
  logic calibrating = 1'b0;

  function automatic real residue(input real x, input integer d);
    real linear;
    linear = settled * follower * (pump * x - d * vref) / (pump - 1.0) + offset;
    residue = linear + first * linear + second * linear * linear + third * linear * linear * linear
              + memory * previous;
  endfunction

  // SAMPLING INSTANT
  // CAL shorts the input to VCMX, so the stage samples a zero input with its own noise. An input that
  // has not settled when the stage samples keeps a share of the last input and a step for the last
  // decision, which is left on A and B by the reset (input_memory, input_kick).
  always @(posedge amplify) begin
    previous = vout;
    calibrating = cal;
    settling = vin + input_memory * previous_input + input_kick * previous_decision;
    sampled = (cal ? 0.0 : settling) + noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    previous_input = cal ? 0.0 : vin;
    compared = settling > high ? 1 : settling < low ? -1 : 0;
    decision = cal ? fdp - fdn : compared;
    vout = residue(sampled, decision);
    previous_decision = decision;
    dp <= #(DECISION_DELAY) decision > 0;
    dn <= #(DECISION_DELAY) decision < 0;
  end

  // FORCED CODE
  // The forced code reaches the DAC and the latch for the whole amplify phase, so a change is followed.
  always @(fdp, fdn) begin
    if (amplify && calibrating) begin
      decision = fdp - fdn;
      previous_decision = decision;
      vout = residue(sampled, decision);
      dp <= #(DECISION_DELAY) decision > 0;
      dn <= #(DECISION_DELAY) decision < 0;
    end
  end

endmodule
