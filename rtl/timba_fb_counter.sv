// Gray-coded counters of the rising and falling edges of fb/2, in its own domain.
module timba_fb_counter (
  input  logic       fb2,
  input  logic       rst_n,      // released on fb/2
  output logic [9:0] rise_gray,
  output logic [9:0] fall_gray
);

  logic [9:0] rise_count;
  logic [9:0] fall_count;
  logic [9:0] rise_next;
  logic [9:0] fall_next;

  assign rise_next = rise_count + 10'd1;
  assign fall_next = fall_count + 10'd1;

  // RISING EDGES
  always_ff @(posedge fb2 or negedge rst_n) begin
    if (!rst_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end
  end

  // FALLING EDGES
  always_ff @(negedge fb2 or negedge rst_n) begin
    if (!rst_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end
  end

endmodule
