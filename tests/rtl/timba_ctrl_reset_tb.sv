`timescale 1ns / 1ps

// Reset test of timba_ctrl: every output bit must be known during and after presetn.
module timba_ctrl_reset_tb;

  logic        ref2 = 1'b0;
  logic        fb2 = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        win_hi = 1'b0;
  logic        win_lo = 1'b1;
  logic        inwin = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0000_0000;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en;
  logic        vvar_fast;
  logic        hold;
  logic        cal;
  logic        inner;
  logic [3:0]  band;
  logic [3:0]  trim;
  logic        locked;
  logic        fail;

  integer unknowns = 0;
  integer checks = 0;

  timba_ctrl dut (.*);

  // CLOCKS
  // Three unrelated periods, so that no domain is released in step with another
  always #5.0  ref2 = !ref2;
  always #4.95 fb2  = !fb2;
  always #12.5 pclk = !pclk;

  task automatic check_outputs(input string phase);
    logic [48:0] outputs;
    outputs = {prdata, pready, pslverr, en, vvar_fast, hold, cal, inner, band, trim, locked, fail};
    checks = checks + 1;
    for (int i = 0; i < 49; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns = unknowns + 1;
        $display("unknown output bit %0d at %0t ns (%s)", i, $time, phase);
      end
    end
  endtask

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    #1 check_outputs("read");
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    // During reset
    repeat (4) begin
      #50 check_outputs("in reset");
    end

    // After release, with the sequence left idle and then enabled
    presetn = 1'b1;
    repeat (10) begin
      #100 check_outputs("released");
    end

    for (int address = 0; address < 8'h80; address += 4) apb_read(address[7:0]);

    @(posedge pclk);
    psel    <= 1'b1;
    pwrite  <= 1'b1;
    paddr   <= 8'h00;
    pwdata  <= 32'h1;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
    repeat (30) begin
      #100 check_outputs("enabled");
    end

    // Reset again from a running sequence
    presetn = 1'b0;
    repeat (4) begin
      #50 check_outputs("in second reset");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
