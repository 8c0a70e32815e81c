// Two-bit back-end flash of the palpump model.
`timescale 1ns/1ps

module palpump_flash_model (
  input  real        vin,      // stage 9 residue
  input  logic       sample,   // P1, compared when it falls
  output logic [2:0] t
);

  import palpump_model_params::model_param;

  localparam real DECISION_DELAY = 1.5;

  real threshold [0:2];
  real noise;
  integer seed;

  initial begin
    threshold[0] = model_param("flash", 0, "t0", -0.150);
    threshold[1] = model_param("flash", 0, "t1", 0.0);
    threshold[2] = model_param("flash", 0, "t2", 0.150);
    noise = model_param("flash", 0, "noise", 0.0);
    seed = 3 + $rtoi(model_param("model", 0, "seed", 1.0)) * 97;
    t = 3'b000;
  end

  real x;
  always @(negedge sample) begin
    x = vin + noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    t <= #(DECISION_DELAY) {x > threshold[2], x > threshold[1], x > threshold[0]};
  end

endmodule
