// Receiving side of the toggle handshake that carries the configuration from pclk to ref/2.
module timba_config_receive #(
  parameter int unsigned WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             request,   // pclk domain, toggles once the data is stable
  input  logic [WIDTH-1:0] data,      // pclk domain, held until acknowledged
  output logic             acknowledge,
  output logic [WIDTH-1:0] q
);

  logic request_sync;

  timba_sync request_sync_inst (.clk, .rst_n, .d(request), .q(request_sync));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge <= 1'b0;
      q           <= RESET_VALUE;
    end else if (request_sync != acknowledge) begin
      acknowledge <= request_sync;
      q           <= data;
    end
  end

endmodule
