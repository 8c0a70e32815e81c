// Reset synchroniser that releases on the second rising edge of CLK.
module palpump_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, first} <= 2'b00;
    else        {rst_sync_n, first} <= {first, 1'b1};

endmodule
