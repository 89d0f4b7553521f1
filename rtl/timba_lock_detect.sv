// Phase lock detector on fb/2 sampled by ref/2.
module timba_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic fb2,         // asynchronous
  input  logic enable,
  input  logic fb_stopped,
  output logic locked,
  output logic lost         // one cycle, on the first change after lock
);

  localparam logic [6:0] LOCK_SAMPLES = 7'd64;

  logic       sample;
  logic       previous;
  logic [6:0] steady;

  // The ref/2 halver runs on the inverted reference, so in lock this samples fb/2 about 2.5 ns from its edges
  timba_sync sample_sync (.clk, .rst_n, .d(fb2), .q(sample));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      steady   <= '0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      previous <= sample;
      lost     <= 1'b0;
      if (!enable) begin
        steady <= '0;
        locked <= 1'b0;
      end else if (sample != previous || fb_stopped) begin
        steady <= '0;
        locked <= 1'b0;
        lost   <= locked;
      end else if (steady == LOCK_SAMPLES - 7'd1) begin
        locked <= 1'b1;
      end else begin
        steady <= steady + 7'd1;
      end
    end
  end

endmodule
