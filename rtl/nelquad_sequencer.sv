// Start-up, band search and lock sequencer
module nelquad_sequencer (
  input  logic       clk90,
  input  logic       rst90_n,

  input  logic       enable,
  input  logic       mode,
  input  logic       restart,
  input  logic       band_override,
  input  logic [3:0] band_value,

  input  logic       seq_90,
  input  logic       vwin_lo,
  input  logic       vwin_hi,
  input  logic       lost_90,
  input  logic [7:0] short_count,
  input  logic [9:0] long_count,

  output logic       gate_short,
  output logic       gate_long,

  output logic       core_en,
  output logic       cp_en,
  output logic       hold,
  output logic       full_en,
  output logic       half_en,
  output logic       seq_en,
  output logic [3:0] band,

  output logic       locked,
  output logic       seq_ok,
  output logic       searching,
  output logic       error_oob,
  output logic       error_seq,
  output logic       ref_lost,
  output logic [7:0] count_last,
  output logic [7:0] drift
);
  // cycle counts at 90 MHz
  localparam int BIAS_WAIT    = 64;
  localparam int START_WAIT   = 32;
  localparam int EDGE_WINDOW  = 16;
  localparam int EDGE_MIN     = 12;
  localparam int SEQ_SETTLE   = 8;
  localparam int SEQ_READS    = 4;
  localparam int CORE_OFF     = 16;
  localparam int RESTARTS     = 3;
  localparam int TRIAL_WAIT   = 16;
  localparam int SHORT        = 64;
  localparam int LONG         = 256;
  localparam int READ_WAIT    = 8;
  localparam int LONG_TRIALS  = 3;
  localparam int VWIN_RUN     = 8;
  localparam int LOCK_WINDOWS = 4;

  // Hold settles vctrl with a time constant of up to 1.44 us (ss), so the first trial waits
  // 3.56 us after hold closes. From a rail that leaves at most 33 mV at ss, a fifth of a band
  // step, and 17 mV at tt.
  localparam int HOLD_WAIT    = 320;

  // The band rule starts 1.07 us after the pump takes over and after every step. A relock
  // after a step needs about 2 us to settle and 3.2 us to detect, so the timeout is 7.1 us.
  localparam int HOLDOFF      = 96;
  localparam int TIMEOUT      = 640;

  typedef enum logic [3:0] {
    IDLE, BIAS, START, EDGES, CHECK, CORE_RESTART, SEARCH, ACQUIRE, LOCK, FAULT
  } state_t;

  typedef enum logic [1:0] {
    SETTLE, COUNT_SHORT, COUNT_LONG
  } trial_t;

  state_t     state;
  trial_t     trial;
  logic [9:0] timer;
  logic [9:0] timeout;
  logic [6:0] holdoff;
  logic [8:0] hold_age;
  logic [3:0] step_run;
  logic [1:0] restarts;
  logic [2:0] reads;
  logic [3:0] search_bit;
  logic [3:0] search_base;
  logic [1:0] long_trials;
  logic [2:0] good_windows;
  logic       window_clean;
  logic       inside_since_step;

  // window engine
  // A window restarted while a gate is high drops the gate for READ_WAIT cycles first, so
  // the fb2 domain sees the gate fall and the count's base is taken after it stops.
  logic       window_run;
  logic       window_edge;
  logic       window_long;
  logic [3:0] window_gap;
  logic [8:0] window_time;
  logic [8:0] short_length;
  logic       short_done;
  logic       long_done;

  assign short_length = window_edge ? 9'(EDGE_WINDOW) : 9'(SHORT);
  assign short_done   = window_run && window_time == 9'(window_gap) + short_length + 9'(READ_WAIT);
  assign long_done    = window_run && window_long && window_time == 9'(window_gap) + 9'(LONG + READ_WAIT);

  // vwin rule
  logic step_allowed;
  logic step_up;
  logic step_down;

  assign step_allowed = holdoff == 7'(HOLDOFF);
  assign step_up      = step_allowed && vwin_lo && step_run == 4'(VWIN_RUN - 1);
  assign step_down    = step_allowed && vwin_hi && step_run == 4'(VWIN_RUN - 1);

  // A step past either end, or any step with the band overridden, is out of band.
  logic band_stuck;

  assign band_stuck = (step_up && (band == 4'd15 || band_override)) ||
                      (step_down && (band == 4'd0 || band_override));

  // A change of the override, of the overridden band or of the mode moves vctrl by up to a band
  // step, so it is handled like a band step with the lock windows started again.
  logic       override_last;
  logic [3:0] value_last;
  logic       mode_last;
  logic       relock;

  assign relock = band_override != override_last || mode != mode_last ||
                  (band_override && band_value != value_last);

  // search decision
  logic       short_fast;
  logic       short_slow;
  logic       long_fast;

  assign short_fast = short_count > 8'(SHORT);
  assign short_slow = short_count < 8'(SHORT);
  assign long_fast  = long_count > 10'(LONG);

  assign full_en = core_en && !mode;
  assign half_en = core_en && mode;

  always_ff @(posedge clk90 or negedge rst90_n) begin
    logic       fast;
    logic       decide;
    logic       search_start;
    logic       pump_start;
    logic       fault_oob;
    logic       window_start;
    logic       window_edge_next;
    logic       window_long_next;
    logic [3:0] base_next;

    fast             = 1'b0;
    decide           = 1'b0;
    search_start     = 1'b0;
    pump_start       = 1'b0;
    fault_oob        = 1'b0;
    window_start     = 1'b0;
    window_edge_next = 1'b0;
    window_long_next = 1'b0;
    base_next        = search_base;

    if (!rst90_n) begin
      state        <= BIAS;
      trial        <= SETTLE;
      timer        <= '0;
      timeout      <= '0;
      holdoff      <= '0;
      hold_age     <= '0;
      step_run     <= '0;
      restarts     <= '0;
      reads        <= '0;
      search_bit   <= 4'd8;
      search_base  <= '0;
      long_trials  <= '0;
      good_windows <= '0;
      window_clean <= 1'b0;
      inside_since_step <= 1'b0;
      window_run   <= 1'b0;
      window_edge  <= 1'b0;
      window_long  <= 1'b0;
      window_gap   <= '0;
      window_time  <= '0;
      gate_short   <= 1'b0;
      gate_long    <= 1'b0;
      core_en      <= 1'b0;
      cp_en        <= 1'b0;
      hold         <= 1'b1;
      seq_en       <= 1'b0;
      band         <= 4'd8;
      locked       <= 1'b0;
      seq_ok       <= 1'b0;
      searching    <= 1'b0;
      error_oob    <= 1'b0;
      error_seq    <= 1'b0;
      ref_lost     <= 1'b0;
      count_last   <= '0;
      drift        <= '0;
      override_last <= 1'b0;
      value_last    <= 4'd8;
      mode_last     <= 1'b0;
    end else begin
      override_last <= band_override;
      value_last    <= band_value;
      mode_last     <= mode;

      // run the window gates
      if (window_run) begin
        window_time <= window_time + 1'b1;
        if (window_time == 9'(window_gap)) begin
          gate_short <= 1'b1;
          gate_long  <= window_long;
        end
        if (window_time == 9'(window_gap) + short_length)
          gate_short <= 1'b0;
        if (window_time == 9'(window_gap) + 9'(LONG))
          gate_long <= 1'b0;
      end

      // age of the hold
      if (!hold)
        hold_age <= '0;
      else if (hold_age != 9'h1ff)
        hold_age <= hold_age + 1'b1;

      // vwin run and holdoff while the pump runs
      if (state == ACQUIRE || state == LOCK) begin
        if (holdoff != 7'(HOLDOFF))
          holdoff <= holdoff + 1'b1;
        if (!step_allowed || !(vwin_lo || vwin_hi) || step_up || step_down)
          step_run <= '0;
        else
          step_run <= step_run + 1'b1;
        if (vwin_lo || vwin_hi)
          window_clean <= 1'b0;
        else
          inside_since_step <= 1'b1;
      end else begin
        holdoff  <= '0;
        step_run <= '0;
      end

      timer <= timer + 1'b1;

      case (state)
        IDLE: ;

        // wait for bias with the core off
        BIAS:
          if (timer == 10'(BIAS_WAIT - 1)) begin
            state   <= START;
            core_en <= 1'b1;
            timer   <= '0;
          end

        // start the core
        START:
          if (timer == 10'(START_WAIT - 1)) begin
            state            <= EDGES;
            window_start     = 1'b1;
            window_edge_next = 1'b1;
          end

        // the core must show fb2 edges before its sequence is read
        EDGES:
          if (short_done) begin
            window_run <= 1'b0;
            count_last <= short_count;
            if (short_count < 8'(EDGE_MIN)) begin
              state     <= FAULT;
              error_seq <= 1'b1;
              core_en   <= 1'b0;
            end else begin
              state  <= CHECK;
              seq_en <= 1'b1;
              reads  <= '0;
              timer  <= '0;
            end
          end

        // read the sequence flop four times, two cycles apart
        CHECK:
          if (timer == 10'(SEQ_SETTLE)) begin
            timer <= 10'(SEQ_SETTLE - 1);
            if (!seq_90) begin
              seq_en  <= 1'b0;
              core_en <= 1'b0;
              timer   <= '0;
              if (restarts == 2'(RESTARTS - 1)) begin
                state     <= FAULT;
                error_seq <= 1'b1;
              end else begin
                state    <= CORE_RESTART;
                restarts <= restarts + 1'b1;
              end
            end else if (reads == 3'(SEQ_READS - 1)) begin
              seq_en <= 1'b0;
              seq_ok <= 1'b1;
              search_start = 1'b1;
            end else
              reads <= reads + 1'b1;
          end

        // core off, then start again
        CORE_RESTART:
          if (timer == 10'(CORE_OFF - 1)) begin
            state   <= START;
            core_en <= 1'b1;
            timer   <= '0;
          end

        // successive approximation at v_hold, band 0 fastest
        SEARCH:
          case (trial)
            SETTLE:
              if (band_override) begin
                band       <= band_value;
                pump_start = 1'b1;
              end else if (timer >= 10'(TRIAL_WAIT - 1) && hold_age >= 9'(HOLD_WAIT)) begin
                trial            <= COUNT_SHORT;
                window_start     = 1'b1;
                window_long_next = 1'b1;
              end

            COUNT_SHORT:
              if (short_done) begin
                count_last <= short_count;
                if (short_fast || short_slow || long_trials == 2'(LONG_TRIALS)) begin
                  decide = 1'b1;
                  fast   = short_fast;
                end else begin
                  trial       <= COUNT_LONG;
                  long_trials <= long_trials + 1'b1;
                end
              end

            COUNT_LONG:
              if (long_done) begin
                count_last <= long_count[7:0];
                decide = 1'b1;
                fast   = long_fast;
              end

            default: trial <= SETTLE;
          endcase

        // pump on, band steps on vwin, lock on four good windows
        ACQUIRE: begin
          timeout <= timeout + 1'b1;
          if (band_override)
            band <= band_value;
          if (band_stuck)
            fault_oob = 1'b1;
          else if (step_up || step_down) begin
            band         <= step_up ? band + 1'b1 : band - 1'b1;
            holdoff      <= '0;
            timeout      <= '0;
            good_windows <= '0;
            window_start = 1'b1;
          end else if (timeout == 10'(TIMEOUT - 1))
            fault_oob = 1'b1;
          else if (short_done) begin
            count_last   <= short_count;
            window_start = 1'b1;
            if (window_clean && short_count >= 8'(SHORT - 1) && short_count <= 8'(SHORT + 1)) begin
              if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                window_long_next = 1'b1;
                state    <= LOCK;
                locked   <= 1'b1;
                ref_lost <= 1'b0;
                drift    <= '0;
                inside_since_step <= 1'b1;
              end else
                good_windows <= good_windows + 1'b1;
            end else
              good_windows <= '0;
          end
        end

        // track drift with band steps, watch for loss of lock
        LOCK: begin
          if (band_override)
            band <= band_value;
          if (band_stuck)
            fault_oob = 1'b1;
          else if (long_done && (long_count > 10'(LONG + 2) || long_count < 10'(LONG - 2))) begin
            count_last <= long_count[7:0];
            search_start = 1'b1;
          end else if ((step_up || step_down) && !inside_since_step) begin
            // A drift step brings vctrl back inside vwin, because a band step is narrower than
            // the window. A second step asked before that is a jump of the target, which the
            // loss windows can miss by averaging over steps 104 cycles apart, so search again.
            search_start = 1'b1;
          end else begin
            if (step_up || step_down) begin
              band    <= step_up ? band + 1'b1 : band - 1'b1;
              holdoff <= '0;
              inside_since_step <= 1'b0;
              if (drift != 8'hff)
                drift <= drift + 1'b1;
            end
            if (long_done) begin
              count_last       <= long_count[7:0];
              window_start     = 1'b1;
              window_long_next = 1'b1;
            end
          end
        end

        FAULT: begin
          cp_en      <= 1'b0;
          hold       <= 1'b1;
          locked     <= 1'b0;
          searching  <= 1'b0;
          window_run <= 1'b0;
          gate_short <= 1'b0;
          gate_long  <= 1'b0;
        end

        default: state <= IDLE;
      endcase

      // resolve a trial
      if (decide) begin
        window_run <= 1'b0;
        gate_short <= 1'b0;
        gate_long  <= 1'b0;
        trial      <= SETTLE;
        timer      <= '0;
        base_next  = fast ? band : search_base;
        if (search_bit > 4'd1) begin
          search_base <= base_next;
          search_bit  <= search_bit >> 1;
          band        <= base_next | (search_bit >> 1);
        end else if (search_bit == 4'd1 && base_next == 4'd0) begin
          // Count band 0 as a fifth trial when band 1 was slow. The four bit trials never count
          // it, and without its own count the search can neither tell band 1 from band 0 nor
          // judge the low end out of band.
          search_bit <= 4'd0;
          band       <= 4'd0;
        end else if ((base_next == 4'd15 && short_count >= 8'(SHORT + 2)) ||
                     (search_bit == 4'd0 && short_count <= 8'(SHORT - 4)))
          fault_oob = 1'b1;
        else begin
          // Take the fastest band that was slow at v_hold, so that the pump has the larger
          // part of the window, above v_hold, to reach the target.
          band       <= (base_next == 4'd15 || (search_bit == 4'd0 && !fast)) ? base_next : base_next + 1'b1;
          pump_start = 1'b1;
        end
      end

      // hand vctrl to the pump
      if (pump_start) begin
        state        <= ACQUIRE;
        searching    <= 1'b0;
        hold         <= 1'b0;
        cp_en        <= 1'b1;
        timeout      <= '0;
        good_windows <= '0;
        window_start = 1'b1;
      end

      // restart the trial, or the acquisition, after a band or mode change
      if (relock && state == SEARCH) begin
        trial      <= SETTLE;
        timer      <= '0;
        window_run <= 1'b0;
        gate_short <= 1'b0;
        gate_long  <= 1'b0;
      end
      if (relock && (state == ACQUIRE || state == LOCK)) begin
        fault_oob = 1'b0;
        state        <= ACQUIRE;
        locked       <= 1'b0;
        holdoff      <= '0;
        step_run     <= '0;
        timeout      <= '0;
        good_windows <= '0;
        window_start     = 1'b1;
        window_long_next = 1'b0;
        if (band_override)
          band <= band_value;
      end

      // start a window
      if (window_start) begin
        window_run   <= 1'b1;
        window_time  <= '0;
        window_gap   <= (gate_short || gate_long) ? 4'(READ_WAIT) : 4'd0;
        window_edge  <= window_edge_next;
        window_long  <= window_long_next;
        gate_short   <= 1'b0;
        gate_long    <= 1'b0;
        window_clean <= 1'b1;
      end

      // stop on a band that can't reach the target
      if (fault_oob) begin
        state     <= FAULT;
        error_oob <= 1'b1;
        locked    <= 1'b0;
      end

      // search again after a loss of lock or of the reference
      // During start-up a stopped reference starts the core check again, because an edge count
      // taken while clk90 stood still holds every fb2 edge of the stop.
      if (lost_90) begin
        ref_lost <= 1'b1;
        if (state == SEARCH || state == ACQUIRE || state == LOCK)
          search_start = 1'b1;
        else if (state == START || state == EDGES || state == CHECK) begin
          state      <= START;
          timer      <= '0;
          seq_en     <= 1'b0;
          window_run <= 1'b0;
          gate_short <= 1'b0;
          gate_long  <= 1'b0;
        end
      end

      if (search_start) begin
        state       <= SEARCH;
        trial       <= SETTLE;
        timer       <= '0;
        locked      <= 1'b0;
        hold        <= 1'b1;
        cp_en       <= 1'b0;
        searching   <= 1'b1;
        search_bit  <= 4'd8;
        search_base <= '0;
        long_trials <= '0;
        band        <= 4'd8;
        window_run  <= 1'b0;
        gate_short  <= 1'b0;
        gate_long   <= 1'b0;
      end

      // restart or disable
      if (!enable || restart) begin
        if (enable)
          state <= BIAS;
        else
          state <= IDLE;
        timer      <= '0;
        core_en    <= 1'b0;
        cp_en      <= 1'b0;
        hold       <= 1'b1;
        seq_en     <= 1'b0;
        band       <= 4'd8;
        locked     <= 1'b0;
        seq_ok     <= 1'b0;
        searching  <= 1'b0;
        error_oob  <= 1'b0;
        error_seq  <= 1'b0;
        ref_lost   <= 1'b0;
        restarts   <= '0;
        window_run <= 1'b0;
        gate_short <= 1'b0;
        gate_long  <= 1'b0;
      end else if (state == IDLE) begin
        state <= BIAS;
        timer <= '0;
      end
    end
  end
endmodule
