// Edge total of fb/2 seen from ref/2, and a flag when it stops moving.
module timba_fb_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:0] rise_gray,  // fb/2 domain
  input  logic [9:0] fall_gray,  // fb/2 domain
  output logic [9:0] edges,      // both edges, modulo 1024
  output logic       stopped
);

  localparam logic [3:0] STOP_CYCLES = 4'd8;

  logic [9:0] rise_sync;
  logic [9:0] fall_sync;
  logic [9:0] edges_next;
  logic [3:0] idle_cycles;

  timba_sync #(.WIDTH(10)) rise_sync_inst (.clk, .rst_n, .d(rise_gray), .q(rise_sync));
  timba_sync #(.WIDTH(10)) fall_sync_inst (.clk, .rst_n, .d(fall_gray), .q(fall_sync));

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  assign edges_next = gray_to_binary(rise_sync) + gray_to_binary(fall_sync);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges       <= '0;
      idle_cycles <= STOP_CYCLES;
    end else begin
      edges <= edges_next;
      if (edges_next != edges)          idle_cycles <= '0;
      else if (idle_cycles != STOP_CYCLES) idle_cycles <= idle_cycles + 4'd1;
    end
  end

  assign stopped = idle_cycles == STOP_CYCLES;

endmodule
