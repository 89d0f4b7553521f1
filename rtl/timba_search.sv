// Successive-approximation band search on the count of fb/2 edges.
module timba_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] edges,   // running edge total from timba_fb_monitor
  output logic [3:0] band,
  output logic       done,    // one cycle, band final
  output logic [9:0] count    // edges in the last gate
);

  localparam logic [7:0] SETTLE_CYCLES = 8'd15;
  localparam logic [7:0] GATE_CYCLES   = 8'd192;
  localparam logic [9:0] TARGET_EDGES  = 10'd384;  // two edges a ref/2 cycle

  typedef enum logic [1:0] {IDLE, SETTLE, GATE} phase_t;

  phase_t     phase;
  logic [1:0] bit_index;
  logic [7:0] timer;
  logic [9:0] start_edges;
  logic [9:0] gate_edges;
  logic [3:0] kept_band;

  // Start and stop read the same synchronized total, so the crossing latency cancels
  assign gate_edges = edges - start_edges;

  always_comb begin
    kept_band = band;
    if (gate_edges >= TARGET_EDGES) kept_band[bit_index] = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      bit_index   <= 2'd3;
      timer       <= '0;
      start_edges <= '0;
      band        <= 4'b1000;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase     <= SETTLE;
        bit_index <= 2'd3;
        timer     <= '0;
        band      <= 4'b1000;
      end else begin
        case (phase)
          SETTLE: begin
            if (timer == SETTLE_CYCLES - 8'd1) begin
              timer       <= '0;
              start_edges <= edges;
              phase       <= GATE;
            end else begin
              timer <= timer + 8'd1;
            end
          end

          GATE: begin
            if (timer == GATE_CYCLES - 8'd1) begin
              timer <= '0;
              count <= gate_edges;
              if (bit_index == 2'd0) begin
                band  <= kept_band;
                done  <= 1'b1;
                phase <= IDLE;
              end else begin
                band                   <= kept_band | (4'b0001 << (bit_index - 2'd1));
                bit_index              <= bit_index - 2'd1;
                phase                  <= SETTLE;
              end
            end else begin
              timer <= timer + 8'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
