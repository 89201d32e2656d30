// Frequency counter, band search and FLL. The counter runs on every clk1g cycle and times each
// reference tick to half a cycle, with a second synchroniser on the falling edge, so a window
// count is in half counts and off by less than one of them. The band search is a binary search
// on "count above target" that keeps every count it takes and then picks the band nearest the
// target. The FLL sizes each pump from the count error and the gain that its own earlier pumps
// showed (a secant step), starting from a nominal gain, and corrects the secant for the ring's
// curve; the pump is timed on every cycle. While the PD runs, the same counter times the ring
// against the reference on short monitor windows, which the sequencer reads as its lock detector.
module cdr_freq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync_rst_n,
    input  logic       ref_toggle,
    input  logic       step,
    input  logic       search_run,
    input  logic       fll_run,
    input  logic       monitor_run,
    input  logic       monitor_long,
    input  logic       band_override,
    input  logic [2:0] override_band,
    output logic [2:0] band,
    output logic       fll_up,
    output logic       fll_dn,
    output logic       ref_event,
    output logic       alive,
    output logic       search_done,
    output logic       search_fail,
    output logic       window_done,
    output logic       in_range,
    output logic       rail,
    output logic       nudged,
    output logic       monitor_done,
    output logic       monitor_near,
    output logic       monitor_far
);

  // Counts below are in half counts: the FLL target of 1024 counts is 2048.

  // band search: 32-tick windows, 8 cycles a tick at 1 GHz
  localparam int          SEARCH_TICKS  = 32;
  localparam logic [12:0] SEARCH_TARGET = 13'd512;
  localparam logic [2:0]  SEARCH_SETTLE = 3'd4;
  localparam logic [2:0]  DEFAULT_BAND  = 3'd4;

  // The nearest band must come within 25 counts (9.8 %) of the target. Band centres are
  // 9 to 12 % apart, so a reachable reference is never more than about 6.3 % from one,
  // while 10 % off uses most of the control range before temperature drift.
  localparam logic [10:0] SEARCH_BOUND = 11'd50;

  // FLL: 128-tick windows, one count is 0.1 %
  localparam int          FLL_TICKS  = 128;
  localparam logic [12:0] FLL_TARGET = 13'd2048;
  localparam logic [2:0]  FLL_SETTLE = 3'd1;

  // Within one count of the target the ring is within 1.5 counts (0.15 %) of the reference,
  // because a window is off by less than half a count.
  localparam logic [8:0] IN_RANGE = 9'd2;

  // A pump for an error of 8 counts or more that moves the count by less than one means vctrl
  // is at a rail: the smallest first pump moves 0.45 of the error, 3.6 counts.
  localparam logic [8:0]  RAIL_ERROR = 9'd16;
  localparam logic [13:0] RAIL_MOVE  = 14'sd2;

  // A pump on the measured gain for an error up to 24 counts leaves the ring inside the PD's pull-in
  // of about 0.46 %, so the sequencer may start TRACK without waiting a window to see it. An idle's
  // entry can kick the ring 20 counts at ff.
  localparam logic [8:0] NUDGE_ERROR = 9'd48;

  // Moves under 2 counts leave the gain estimate alone.
  localparam logic [8:0] GAIN_MIN_MOVE = 9'd4;

  // Nominal gain 1.2 clk1g cycles of pump a count. Kvco/C over the corners gives 0.9 (ff) to
  // 2.7 (ss) cycles a count, so the first pump moves 0.45 to 1.33 times the error. In that
  // range a window error under half a count leaves less than 0.75 counts after the second pump,
  // and the first pump never overshoots far enough to take vctrl near a rail.
  localparam logic [9:0]  NOMINAL_PUMP  = 10'd6;
  localparam logic [8:0]  NOMINAL_MOVE  = 9'd10;
  localparam logic [12:0] NOMINAL_COUNT = 13'd2048;
  localparam logic [9:0]  PUMP_MAX      = 10'd1023;

  // The first pump measures the gain in the steep middle of the ring's curve. Past 125 mV from
  // vdd/2 the tt table's slope drops by 26 % (down) and 22 % (up) and the pump current sags, so
  // we stretch the part of a later outward pump beyond that kink by 3/8 (down) or 5/16 (up);
  // without it the ss gain, which needs 150 to 170 mV, would miss by 2 to 4 counts. The kink is
  // Kvco times 81 (down) or 74 (up) counts from the parked count, and Kvco and C move together
  // over the corners, so we place it from the measured gain: KINK_OFFSET + KINK_SLOPE / gain
  // half counts, with gain in cycles a half count. The constants are fitted to the tt table.
  localparam logic [5:0]  KINK_OFFSET_DOWN = 6'd42;
  localparam logic [6:0]  KINK_SLOPE_DOWN  = 7'd79;
  localparam logic [5:0]  KINK_OFFSET_UP   = 6'd36;
  localparam logic [6:0]  KINK_SLOPE_UP    = 7'd74;

  // Lock monitor: a 32-tick window on entry and 64-tick windows once locked. A ring locked to data
  // within 200 ppm of the reference reads within one half count of the target, so we call it near
  // within 2 and far past 2, which leaves a half count for the reference's synchroniser. On a long
  // window far can read from 0.2 % off and always does from 0.29 %, under the PD's pull-in of about
  // 0.46 %. Near on a short window allows 0.39 %. That is safe only because TRACK follows an FLL
  // window in range, a small pump on the measured gain or a lock, and a far window sends the lane
  // back to the FLL.
  localparam int          MONITOR_SHORT_TICKS  = 32;
  localparam int          MONITOR_LONG_TICKS   = 64;
  localparam logic [12:0] MONITOR_SHORT_TARGET = 13'd512;
  localparam logic [12:0] MONITOR_LONG_TARGET  = 13'd1024;
  localparam logic [2:0]  MONITOR_SETTLE       = 3'd0;
  localparam logic [8:0]  MONITOR_NEAR         = 9'd2;
  localparam logic [8:0]  MONITOR_FAR          = 9'd2;

  // search phases and the monitor's, then the FLL's from F_WINDOW on
  typedef enum logic [3:0] {
    F_IDLE,
    F_SEARCH,
    F_SEARCH_NEXT,
    F_CHOOSE,
    F_SEARCH_END,
    F_MONITOR,
    F_MONITOR_EVALUATE,
    F_WINDOW,
    F_EVALUATE,
    F_PRODUCT,
    F_CURVE,
    F_MULTIPLY,
    F_DIVIDE,
    F_PUMP_START,
    F_PUMP
  } phase_t;

  typedef enum logic [1:0] {
    M_IDLE,
    M_SETTLE,
    M_COUNT
  } measure_t;

  // reference ticks
  logic ref_meta;
  logic ref_sync;
  logic ref_last;
  logic ref_meta_fall;
  logic ref_sync_fall;
  logic fall_sample;
  logic tick_last;

  wire tick = ref_sync != ref_last;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      ref_meta <= 1'b0;
      ref_sync <= 1'b0;
      ref_last <= 1'b0;
    end else begin
      ref_meta <= ref_toggle;
      ref_sync <= ref_meta;
      ref_last <= ref_sync;
    end

  // The falling-edge chain has seen the new level one rising edge before the tick when the
  // reference edge fell in the first half of its cycle.
  always_ff @(negedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      ref_meta_fall <= 1'b0;
      ref_sync_fall <= 1'b0;
    end else begin
      ref_meta_fall <= ref_toggle;
      ref_sync_fall <= ref_meta_fall;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fall_sample <= 1'b0;
      tick_last   <= 1'b0;
    end else begin
      fall_sample <= ref_sync_fall;
      tick_last   <= tick;
    end

  wire early = fall_sample == ref_sync;

  assign alive = ref_last;

  // Decisions step every other cycle, so they take a tick from either cycle of the pair.
  assign ref_event = tick || tick_last;

  // window counter
  measure_t    measure_state;
  logic        measure_request;
  logic [6:0]  measure_last;
  logic [2:0]  measure_settle;
  logic        measure_done;
  logic [2:0]  settle_left;
  logic [6:0]  window_ticks;
  logic        start_early;
  logic [11:0] cycles;
  logic [12:0] window_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      measure_state <= M_IDLE;
      measure_done  <= 1'b0;
      settle_left   <= '0;
      window_ticks  <= '0;
      start_early   <= 1'b0;
      cycles        <= '0;
      window_count  <= '0;
    end else begin
      case (measure_state)
        M_IDLE:
          if (!measure_request) begin
            measure_done <= 1'b0;
          end else if (!measure_done) begin
            settle_left   <= measure_settle;
            measure_state <= M_SETTLE;
          end
        M_SETTLE:
          if (!measure_request) begin
            measure_state <= M_IDLE;
          end else if (tick) begin
            if (settle_left == '0) begin
              cycles        <= 12'd1;
              window_ticks  <= '0;
              start_early   <= early;
              measure_state <= M_COUNT;
            end else begin
              settle_left <= settle_left - 3'd1;
            end
          end
        M_COUNT:
          if (!measure_request) begin
            measure_state <= M_IDLE;
          end else begin
            if (cycles != '1) cycles <= cycles + 12'd1;
            if (tick) begin
              if (window_ticks == measure_last) begin
                window_count  <= {cycles, 1'b0} + {12'd0, start_early} - {12'd0, early};
                measure_done  <= 1'b1;
                measure_state <= M_IDLE;
              end else begin
                window_ticks <= window_ticks + 7'd1;
              end
            end
          end
        default:
          measure_state <= M_IDLE;
      endcase
    end

  // pump timer
  logic       pump_load;
  logic       pump_raise;
  logic [9:0] pump_length;
  logic [9:0] pump_left;
  logic [9:0] pump_left_next;

  always_comb begin
    pump_left_next = pump_left == '0 ? '0 : pump_left - 10'd1;
    if (step && pump_load) pump_left_next = pump_length;
    if (!fll_run) pump_left_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pump_left <= '0;
      fll_up    <= 1'b0;
      fll_dn    <= 1'b0;
    end else begin
      pump_left <= pump_left_next;
      fll_up    <= pump_left_next != '0 && pump_raise;
      fll_dn    <= pump_left_next != '0 && !pump_raise;
    end

  // search and FLL decisions
  phase_t      phase;
  logic [2:0]  chosen;
  logic [3:0]  low;
  logic [3:0]  high;
  logic [7:0]  measured;
  logic [10:0] band_count [8];
  logic [2:0]  scan;
  logic [2:0]  best;
  logic [10:0] best_distance;
  logic [12:0] count;
  logic [12:0] last_count;
  logic [8:0]  last_error;
  logic [8:0]  start_error;
  logic        start_raise;
  logic [9:0]  last_pump;
  logic        have_pump;
  logic        gain_measured;
  logic [9:0]  gain_pump;
  logic [8:0]  gain_move;
  logic [12:0] gain_count;
  logic [12:0] pump_count;
  logic [19:0] product;
  logic signed [20:0] outward_product;
  logic [12:0] scale_now;
  logic [12:0] scale_gain;
  logic [31:0] quotient;
  logic [21:0] denominator;
  logic [21:0] remainder;
  logic [5:0]  steps_left;
  logic        monitor_window_long;
  logic [12:0] monitor_count;

  // window error
  wire signed [13:0] error     = $signed({1'b0, count}) - $signed({1'b0, FLL_TARGET});
  wire        [13:0] error_abs = error < 0 ? 14'(-error) : 14'(error);
  wire        [8:0]  magnitude = error_abs > 14'd511 ? 9'd511 : error_abs[8:0];

  // monitor window error
  wire [12:0] monitor_target    = monitor_window_long ? MONITOR_LONG_TARGET : MONITOR_SHORT_TARGET;
  wire [12:0] monitor_error_abs = monitor_count > monitor_target ? monitor_count - monitor_target
                                                                 : monitor_target - monitor_count;
  wire [8:0]  monitor_magnitude = monitor_error_abs > 13'd511 ? 9'd511 : monitor_error_abs[8:0];

  // count change in the direction of the last pump
  wire signed [13:0] change = $signed({1'b0, count}) - $signed({1'b0, last_count});
  wire signed [13:0] moved  = pump_raise ? change : -change;
  wire        [8:0]  moved_clamped = moved > 14'sd511 ? 9'd511 : moved[8:0];

  // mean counts over the last pump's ramp and over the next one's
  wire [12:0] pump_middle   = 13'(({1'b0, pump_count} + {1'b0, count}) >> 1);
  wire [12:0] target_middle = 13'(({1'b0, count} + {1'b0, FLL_TARGET}) >> 1);

  // part of this pump past the kink, times gain_pump
  wire [5:0] kink_offset = start_raise ? KINK_OFFSET_UP : KINK_OFFSET_DOWN;
  wire [6:0] kink_slope  = start_raise ? KINK_SLOPE_UP : KINK_SLOPE_DOWN;
  wire signed [9:0]  outward_error = $signed({1'b0, start_error}) - $signed({4'd0, kink_offset});
  wire        [15:0] kink_product  = {9'd0, kink_slope} * {7'd0, gain_move};
  wire signed [20:0] outward_next  = outward_error * $signed({1'b0, gain_pump})
                                   - $signed({5'd0, kink_product});
  wire [19:0] beyond = outward_product < 0 ? 20'd0
                     : outward_product > $signed({1'b0, product}) ? product : outward_product[19:0];
  wire [19:0] stretch = start_raise ? (beyond >> 2) + (beyond >> 4) : (beyond >> 2) + (beyond >> 3);

  // nearest band
  wire [10:0] scan_count    = band_count[scan];
  wire [10:0] search_target = SEARCH_TARGET[10:0];
  wire [10:0] scan_distance = scan_count > search_target ? scan_count - search_target
                                                         : search_target - scan_count;
  wire        scan_better   = measured[scan] && scan_distance < best_distance;
  wire [2:0]  best_next     = scan_better ? scan : best;
  wire [10:0] best_distance_next = scan_better ? scan_distance : best_distance;

  wire [2:0]  middle = 3'((low + high) >> 1);
  wire [22:0] trial  = {remainder, quotient[31]};

  wire fll_phase = phase >= F_WINDOW;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= F_IDLE;
      chosen          <= DEFAULT_BAND;
      band            <= DEFAULT_BAND;
      low             <= '0;
      high            <= '0;
      measured        <= '0;
      for (int b = 0; b < 8; b++) band_count[b] <= '0;
      scan            <= '0;
      best            <= '0;
      best_distance   <= '1;
      count           <= '0;
      last_count      <= '0;
      last_error      <= '0;
      start_error     <= '0;
      start_raise     <= 1'b0;
      last_pump       <= '0;
      have_pump       <= 1'b0;
      gain_measured   <= 1'b0;
      gain_pump       <= NOMINAL_PUMP;
      gain_move       <= NOMINAL_MOVE;
      gain_count      <= NOMINAL_COUNT;
      pump_count      <= '0;
      product         <= '0;
      outward_product <= '0;
      scale_now       <= '0;
      scale_gain      <= '0;
      quotient        <= '0;
      denominator     <= '0;
      remainder       <= '0;
      steps_left      <= '0;
      monitor_window_long <= 1'b0;
      monitor_count   <= '0;
      monitor_done    <= 1'b0;
      monitor_near    <= 1'b0;
      monitor_far     <= 1'b0;
      measure_request <= 1'b0;
      measure_last    <= '0;
      measure_settle  <= '0;
      pump_load       <= 1'b0;
      pump_raise      <= 1'b0;
      pump_length     <= '0;
      search_done     <= 1'b0;
      search_fail     <= 1'b0;
      window_done     <= 1'b0;
      in_range        <= 1'b0;
      rail            <= 1'b0;
      nudged          <= 1'b0;
    end else begin
      band <= band_override ? override_band : chosen;

      if (step) begin
        window_done  <= 1'b0;
        monitor_done <= 1'b0;
        nudged       <= 1'b0;
        pump_load    <= 1'b0;

        case (phase)
          F_IDLE: begin
            measure_request <= 1'b0;
            if (search_run && band_override) begin
              chosen      <= override_band;
              search_done <= 1'b1;
              search_fail <= 1'b0;
              phase       <= F_SEARCH_END;
            end else if (search_run) begin
              low             <= 4'd0;
              high            <= 4'd8;
              measured        <= '0;
              gain_measured   <= 1'b0;
              gain_pump       <= NOMINAL_PUMP;
              gain_move       <= NOMINAL_MOVE;
              gain_count      <= NOMINAL_COUNT;
              chosen          <= DEFAULT_BAND;
              measure_last    <= 7'(SEARCH_TICKS - 1);
              measure_settle  <= SEARCH_SETTLE;
              measure_request <= 1'b1;
              phase           <= F_SEARCH;
            end else if (fll_run) begin
              have_pump       <= 1'b0;
              measure_last    <= 7'(FLL_TICKS - 1);
              measure_settle  <= FLL_SETTLE;
              measure_request <= 1'b1;
              phase           <= F_WINDOW;
            end else if (monitor_run) begin
              monitor_window_long <= monitor_long;
              measure_last    <= monitor_long ? 7'(MONITOR_LONG_TICKS - 1) : 7'(MONITOR_SHORT_TICKS - 1);
              measure_settle  <= MONITOR_SETTLE;
              measure_request <= 1'b1;
              phase           <= F_MONITOR;
            end
          end

          // binary search
          F_SEARCH:
            if (!search_run) begin
              phase <= F_IDLE;
            end else if (measure_done) begin
              measure_request    <= 1'b0;
              band_count[chosen] <= window_count > 13'd2047 ? 11'd2047 : window_count[10:0];
              measured[chosen]   <= 1'b1;
              if (window_count > SEARCH_TARGET) high <= {1'b0, chosen};
              else low <= {1'b0, chosen} + 4'd1;
              phase <= F_SEARCH_NEXT;
            end
          F_SEARCH_NEXT:
            if (!search_run) begin
              phase <= F_IDLE;
            end else if (low < high) begin
              chosen          <= middle;
              measure_request <= 1'b1;
              phase           <= F_SEARCH;
            end else begin
              scan          <= '0;
              best          <= '0;
              best_distance <= '1;
              phase         <= F_CHOOSE;
            end
          F_CHOOSE: begin
            best          <= best_next;
            best_distance <= best_distance_next;
            if (scan == 3'd7) begin
              chosen      <= best_next;
              search_done <= 1'b1;
              search_fail <= best_distance_next > SEARCH_BOUND;
              phase       <= F_SEARCH_END;
            end else begin
              scan <= scan + 3'd1;
            end
          end
          F_SEARCH_END:
            if (!search_run) begin
              search_done <= 1'b0;
              search_fail <= 1'b0;
              phase       <= F_IDLE;
            end

          // lock monitor, which gives way to the search and the FLL
          F_MONITOR:
            if (!monitor_run || search_run || fll_run) begin
              measure_request <= 1'b0;
              phase           <= F_IDLE;
            end else if (measure_done) begin
              measure_request <= 1'b0;
              monitor_count   <= window_count;
              phase           <= F_MONITOR_EVALUATE;
            end
          // A window the sequencer has moved on from gives no verdict.
          F_MONITOR_EVALUATE: begin
            monitor_done <= monitor_run && monitor_long == monitor_window_long;
            monitor_near <= monitor_magnitude <= MONITOR_NEAR;
            monitor_far  <= monitor_magnitude > MONITOR_FAR;
            phase        <= F_IDLE;
          end

          // FLL
          F_WINDOW:
            if (measure_done) begin
              measure_request <= 1'b0;
              count           <= window_count;
              phase           <= F_EVALUATE;
            end
          F_EVALUATE: begin
            window_done <= 1'b1;
            in_range    <= magnitude <= IN_RANGE;
            last_count  <= count;
            if (have_pump) begin
              if (last_error >= RAIL_ERROR && moved < RAIL_MOVE) rail <= 1'b1;
              if (moved >= 14'sd0 && moved_clamped >= GAIN_MIN_MOVE
                  && (!gain_measured || moved_clamped >= gain_move)) begin
                gain_measured <= 1'b1;
                gain_pump     <= last_pump;
                gain_move     <= moved_clamped;
                gain_count    <= pump_middle;
              end
            end
            if (magnitude <= IN_RANGE) begin
              have_pump       <= 1'b0;
              measure_request <= 1'b1;
              phase           <= F_WINDOW;
            end else begin
              pump_raise <= error < 0;
              last_error <= magnitude;
              pump_count <= count;
              if (!have_pump) begin
                start_error <= magnitude;
                start_raise <= error < 0;
              end
              phase <= F_PRODUCT;
            end
          end

          // Pump cycles: error * gain_pump * target_middle / (gain_move * gain_count), rounded,
          // with the error corrected for the curve. A pump is timed in clk1g cycles, whose rate
          // moves with the frequency it corrects, so we scale each pump by the mean count over
          // its ramp. The product stays under 1.375 * 511 * 1023 and target_middle under 5120,
          // so the multiply fits 32 bits.
          F_PRODUCT: begin
            product         <= {11'd0, last_error} * {10'd0, gain_pump};
            outward_product <= outward_next;
            quotient        <= '0;
            denominator     <= '0;
            scale_now       <= target_middle;
            scale_gain      <= gain_count;
            steps_left      <= 6'd13;
            phase           <= F_CURVE;
          end

          // Curve correction, once the gain is measured. A pump back toward the run's start
          // crosses ground that the secant measured, but the pump current toward the middle is
          // about 2 % stronger than on the way out, so we shorten it by 1/64.
          F_CURVE: begin
            if (gain_measured && pump_raise != start_raise) product <= product - (product >> 6);
            else if (gain_measured) product <= product + stretch;
            phase <= F_MULTIPLY;
          end
          F_MULTIPLY:
            if (steps_left == '0) begin
              quotient   <= quotient + {11'd0, denominator[21:1]};
              remainder  <= '0;
              steps_left <= 6'd32;
              phase      <= F_DIVIDE;
            end else begin
              steps_left  <= steps_left - 6'd1;
              quotient    <= {quotient[30:0], 1'b0} + (scale_now[12] ? {12'd0, product} : 32'd0);
              denominator <= {denominator[20:0], 1'b0} + (scale_gain[12] ? {13'd0, gain_move} : 22'd0);
              scale_now   <= {scale_now[11:0], 1'b0};
              scale_gain  <= {scale_gain[11:0], 1'b0};
            end
          F_DIVIDE:
            if (steps_left == '0) begin
              phase <= F_PUMP_START;
            end else begin
              steps_left <= steps_left - 6'd1;
              if (trial >= {1'b0, denominator}) begin
                remainder <= 22'(trial - {1'b0, denominator});
                quotient  <= {quotient[30:0], 1'b1};
              end else begin
                remainder <= trial[21:0];
                quotient  <= {quotient[30:0], 1'b0};
              end
            end
          F_PUMP_START: begin
            if (quotient > {22'd0, PUMP_MAX}) pump_length <= PUMP_MAX;
            else if (quotient == '0) pump_length <= 10'd1;
            else pump_length <= quotient[9:0];
            pump_load <= 1'b1;
            phase     <= F_PUMP;
          end
          F_PUMP:
            if (!pump_load && pump_left == '0) begin
              last_pump       <= pump_length;
              have_pump       <= 1'b1;
              nudged          <= gain_measured && last_error <= NUDGE_ERROR;
              measure_request <= 1'b1;
              phase           <= F_WINDOW;
            end

          default:
            phase <= F_IDLE;
        endcase

        // A step without fll_run ends the run in any phase, and clears the flags after the case so
        // that an evaluation in that step leaves none set: in TRACK a run can stop and the next one
        // start a few steps later, after the PD has moved vctrl, and the sequencer reads the flags
        // in its first FLL step.
        if (!fll_run) begin
          window_done <= 1'b0;
          in_range    <= 1'b0;
          rail        <= 1'b0;
          nudged      <= 1'b0;
          if (fll_phase) begin
            measure_request <= 1'b0;
            pump_load       <= 1'b0;
            phase           <= F_IDLE;
          end
        end
      end
    end

endmodule
