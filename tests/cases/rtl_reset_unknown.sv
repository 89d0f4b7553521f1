// Stand-in for timba_ctrl whose band register has no reset, so the reset test must count unknowns.
module timba_ctrl (
  input  logic        ref2,
  input  logic        fb2,
  input  logic        presetn,
  input  logic        win_hi,
  input  logic        win_lo,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        hold,
  output logic        cal,
  output logic        inner,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        locked,
  output logic        fail
);

  always_ff @(posedge ref2) if (band == 4'd15) band <= 4'd0;

  assign prdata  = {pwdata[31:8], paddr};
  assign pready  = 1'b1;
  assign pslverr = psel && penable && pwrite;
  assign en      = presetn;
  assign hold    = fb2;
  assign cal     = win_hi;
  assign inner   = win_lo;
  assign trim    = 4'd0;
  assign locked  = pclk;
  assign fail    = 1'b0;

endmodule
