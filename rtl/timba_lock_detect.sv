// Lock detector on the PFD's phase window, with fb/2 sampled by ref/2 for slips.
module timba_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic fb2,         // asynchronous
  input  logic inwin,       // asynchronous, phase window of the last reference cycle
  input  logic enable,
  input  logic fb_stopped,
  output logic settled,     // in the window long enough for the band check
  output logic locked,
  output logic lost         // one cycle, when lock ends
);

  // At 200 ppm the PFD phase moves 2 ps a sample, so it crosses a window of up to 2 x 125 ps in 125 samples
  localparam logic [8:0] LOCK_SAMPLES = 9'd256;
  localparam logic [8:0] SETTLE_SAMPLES = 9'd64;
  // A 1 ns reference step leaves the phase outside the window for about 25 samples, its overshoot included
  localparam logic [5:0] LOSS_SAMPLES = 6'd32;

  logic       sample;
  logic       previous;
  logic       in_window;
  logic       slip;
  logic [8:0] steady;
  logic [5:0] outside;

  // The ref/2 halver runs on the inverted reference, so in lock this samples fb/2 about 2.5 ns from its edges
  timba_sync sample_sync (.clk, .rst_n, .d(fb2), .q(sample));
  timba_sync window_sync (.clk, .rst_n, .d(inwin), .q(in_window));

  assign slip    = sample != previous;
  assign settled = locked || steady >= SETTLE_SAMPLES;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      steady   <= '0;
      outside  <= '0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      previous <= sample;
      lost     <= 1'b0;
      if (!enable) begin
        steady  <= '0;
        outside <= '0;
        locked  <= 1'b0;
      end else if (slip || fb_stopped) begin
        steady  <= '0;
        outside <= '0;
        locked  <= 1'b0;
        lost    <= locked;
      end else if (!in_window) begin
        steady <= '0;
        if (locked && outside == LOSS_SAMPLES - 6'd1) begin
          outside <= '0;
          locked  <= 1'b0;
          lost    <= 1'b1;
        end else if (locked) begin
          outside <= outside + 6'd1;
        end
      end else begin
        outside <= '0;
        if (!locked && steady == LOCK_SAMPLES - 9'd1) locked <= 1'b1;
        else if (!locked)                            steady <= steady + 9'd1;
      end
    end
  end

endmodule
