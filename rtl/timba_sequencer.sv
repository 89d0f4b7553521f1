// Start-up, calibration and lock sequencer on ref/2.
module timba_sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // Configuration
  input  logic       enable,
  input  logic       manual,
  input  logic       autorecal,
  input  logic       restart,        // one cycle
  input  logic [3:0] manual_band,
  input  logic [3:0] manual_trim,
  input  logic [3:0] table_trim,

  // Band search
  output logic       search_start,
  input  logic [3:0] search_band,
  input  logic       search_done,

  // Lock and clocks
  input  logic       fb_stopped,
  output logic       lock_enable,
  input  logic       phase_settled,
  input  logic       phase_locked,
  input  logic       phase_lost,
  input  logic       ref_lost,       // one cycle, ref/2 was seen stopped from pclk

  // Window monitor
  input  logic       window_high,
  input  logic       window_low,
  input  logic       window_valid,

  // Analog controls
  output logic       en,
  output logic       vvar_fast,      // varactor bias filter bypassed
  output logic       hold,
  output logic       cal,
  output logic       inner,
  output logic [3:0] band,
  output logic [3:0] trim,

  // Status
  output logic [2:0] state,
  output logic       locked,
  output logic       drift,
  output logic       fail,
  output logic [1:0] fail_reason,
  output logic       range_edge,
  output logic       lock_lost_event,  // one cycle
  output logic       fb_stopped_event  // one cycle
);

  localparam logic [9:0] BIAS_CYCLES           = 10'd350;  // vvar settles within 1 mV at ss and -40 C
  localparam logic [9:0] VCO_CYCLES            = 10'd50;
  localparam logic [9:0] ACQUIRE_SETTLE_CYCLES = 10'd50;
  localparam logic [9:0] ACQUIRE_LIMIT_CYCLES  = 10'd600;
  localparam logic [1:0] MAX_STEPS             = 2'd2;
  localparam logic [1:0] MAX_ATTEMPTS          = 2'd3;

  // FAIL reasons
  localparam logic [1:0] REASON_NONE       = 2'd0;
  localparam logic [1:0] REASON_OSCILLATOR = 2'd1;
  localparam logic [1:0] REASON_RANGE      = 2'd2;
  localparam logic [1:0] REASON_NO_LOCK    = 2'd3;

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    VCO     = 3'd2,
    SEARCH  = 3'd3,
    ACQUIRE = 3'd4,
    CHECK   = 3'd5,
    LOCKED  = 3'd6,
    FAIL    = 3'd7
  } state_t;

  state_t     current;
  logic [9:0] timer;
  logic [1:0] steps;
  logic [1:0] failures;     // acquisitions that ended without lock since the last search or lock
  logic       at_end;
  logic       give_up;
  logic       edge_check;   // CHECK is looking at the outer thresholds
  logic       lost;
  logic       step_up;
  logic       step_down;
  logic       window_ready;

  assign state = current;
  assign lost  = phase_lost || ref_lost || fb_stopped;

  // Window decisions
  // The inner output is registered, so a threshold change reaches timba_window a few cycles late; wait for it
  assign window_ready = window_valid && timer >= 10'd4;
  assign step_up      = window_ready && window_high;
  assign step_down    = window_ready && window_low && !window_high;
  assign at_end       = (step_up && band == 4'd15) || (step_down && band == 4'd0);
  assign give_up      = failures == MAX_ATTEMPTS - 2'd1;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current          <= OFF;
      timer            <= '0;
      steps            <= '0;
      failures         <= '0;
      fail_reason      <= REASON_NONE;
      edge_check       <= 1'b0;
      search_start     <= 1'b0;
      lock_enable      <= 1'b0;
      band             <= 4'd8;
      range_edge       <= 1'b0;
      drift            <= 1'b0;
      lock_lost_event  <= 1'b0;
      fb_stopped_event <= 1'b0;
    end else begin
      search_start     <= 1'b0;
      lock_lost_event  <= 1'b0;
      fb_stopped_event <= 1'b0;
      if (timer != '1) timer <= timer + 10'd1;

      if (!enable) begin
        current     <= OFF;
        lock_enable <= 1'b0;
        edge_check  <= 1'b0;
        drift       <= 1'b0;
        failures    <= '0;
        fail_reason <= REASON_NONE;
      end else if (restart) begin
        current     <= BIAS;
        timer       <= '0;
        failures    <= '0;
        fail_reason <= REASON_NONE;
        lock_enable <= 1'b0;
        edge_check  <= 1'b0;
        drift       <= 1'b0;
        range_edge  <= 1'b0;
      end else begin
        case (current)
          OFF: begin
            current    <= BIAS;
            timer      <= '0;
            range_edge <= 1'b0;
          end

          BIAS: begin
            band <= manual ? manual_band : 4'd8;
            if (timer == BIAS_CYCLES - 10'd1) begin
              current <= VCO;
              timer   <= '0;
            end
          end

          // fb/2 must be running by the end, or the oscillator never started
          VCO: begin
            if (timer == VCO_CYCLES - 10'd1) begin
              timer <= '0;
              if (fb_stopped) begin
                current     <= FAIL;
                fail_reason <= REASON_OSCILLATOR;
              end else if (manual) begin
                current <= ACQUIRE;
                band    <= manual_band;
              end else begin
                current      <= SEARCH;
                search_start <= 1'b1;
              end
            end
          end

          SEARCH: begin
            band <= search_band;
            if (search_done) begin
              current  <= ACQUIRE;
              timer    <= '0;
              steps    <= '0;
              failures <= '0;
            end
          end

          ACQUIRE: begin
            if (manual) band <= manual_band;
            if (timer == ACQUIRE_SETTLE_CYCLES - 10'd1) lock_enable <= 1'b1;

            // The detector clears its flags a cycle after lock_enable falls, so a flag without it is stale.
            // The band check needs the loop settled, not locked, and the detector goes on counting through it.
            if (lock_enable && manual && phase_locked) begin
              current <= LOCKED;
              timer   <= '0;
            end else if (lock_enable && !manual && phase_settled) begin
              current <= CHECK;
              timer   <= '0;
            end else if (timer == ACQUIRE_LIMIT_CYCLES - 10'd1) begin
              // Give up waiting and let the window decide, so a railed loop still reaches FAIL
              timer       <= '0;
              lock_enable <= 1'b0;
              if (!manual) begin
                current <= CHECK;
              end else if (give_up) begin
                current     <= FAIL;
                fail_reason <= REASON_NO_LOCK;
              end else begin
                failures <= failures + 2'd1;
              end
            end
          end

          // A settled loop waits here for lock, and an acquisition that ends here without lock counts
          CHECK: begin
            if (!edge_check && window_ready) begin
              if (at_end && !range_edge) begin
                edge_check <= 1'b1;
                timer      <= '0;
              end else if ((step_up || step_down) && !at_end && steps != MAX_STEPS) begin
                band        <= step_up ? band + 4'd1 : band - 4'd1;
                steps       <= steps + 2'd1;
                current     <= ACQUIRE;
                timer       <= '0;
                lock_enable <= 1'b0;
              end else if (lock_enable && phase_locked) begin
                current <= LOCKED;
                timer   <= '0;
              end else if (!(lock_enable && phase_settled)) begin
                timer       <= '0;
                lock_enable <= 1'b0;
                if (give_up) begin
                  current     <= FAIL;
                  fail_reason <= REASON_NO_LOCK;
                end else begin
                  current  <= ACQUIRE;
                  failures <= failures + 2'd1;
                end
              end
            end else if (edge_check && window_ready) begin
              // The outer thresholds are selected now; outside them the target is beyond the range
              edge_check <= 1'b0;
              timer      <= '0;
              if (window_high || window_low) begin
                current     <= FAIL;
                fail_reason <= REASON_RANGE;
                lock_enable <= 1'b0;
              end else begin
                range_edge <= 1'b1;
              end
            end
          end

          LOCKED: begin
            failures <= '0;
            drift    <= window_ready && (window_high || window_low);
            if (manual) band <= manual_band;
            if (lost) begin
              lock_lost_event  <= 1'b1;
              fb_stopped_event <= fb_stopped;
              lock_enable      <= 1'b0;
              drift            <= 1'b0;
              timer            <= '0;
              if (autorecal && !manual) begin
                current      <= SEARCH;
                search_start <= 1'b1;
                range_edge   <= 1'b0;
              end else begin
                current <= ACQUIRE;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ANALOG CONTROLS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 1'b0;
      vvar_fast <= 1'b1;
      hold      <= 1'b1;
      cal       <= 1'b1;
      inner     <= 1'b1;
      trim      <= 4'd8;
      locked    <= 1'b0;
      fail      <= 1'b0;
    end else begin
      en        <= current != OFF;
      vvar_fast <= current == OFF || current == BIAS || current == VCO;
      hold      <= !(current == ACQUIRE || current == CHECK || current == LOCKED);
      cal       <= !(current == ACQUIRE || current == CHECK || current == LOCKED);
      inner     <= !(current == LOCKED || edge_check);
      trim      <= manual ? manual_trim : table_trim;
      locked    <= current == LOCKED && !lost;
      fail      <= current == FAIL;
    end
  end

endmodule
