// Controller of the Timba PLL: start-up, band search, trim, lock and registers.
module timba_ctrl (
  input  logic        ref2,      // ref/2, 100 MHz
  input  logic        fb2,       // fb/2, asynchronous
  input  logic        presetn,
  input  logic        win_hi,    // asynchronous
  input  logic        win_lo,    // asynchronous
  input  logic        inwin,     // asynchronous, phase window of the last reference cycle

  // APB slave
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Analog controls and status
  output logic        en,
  output logic        vvar_fast,
  output logic        hold,
  output logic        cal,
  output logic        inner,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        locked,
  output logic        fail
);

  localparam logic [88:0] CONFIG_RESET = {4'b0000, 13'd6400, 8'h78, timba_trim_pkg::TRIM_RESET_CODE};

  // RESETS
  logic ref2_rst_n;
  logic fb2_rst_n;
  logic pclk_rst_n;

  timba_reset_sync ref2_reset (.clk(ref2), .arst_n(presetn), .rst_n(ref2_rst_n));
  timba_reset_sync fb2_reset  (.clk(fb2),  .arst_n(presetn), .rst_n(fb2_rst_n));
  timba_reset_sync pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(pclk_rst_n));

  // CONFIGURATION CROSSING
  logic        config_request;
  logic [88:0] config_data;
  logic        config_acknowledge;
  logic [88:0] config_ref2;
  logic        restart_previous;
  logic        restart;

  timba_config_receive #(.WIDTH(89), .RESET_VALUE(CONFIG_RESET)) config_receive (
    .clk(ref2), .rst_n(ref2_rst_n),
    .request(config_request), .data(config_data),
    .acknowledge(config_acknowledge), .q(config_ref2)
  );

  always_ff @(posedge ref2 or negedge ref2_rst_n) begin
    if (!ref2_rst_n) restart_previous <= 1'b0;
    else             restart_previous <= config_ref2[88];
  end

  assign restart = config_ref2[88] != restart_previous;

  // FEEDBACK COUNT
  logic [9:0] rise_gray;
  logic [9:0] fall_gray;
  logic [9:0] edges;
  logic       fb_stopped;

  timba_fb_counter fb_counter (.fb2, .rst_n(fb2_rst_n), .rise_gray, .fall_gray);

  timba_fb_monitor fb_monitor (
    .clk(ref2), .rst_n(ref2_rst_n), .rise_gray, .fall_gray, .edges, .stopped(fb_stopped)
  );

  // BAND SEARCH
  logic       search_start;
  logic [3:0] search_band;
  logic       search_done;
  logic [9:0] search_count;

  timba_search search (
    .clk(ref2), .rst_n(ref2_rst_n), .start(search_start), .edges,
    .band(search_band), .done(search_done), .count(search_count)
  );

  // TRIM TABLE
  logic [3:0] table_trim;

  timba_trim trim_table (
    .clk(ref2), .rst_n(ref2_rst_n), .freq_mhz(config_ref2[84:72]), .codes(config_ref2[63:0]),
    .trim(table_trim)
  );

  // LOCK DETECTOR
  logic lock_enable;
  logic phase_settled;
  logic phase_locked;
  logic phase_lost;

  timba_lock_detect lock_detect (
    .clk(ref2), .rst_n(ref2_rst_n), .fb2, .inwin, .enable(lock_enable), .fb_stopped,
    .settled(phase_settled), .locked(phase_locked), .lost(phase_lost)
  );

  // WINDOW MONITOR
  logic window_high;
  logic window_low;
  logic window_valid;

  timba_window window (
    .clk(ref2), .rst_n(ref2_rst_n), .win_hi, .win_lo, .inner,
    .high(window_high), .low(window_low), .valid(window_valid)
  );

  // REFERENCE MONITOR
  logic [3:0] heartbeat_count;
  logic [3:0] heartbeat;
  logic       ref_lost;
  logic       ref_lost_notice;
  logic       ref_lost_notice_sync;
  logic       ref_lost_echo;
  logic       ref_lost_seen;

  always_ff @(posedge ref2 or negedge ref2_rst_n) begin
    if (!ref2_rst_n) begin
      heartbeat_count <= '0;
      heartbeat       <= '0;
      ref_lost_echo   <= 1'b0;
    end else begin
      heartbeat_count <= heartbeat_count + 4'd1;
      heartbeat       <= (heartbeat_count + 4'd1) ^ ((heartbeat_count + 4'd1) >> 1);
      ref_lost_echo   <= ref_lost_notice_sync;
    end
  end

  timba_sync ref_lost_sync (.clk(ref2), .rst_n(ref2_rst_n), .d(ref_lost_notice), .q(ref_lost_notice_sync));

  assign ref_lost_seen = ref_lost_notice_sync != ref_lost_echo;

  timba_ref_monitor ref_monitor (
    .clk(pclk), .rst_n(pclk_rst_n), .heartbeat, .acknowledge(ref_lost_echo),
    .ref_lost, .notice(ref_lost_notice)
  );

  // SEQUENCER
  logic [2:0] state;
  logic       sequencer_locked;
  logic       drift;
  logic [1:0] fail_reason;
  logic       range_edge;
  logic       lock_lost_event;
  logic       fb_stopped_event;

  timba_sequencer sequencer (
    .clk(ref2), .rst_n(ref2_rst_n),
    .enable(config_ref2[85]), .manual(config_ref2[86]), .autorecal(config_ref2[87]), .restart,
    .manual_band(config_ref2[67:64]), .manual_trim(config_ref2[71:68]), .table_trim,
    .search_start, .search_band, .search_done,
    .fb_stopped, .lock_enable, .phase_settled, .phase_locked, .phase_lost, .ref_lost(ref_lost_seen),
    .window_high, .window_low, .window_valid,
    .en, .vvar_fast, .hold, .cal, .inner, .band, .trim,
    .state, .locked(sequencer_locked), .drift, .fail, .fail_reason, .range_edge,
    .lock_lost_event, .fb_stopped_event
  );

  // The pclk side drops locked at once when ref/2 stops, because the ref/2 flops are frozen
  assign locked = sequencer_locked && !ref_lost;

  // STATUS CROSSING
  // The state is delayed one cycle to line up with the sequencer's output flops, so that STATUS never shows
  // LOCKED or FAIL beside a locked or fail bit of the cycle before.
  logic       lock_lost_toggle;
  logic       fb_stopped_toggle;
  logic [2:0] state_delayed;
  logic [17:0] status;

  always_ff @(posedge ref2 or negedge ref2_rst_n) begin
    if (!ref2_rst_n) begin
      lock_lost_toggle  <= 1'b0;
      fb_stopped_toggle <= 1'b0;
      state_delayed     <= '0;
      status            <= '0;
    end else begin
      if (lock_lost_event)  lock_lost_toggle  <= !lock_lost_toggle;
      if (fb_stopped_event) fb_stopped_toggle <= !fb_stopped_toggle;
      state_delayed <= state;
      status <= {fail_reason, range_edge, fail, drift, sequencer_locked, trim, band, 1'b0, state_delayed};
    end
  end

  // REGISTERS
  timba_apb apb (
    .pclk, .rst_n(pclk_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .config_request, .config_data, .config_acknowledge,
    .status, .count(search_count), .lock_lost_toggle, .fb_stopped_toggle, .ref_lost
  );

endmodule
