// APB register block on pclk.
module timba_apb (
  input  logic        pclk,
  input  logic        rst_n,

  // APB slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,          // no register is wider than 13 bits
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Configuration to ref/2
  output logic        config_request,
  output logic [88:0] config_data,     // {restart, autorecal, manual, enable, FREQ, MANUAL, TRIM[15..0]}
  input  logic        config_acknowledge,

  // Status from ref/2, asynchronous
  input  logic [17:0] status,          // STATUS[18:17] and STATUS[15:0]
  input  logic [9:0]  count,
  input  logic        lock_lost_toggle,
  input  logic        fb_stopped_toggle,
  input  logic        ref_lost
);

  localparam logic [12:0] FREQ_RESET   = 13'd6400;
  localparam logic [7:0]  MANUAL_RESET = 8'h78;

  // REGISTERS
  logic        enable;
  logic        manual;
  logic        autorecal;
  logic        restart;   // toggles on each write of CTRL bit 3
  logic [12:0] freq_mhz;
  logic [7:0]  manual_codes;
  logic [63:0] trim_codes;
  logic [2:0]  events;    // {fb_stopped, ref_lost, lock_lost}

  logic        write;
  logic        read;
  logic        mapped;
  logic        trim_address;
  logic [3:0]  trim_index;
  logic [88:0] config_now;
  logic        config_dirty;
  logic        acknowledge_sync;
  logic [17:0] status_sync;
  logic [9:0]  count_sync;
  logic [1:0]  toggle_sync;
  logic [1:0]  toggle_previous;
  logic        ref_lost_previous;
  logic [2:0]  event_set;
  logic [2:0]  register_index;
  logic [18:0] status_read;

  assign write          = psel && penable && pwrite;
  assign read           = psel && !pwrite;
  assign trim_address   = paddr[7:6] == 2'b01;
  assign trim_index     = paddr[5:2];
  assign register_index = paddr[4:2];
  assign mapped         = paddr[1:0] == 2'b00 && (paddr[7:5] == 3'b000 && register_index <= 3'd5 || trim_address);
  assign pready         = 1'b1;
  assign pslverr        = psel && penable && !mapped;

  // WRITES
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      manual       <= 1'b0;
      autorecal    <= 1'b0;
      restart      <= 1'b0;
      freq_mhz     <= FREQ_RESET;
      manual_codes <= MANUAL_RESET;
      trim_codes   <= timba_trim_pkg::TRIM_RESET_CODE;
    end else if (write && mapped) begin
      if (trim_address) begin
        trim_codes[4 * trim_index +: 4] <= pwdata[3:0];
      end else begin
        case (register_index)
          3'd0: begin
            enable    <= pwdata[0];
            manual    <= pwdata[1];
            autorecal <= pwdata[2];
            if (pwdata[3]) restart <= !restart;
          end
          3'd1: freq_mhz     <= pwdata[12:0];
          3'd2: manual_codes <= pwdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // CONFIGURATION HANDSHAKE
  // The data register is loaded only while no transfer is open, so ref/2 always captures a stable word
  assign config_now = {restart, autorecal, manual, enable, freq_mhz, manual_codes, trim_codes};

  timba_sync acknowledge_sync_inst (.clk(pclk), .rst_n, .d(config_acknowledge), .q(acknowledge_sync));

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      config_request <= 1'b0;
      config_data    <= {4'b0000, FREQ_RESET, MANUAL_RESET, timba_trim_pkg::TRIM_RESET_CODE};
      config_dirty   <= 1'b0;
    end else begin
      if (write && mapped && (trim_address || register_index <= 3'd2)) config_dirty <= 1'b1;
      if (config_dirty && acknowledge_sync == config_request) begin
        config_data    <= config_now;
        config_request <= !config_request;
        config_dirty   <= write && mapped && (trim_address || register_index <= 3'd2);
      end
    end
  end

  // STATUS AND EVENTS
  timba_sync #(.WIDTH(18)) status_sync_inst (.clk(pclk), .rst_n, .d(status), .q(status_sync));
  timba_sync #(.WIDTH(10)) count_sync_inst (.clk(pclk), .rst_n, .d(count), .q(count_sync));
  timba_sync #(.WIDTH(2)) toggle_sync_inst (
    .clk(pclk), .rst_n, .d({fb_stopped_toggle, lock_lost_toggle}), .q(toggle_sync)
  );

  assign event_set = {toggle_sync[1] != toggle_previous[1], ref_lost && !ref_lost_previous,
                      toggle_sync[0] != toggle_previous[0]};

  // A new event wins over a clear in the same cycle
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_previous   <= '0;
      ref_lost_previous <= 1'b0;
      events            <= '0;
    end else begin
      toggle_previous   <= toggle_sync;
      ref_lost_previous <= ref_lost;
      if (write && paddr == 8'h10) events <= (events & ~pwdata[2:0]) | event_set;
      else                         events <= events | event_set;
    end
  end

  // READS
  // ref/2 is frozen when it stops, so the pclk side masks its locked bit
  assign status_read = {status_sync[17:16], ref_lost, status_sync[15:13], status_sync[12] && !ref_lost, status_sync[11:0]};

  always_comb begin
    prdata = '0;
    if (read && mapped) begin
      if (trim_address) begin
        prdata[3:0] = trim_codes[4 * trim_index +: 4];
      end else begin
        case (register_index)
          3'd0: prdata[2:0]  = {autorecal, manual, enable};
          3'd1: prdata[12:0] = freq_mhz;
          3'd2: prdata[7:0]  = manual_codes;
          3'd3: prdata[18:0] = status_read;
          3'd4: prdata[2:0]  = events;
          3'd5: prdata[9:0]  = count_sync;
          default: ;
        endcase
      end
    end
  end

endmodule
