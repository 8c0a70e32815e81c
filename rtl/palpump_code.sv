// Output code from the weighted sum, rounded and saturated.
module palpump_code (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [24:0] sum,         // 9 fraction bits
  input  logic               sum_valid,
  input  logic [23:0]        gain,        // 22 fraction bits
  input  logic               gain_ready,
  output logic [7:0]         code,
  output logic               code_valid
);

  // ROUNDING
  // The sum is cut to 3 fraction bits before the multiply. One code step is at least half a flash
  // step over the supported scale, so this costs at most 1/8 of a code step.
  logic signed [25:0] widened;
  logic signed [19:0] coarse;
  logic signed [16:0] rounded;
  logic               rounded_valid;

  assign widened = 26'(sum) + 26'sd32;
  assign coarse  = 20'(widened >>> 6);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rounded       <= '0;
      rounded_valid <= 1'b0;
    end else begin
      if (coarse > 20'sd65535)        rounded <= 17'sd65535;
      else if (coarse < -20'sd65536)  rounded <= -17'sd65536;
      else                            rounded <= coarse[16:0];
      rounded_valid <= sum_valid;
    end

  // MULTIPLY
  logic signed [41:0] product;
  logic               product_valid;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      product       <= '0;
      product_valid <= 1'b0;
    end else begin
      product       <= rounded * $signed({1'b0, gain});
      product_valid <= rounded_valid && gain_ready;
    end

  // SATURATION
  // product has 25 fraction bits. Adding 128.5 and dropping the fraction rounds halves up.
  logic signed [42:0] centred;
  logic signed [17:0] whole;

  assign centred = 43'(product) + (43'sd257 <<< 24);
  assign whole   = 18'(centred >>> 25);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code       <= 8'd128;
      code_valid <= 1'b0;
    end else begin
      if (whole < 0)               code <= 8'd0;
      else if (whole > 18'sd255)   code <= 8'd255;
      else                         code <= whole[7:0];
      code_valid <= product_valid;
    end

endmodule
