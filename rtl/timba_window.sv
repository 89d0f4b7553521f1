// Window monitor comparators, synchronized and held invalid while the thresholds settle.
module timba_window (
  input  logic clk,
  input  logic rst_n,
  input  logic win_hi,   // asynchronous
  input  logic win_lo,   // asynchronous
  input  logic inner,    // threshold select as driven to the monitor
  output logic high,
  output logic low,
  output logic valid
);

  // The comparators sit behind 50 kohm of rppd, so allow 160 ns after a threshold change
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  logic       inner_previous;
  logic [4:0] settle;

  timba_sync #(.WIDTH(2)) window_sync (.clk, .rst_n, .d({win_hi, win_lo}), .q({high, low}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inner_previous <= 1'b1;
      settle         <= '0;
    end else begin
      inner_previous <= inner;
      if (inner != inner_previous)    settle <= '0;
      else if (settle != SETTLE_CYCLES) settle <= settle + 5'd1;
    end
  end

  assign valid = settle == SETTLE_CYCLES && inner == inner_previous;

endmodule
