// Sequential reciprocal of the code scale times the first weight.
module palpump_reciprocal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] first_weight,  // 9 fraction bits, positive
  input  logic [11:0] code_scale,    // 10 fraction bits
  output logic [23:0] gain,          // 128 / (code_scale x first_weight), 22 fraction bits
  output logic        ready          // gain belongs to the present operands
);

  // FORMAT
  // gain = 2^48 / (code_scale x first_weight) in integer units. Below a product of 64 (in flash steps)
  // the quotient would not fit, so gain saturates at 2.
  localparam logic [32:0] SMALLEST = 33'd1 << 25;

  typedef enum logic [1:0] {LOAD, MULTIPLY, DIVIDE, STORE} state_t;

  state_t      state;
  logic [4:0]  step;
  logic [19:0] weight_operand, weight_used;
  logic [11:0] scale_operand, scale_used;
  logic [32:0] product;
  logic [33:0] remainder;
  logic [23:0] quotient;
  logic [33:0] doubled;

  assign doubled = remainder << 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= LOAD;
      step           <= '0;
      weight_operand <= '0;
      scale_operand  <= '0;
      weight_used    <= '0;
      scale_used     <= '0;
      product        <= '0;
      remainder      <= '0;
      quotient       <= '0;
      gain           <= '0;
    end else begin
      case (state)
        LOAD: begin
          weight_operand <= first_weight;
          scale_operand  <= code_scale;
          product        <= '0;
          remainder      <= 34'(SMALLEST);
          quotient       <= '0;
          step           <= 5'd11;
          state          <= MULTIPLY;
        end

        // shift and add, most significant bit of the scale first
        MULTIPLY: begin
          product <= (product << 1) + (scale_operand[step[3:0]] ? 33'(weight_operand) : 33'd0);
          if (step == 5'd0) state <= DIVIDE;
          step <= step == 5'd0 ? 5'd23 : step - 5'd1;
        end

        // restoring division of 2^49 by the product, one quotient bit an edge
        DIVIDE: begin
          if (product <= SMALLEST) begin
            quotient <= '1;
            state    <= STORE;
          end else begin
            if (doubled >= 34'(product)) begin
              remainder <= doubled - 34'(product);
              quotient  <= {quotient[22:0], 1'b1};
            end else begin
              remainder <= doubled;
              quotient  <= {quotient[22:0], 1'b0};
            end
            if (step == 5'd0) state <= STORE;
            step <= step - 5'd1;
          end
        end

        default: begin  // STORE
          gain        <= 24'((25'(quotient) + 25'd1) >> 1);
          weight_used <= weight_operand;
          scale_used  <= scale_operand;
          state       <= LOAD;
        end
      endcase
    end

  assign ready = weight_used == first_weight && scale_used == code_scale && weight_used != '0;

endmodule
