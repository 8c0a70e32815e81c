// Front-end sample-and-hold of the palpump model: gain, distortion and sampled noise.
`timescale 1ns/1ps

module palpump_sha_model (
  input  real  vin,       // differential input
  input  logic track,     // P1, sampled when it falls
  output real  vout       // held differential output, already swapped into stage 1
);

  import palpump_model_params::model_param;

  real gain, second, third, noise;
  integer seed;

  // PARAMETERS
  // The transistor SHA inverts and the core crosses its outputs into stage 1, so the model keeps the sign.
  initial begin
    gain   = model_param("sha", 0, "gain", 0.89);
    second = model_param("sha", 0, "a2", 0.0);     // 1/V
    third  = model_param("sha", 0, "a3", 0.0);     // 1/V^2
    noise  = model_param("sha", 0, "noise", 0.0);  // input-referred, V rms
    seed   = 1 + $rtoi(model_param("model", 0, "seed", 1.0)) * 97;
    vout   = 0.0;
  end

  // SAMPLE
  real x;
  always @(negedge track) begin
    x = vin + noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    vout = gain * x + second * x * x + third * x * x * x;
  end

endmodule
