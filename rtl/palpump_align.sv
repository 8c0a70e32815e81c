// Capture and alignment of the core's 21 raw decisions.
module palpump_align (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:1] dp, dn,
  input  logic [2:0] t,
  output logic [9:1] aligned_p, aligned_n,  // decisions of one SHA sample
  output logic [2:0] aligned_t
);

  // ODD STAGES
  // Odd stages decide in P1 and hold into the next P2, so they are read on the falling edge, in the
  // middle of their window, and join the rising-edge registers half a cycle later.
  logic [9:1] odd_p, odd_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      odd_p <= '0;
      odd_n <= '0;
    end else begin
      odd_p <= dp & 9'b101010101;
      odd_n <= dn & 9'b101010101;
    end

  // EVEN STAGES AND FLASH
  logic [9:1] raw_p, raw_n;
  logic [2:0] raw_t;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      raw_p <= '0;
      raw_n <= '0;
      raw_t <= '0;
    end else begin
      raw_p <= odd_p | (dp & 9'b010101010);
      raw_n <= odd_n | (dn & 9'b010101010);
      raw_t <= t;
    end

  // ALIGNMENT
  // On one rising edge the raw word holds stage 9 and the flash of SHA sample m, stages 7 and 8 of
  // sample m + 1, and so on down to stages 1 and 2 of sample m + 4, so pair p waits 5 - p edges.
  logic [4:1][9:1] history_p, history_n;  // raw word delayed 1 to 4 edges

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history_p <= '0;
      history_n <= '0;
    end else begin
      history_p <= {history_p[3:1], raw_p};
      history_n <= {history_n[3:1], raw_n};
    end

  logic [9:1] line_p, line_n;

  genvar stage;
  generate
    for (stage = 1; stage <= 9; stage++) begin : tap
      localparam int DELAY = 4 - (stage - 1) / 2;
      if (DELAY == 0) begin : direct
        assign line_p[stage] = raw_p[stage];
        assign line_n[stage] = raw_n[stage];
      end else begin : delayed
        assign line_p[stage] = history_p[DELAY][stage];
        assign line_n[stage] = history_n[DELAY][stage];
      end
    end
  endgenerate

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      aligned_p <= '0;
      aligned_n <= '0;
      aligned_t <= '0;
    end else begin
      aligned_p <= line_p;
      aligned_n <= line_n;
      aligned_t <= raw_t;
    end

endmodule
