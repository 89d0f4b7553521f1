// Detects a stopped ref/2 from pclk by watching its Gray-coded heartbeat.
module timba_ref_monitor (
  input  logic       clk,          // pclk
  input  logic       rst_n,
  input  logic [3:0] heartbeat,    // ref/2 domain, Gray code
  input  logic       acknowledge,  // ref/2 domain, echo of notice
  output logic       ref_lost,
  output logic       notice        // toggles when ref/2 is lost
);

  localparam logic [4:0] LOST_CYCLES = 5'd16;

  logic [3:0] heartbeat_sync;
  logic [3:0] heartbeat_previous;
  logic       acknowledge_sync;
  logic [4:0] idle_cycles;

  timba_sync #(.WIDTH(4)) heartbeat_sync_inst (.clk, .rst_n, .d(heartbeat), .q(heartbeat_sync));
  timba_sync acknowledge_sync_inst (.clk, .rst_n, .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_previous <= '0;
      idle_cycles        <= '0;
      ref_lost           <= 1'b0;
      notice             <= 1'b0;
    end else begin
      heartbeat_previous <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_previous) idle_cycles <= '0;
      else if (idle_cycles != LOST_CYCLES)      idle_cycles <= idle_cycles + 5'd1;

      // Clear only after ref/2 has echoed the notice, so that its own locked flag has dropped first
      if (!ref_lost && idle_cycles == LOST_CYCLES) begin
        ref_lost <= 1'b1;
        notice   <= !notice;
      end else if (ref_lost && idle_cycles != LOST_CYCLES && acknowledge_sync == notice) begin
        ref_lost <= 1'b0;
      end
    end
  end

endmodule
