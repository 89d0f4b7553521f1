// Trim entry nearest the programmed frequency, found by a scan of the table.
module timba_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [12:0] freq_mhz,
  input  logic [63:0] codes,     // TRIM[15..0], 4 bits each
  output logic [3:0]  trim
);

  import timba_trim_pkg::TRIM_FREQ_MHZ;

  logic [3:0]  entry;
  logic [3:0]  scan;
  logic [3:0]  best_entry;
  logic [12:0] best_distance;
  logic [12:0] entry_freq;
  logic [12:0] distance;
  logic        closer;

  assign entry_freq = TRIM_FREQ_MHZ[13 * scan +: 13];
  assign distance   = freq_mhz >= entry_freq ? freq_mhz - entry_freq : entry_freq - freq_mhz;
  assign closer     = scan == 4'd0 || distance < best_distance;

  // One entry a cycle, so a new FREQ takes effect within 32 cycles; ties go to the lower entry
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan          <= '0;
      best_entry    <= '0;
      best_distance <= '0;
      entry         <= '0;
    end else begin
      scan <= scan + 4'd1;
      if (closer) begin
        best_entry    <= scan;
        best_distance <= distance;
      end
      if (scan == 4'd15) entry <= closer ? scan : best_entry;
    end
  end

  assign trim = codes[4 * entry +: 4];

endmodule
