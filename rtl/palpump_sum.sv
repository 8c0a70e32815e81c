// Weighted sum of one aligned sample.
module palpump_sum (
  input  logic [9:1]         dp, dn,
  input  logic [2:0]         t,
  input  logic [188:0]       weights,  // stage j at bits 21j-1 to 21j-21: signed, 9 fraction bits
  input  logic [9:1]         active,  // stages that take part
  output logic signed [24:0] sum       // 9 fraction bits
);

  // FLASH
  // Ones in the thermometer less 1.5, in flash steps. A bubble counts as its number of ones.
  logic [1:0]         ones;
  logic signed [24:0] flash;

  assign ones  = t[0] + t[1] + t[2];
  assign flash = $signed({14'b0, ones, 9'b0}) - 25'sd768;

  // STAGES
  logic signed [24:0] terms [1:9];

  genvar stage;
  generate
    for (stage = 1; stage <= 9; stage++) begin : term
      wire signed [24:0] value = $signed(weights[21*stage-1 -: 21]);

      assign terms[stage] = !active[stage] || dp[stage] == dn[stage] ? 25'sd0
                          : dp[stage] ? value : -value;
    end
  endgenerate

  assign sum = flash + terms[1] + terms[2] + terms[3] + terms[4] + terms[5] + terms[6] + terms[7]
             + terms[8] + terms[9];

endmodule
