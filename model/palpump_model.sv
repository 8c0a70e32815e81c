// Real-number model of the palpump pipeline: SHA, nine charge-pump stages and the 2-bit flash.
`timescale 1ns/1ps

// Every parameter is a plusarg read at time zero, so one compiled model serves every corner and mode.
// A name without an index sets all blocks of its kind, and an indexed name overrides one stage
// (+stage_asf=0.96 +stage1_noise=0.0002). Voltages are differential, in volts, at each block's input
// (noise, thresholds) or output (dac, offset). The model bench writes the set it fits to model.args in
// its run folder, one plusarg a line, for the corner and mode that it ran.
//
// | Plusarg | Default | Meaning |
// | sha_gain, sha_a2, sha_a3 | 0.89, 0, 0 | SHA transfer g x + a2 x^2 + a3 x^3 |
// | sha_noise | 0 | SHA sampling noise, input-referred |
// | stage_u, stage_asf | 2.20, 0.98 | pump factor u and follower gain A_sf |
// | stage_settled, stage_vref | 1, 0.30 | settled fraction at the sampling instant, DAC reference |
// | stage_offset, stage_memory | 0, 0 | output offset and fraction of the previous residue |
// | stage_nl1, stage_nl2, stage_nl3 | 0, 0, 0 | bow nl1 y + nl2 y^2 + nl3 y^3 added to the linear residue y |
// | stage_high, stage_low | 0.075, -0.075 | comparator thresholds |
// | stage_noise | 0 | sampled noise at the stage input |
// | stage_input_memory, stage_input_kick | 0, 0 | share of the last input and volts per last decision in the sampled input |
// | flash_t0, flash_t1, flash_t2, flash_noise | -0.15, 0, 0.15, 0 | flash thresholds and noise |
// | model_seed | 1 | seed of every noise draw |
//
// The stage gain is settled * asf * u / (u - 1), so a logic bench sets it through stage_asf.
// MODE selects nothing inside the model. The parameters belong to the mode that the bench ran.

module palpump_model (
  input  real        vinp, vinn,  // differential input, common mode about 0.60 V
  input  logic       clk,         // CLK: P1 while high (after a short delay), P2 while low
  input  logic       mode,
  input  logic [9:1] cal,
  input  logic       fdp, fdn,
  output logic [9:1] dp, dn,
  output logic [2:0] t
);

  localparam real PHASE_DELAY = 1.2;  // ns from CLK to the phases, as the clock generator at tt

  // PHASES
  // Non-overlap is left out. Every sampling instant is the end of a phase, and the back end changes
  // CAL and the forced code 1.5 ns after CLK, after that instant.
  logic p1 = 1'b0;
  always @(clk) p1 <= #(PHASE_DELAY) clk;
  wire p2 = ~p1;

  // FRONT END
  real held;
  palpump_sha_model sha (.vin(vinp - vinn), .track(p1), .vout(held));

  // PIPELINE
  // Odd stages amplify in P1, even stages in P2.
  real residue [0:9];
  assign residue[0] = held;

  genvar k;
  generate
    for (k = 1; k <= 9; k++) begin : stage
      palpump_stage_model #(.INDEX(k)) model (
        .vin(residue[k-1]), .amplify(k % 2 ? p1 : p2), .cal(cal[k]), .fdp(fdp), .fdn(fdn),
        .vout(residue[k]), .dp(dp[k]), .dn(dn[k]));
    end
  endgenerate

  // FLASH
  palpump_flash_model flash (.vin(residue[9]), .sample(p1), .t(t));

endmodule
