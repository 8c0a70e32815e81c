// Foreground calibration sequencer with the weight banks of both modes.
module palpump_calibration (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               mode,          // registered MODE
  input  logic               cal_start,
  input  logic [3:0]         cal_avg_log2,
  input  logic signed [24:0] sum,           // back-end value of the aligned sample, 9 fraction bits
  output logic [188:0]       weights,       // weights the sum uses now, stage j at bits 21j-1 to 21j-21
  output logic [9:1]         active,        // stages the sum takes in now
  output logic [19:0]        first_weight,  // stage 1 of the bank in use
  output logic [9:1]         cal,
  output logic               fdp, fdn,
  output logic               busy,
  output logic               failed,        // the last run ended early and changed no bank
  input  logic [3:0]         weight_sel,
  input  logic               weight_bank,
  output logic signed [20:0] weight,
  output logic signed [20:0] offset
);

  // SETTLING
  // The sum taken in on an edge belongs to the SHA sample taken 8.5 cycles earlier, so the first eight
  // after a change are dropped. Every stage then handles the samples used wholly after the change.
  localparam int SKIP = 8;

  typedef enum logic [1:0] {IDLE, FORCE, SOLVE} state_t;

  state_t             state;
  logic [3:0]         stage;       // 9 down to 1
  logic [1:0]         setting;     // 0, 1, 2 for forced codes -1, 0, +1
  logic [15:0]        count;       // edges since the setting changed
  logic [3:0]         average;     // cal_avg_log2 of this run
  logic               cal_mode;
  logic signed [39:0] total;
  logic signed [39:0] minus, zero, plus;  // sums at forced codes -1, 0, +1

  logic signed [20:0] bank_weight [0:1][1:9];
  logic signed [20:0] bank_offset [0:1][1:9];
  logic signed [20:0] work_weight [1:9];
  logic signed [20:0] work_offset [1:9];

  // NOMINAL WEIGHTS
  // An ideal gain-of-two pipeline: stage 9 weighs two flash steps, each earlier stage twice the next.
  function automatic logic signed [20:0] nominal(input int stage);
    nominal = 21'sd1 <<< (19 - stage);
  endfunction

  // SOLUTION
  // w = (B(-1) - B(+1)) / 2 and offset = B(0), each rounded to the weight format.
  logic [15:0]        last;
  logic signed [40:0] slope, level;
  logic signed [20:0] new_weight, new_offset;
  logic               weight_ok;

  assign last       = 16'(SKIP - 1) + (16'd1 << average);
  assign slope      = (41'(minus) - 41'(plus) + (41'sd1 <<< average)) >>> (average + 1);
  assign level      = ((41'(zero) <<< 1) + (41'sd1 <<< average)) >>> (average + 1);
  assign weight_ok  = slope > 0 && slope < (41'sd1 <<< 20);
  assign new_weight = slope[20:0];
  assign new_offset = level >= (41'sd1 <<< 20) ? 21'sh0fffff
                    : level < -(41'sd1 <<< 20) ? 21'sh100000 : level[20:0];

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      stage    <= 4'd9;
      setting  <= 2'd0;
      count    <= '0;
      average  <= '0;
      cal_mode <= 1'b0;
      total    <= '0;
      minus    <= '0;
      zero     <= '0;
      plus     <= '0;
      cal      <= '0;
      fdp      <= 1'b0;
      fdn      <= 1'b0;
      failed   <= 1'b0;
      for (int j = 1; j <= 9; j++) begin
        bank_weight[0][j] <= nominal(j);
        bank_weight[1][j] <= nominal(j);
        bank_offset[0][j] <= '0;
        bank_offset[1][j] <= '0;
        work_weight[j]    <= nominal(j);
        work_offset[j]    <= '0;
      end
    end else if (state != IDLE && mode != cal_mode) begin
      // A mode change ends the run and leaves both banks as they were.
      state      <= IDLE;
      failed     <= 1'b1;
      cal        <= '0;
      {fdp, fdn} <= 2'b00;
    end else begin
      case (state)
        IDLE:
          if (cal_start) begin
            state      <= FORCE;
            stage      <= 4'd9;
            setting    <= 2'd0;
            count      <= '0;
            total      <= '0;
            average    <= cal_avg_log2;
            cal_mode   <= mode;
            failed     <= 1'b0;
            cal        <= 9'b100000000;
            {fdp, fdn} <= 2'b01;
          end

        FORCE: begin
          count <= count + 16'd1;
          if (count >= 16'(SKIP)) total <= total + 40'(sum);
          if (count == last) begin
            case (setting)
              2'd0:    minus <= total + 40'(sum);
              2'd1:    zero  <= total + 40'(sum);
              default: plus  <= total + 40'(sum);
            endcase
            count <= '0;
            total <= '0;
            if (setting == 2'd2) state <= SOLVE;
            else begin
              setting    <= setting + 2'd1;
              {fdp, fdn} <= setting == 2'd0 ? 2'b00 : 2'b10;
            end
          end
        end

        default: begin  // SOLVE
          if (!weight_ok) begin
            state      <= IDLE;
            failed     <= 1'b1;
            cal        <= '0;
            {fdp, fdn} <= 2'b00;
          end else if (stage == 4'd1) begin
            state      <= IDLE;
            cal        <= '0;
            {fdp, fdn} <= 2'b00;
            bank_weight[cal_mode][1] <= new_weight;
            bank_offset[cal_mode][1] <= new_offset;
            for (int j = 2; j <= 9; j++) begin
              bank_weight[cal_mode][j] <= work_weight[j];
              bank_offset[cal_mode][j] <= work_offset[j];
            end
          end else begin
            state      <= FORCE;
            stage      <= stage - 4'd1;
            setting    <= 2'd0;
            cal        <= cal >> 1;
            {fdp, fdn} <= 2'b01;
            work_weight[stage] <= new_weight;
            work_offset[stage] <= new_offset;
          end
        end
      endcase
    end

  assign busy = state != IDLE;

  // SUM INPUTS
  // While calibrating stage i the sum takes the stages after i with the weights found in this run.
  logic signed [20:0] in_use [1:9];

  genvar j;
  generate
    for (j = 1; j <= 9; j++) begin : select
      assign in_use[j]            = busy ? work_weight[j] : mode ? bank_weight[1][j] : bank_weight[0][j];
      assign weights[21*j-1 -: 21] = in_use[j];
      assign active[j]             = !busy || j > stage;
    end
  endgenerate

  assign first_weight = 20'(mode ? bank_weight[1][1] : bank_weight[0][1]);

  // READ-BACK
  // Registered, so the selection and the value each get a whole cycle outside the block.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      weight <= '0;
      offset <= '0;
    end else begin
      weight <= '0;
      offset <= '0;
      for (int k = 1; k <= 9; k++)
        if (weight_sel == 4'(k)) begin
          weight <= weight_bank ? bank_weight[1][k] : bank_weight[0][k];
          offset <= weight_bank ? bank_offset[1][k] : bank_offset[0][k];
        end
    end

endmodule
