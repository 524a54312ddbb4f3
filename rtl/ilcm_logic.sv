// ----------------------------------------------------------------------------
// ilcm_logic.sv   ILCM4 sequencer, tracking, lock and registers
// ----------------------------------------------------------------------------

module ilcm_logic #(
  parameter int unsigned PRESET_START = 0,
  parameter int unsigned PRESET_BAND  = 16,
  parameter int unsigned PRESET_DAC   = 512,
  parameter int unsigned PRESET_DCC   = 256,
  parameter int unsigned TRACK_STEP   = 1,
  parameter int unsigned ACQ_STEP     = TRACK_STEP,
  parameter int unsigned INJ_DELAY    = 16,
  parameter int unsigned DAC_WAIT     = 1,
  parameter int unsigned START_LOCKED = 0,
  parameter int unsigned PRESET_SWAP  = 0,
  parameter int unsigned BIAS_WAIT    = 32,
  parameter int unsigned CODE_SETTLE  = 4,
  parameter int unsigned DCC_SETTLE   = 30,
  parameter int unsigned LOCK_WINDOWS = 16
) (
  input  logic       ck_ref4,
  input  logic       ck_ring4,
  input  logic       pclk,
  input  logic       rst_n,

  input  logic       dcc_cmp,
  input  logic       bb_cross,
  input  logic       bb_polarity,

  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,

  output logic [8:0] dcc_code,
  output logic       dcc_chop,
  output logic [4:0] dcc_trim,
  output logic [4:0] bb_trim,
  output logic [4:0] band,
  output logic [9:0] dac,
  output logic       inj_en,
  output logic       ring_en,
  output logic       bb_sel,
  output logic       out_swap,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  // --------------------------------------------------------------------------
  // Parameter checks
  // --------------------------------------------------------------------------

  if (PRESET_START > 1) begin : g_bad_mode
    $error("PRESET_START is 0 or 1");
  end

  if (TRACK_STEP != 1 && TRACK_STEP != 2 && TRACK_STEP != 4) begin : g_bad_step
    $error("TRACK_STEP must be 1, 2 or 4");
  end

  if (ACQ_STEP < TRACK_STEP || ACQ_STEP > 256 || (ACQ_STEP & (ACQ_STEP - 1)) != 0) begin : g_bad_acq
    $error("ACQ_STEP must be a power of two from TRACK_STEP to 256");
  end

  if (DAC_WAIT < 1 || DAC_WAIT > 15) begin : g_bad_wait
    $error("DAC_WAIT must be 1 to 15");
  end

  if (INJ_DELAY < 1) begin : g_bad_delay
    $error("INJ_DELAY must be at least 1");
  end

  if (START_LOCKED > 1 || PRESET_SWAP > 1) begin : g_bad_flag
    $error("START_LOCKED and PRESET_SWAP are 0 or 1");
  end

  if (PRESET_BAND > 31 || PRESET_DAC > 1023 || PRESET_DCC > 511) begin : g_bad_preset
    $error("a preset code exceeds its port width");
  end

  if (BIAS_WAIT < 1 || BIAS_WAIT > 255 || CODE_SETTLE < 1 || CODE_SETTLE > 15
      || DCC_SETTLE < 4 || DCC_SETTLE > 255 || LOCK_WINDOWS < 2 || LOCK_WINDOWS > 255) begin : g_bad_timing
    $error("a sequencer wait is out of range");
  end

  localparam bit         PRESET    = (PRESET_START != 0);
  localparam int         WAIT_BITS = $clog2(INJ_DELAY + 1);
  localparam logic [9:0] STEP      = 10'(TRACK_STEP);
  localparam logic [9:0] ACQ       = 10'(ACQ_STEP);
  localparam logic [9:0] DAC_TOP   = 10'd1023;
  localparam logic [9:0] DAC_MID   = 10'd512;
  localparam logic [4:0] BAND_INIT = 5'(PRESET_BAND);
  localparam logic [9:0] DAC_INIT  = 10'(PRESET_DAC);
  localparam logic [8:0] DCC_INIT  = 9'(PRESET_DCC);
  localparam logic [4:0] TRIM_MID  = 5'd16;

  // Hop thresholds, an eighth of the DAC span from each end
  localparam logic [9:0] HOP_LOW   = 10'd128;
  localparam logic [9:0] HOP_HIGH  = 10'd895;

  // Gain count offset from mid-scale, in DAC codes
  localparam logic [9:0] GAIN_SPAN = 10'd384;

  // ck_ring4 edges in 64 ck_ref4 cycles at lock
  localparam logic [9:0] LOCK_COUNT = 10'd256;

  // --------------------------------------------------------------------------
  // Reset synchronisers
  // --------------------------------------------------------------------------

  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ck_ref4 or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  // A bench started in lock releases its reset well clear of any ck_ref4 edge,
  // so the ck_ref4 domain may leave reset with rst_n itself.
  assign ref_rst_n = (START_LOCKED != 0) ? rst_n : ref_reset_sync[1];

  logic [1:0] ring_reset_sync;
  logic       ring_rst_n;

  always_ff @(posedge ck_ring4 or negedge rst_n) begin
    if (!rst_n) ring_reset_sync <= 2'b00;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};
  end

  assign ring_rst_n = ring_reset_sync[1];

  logic [1:0] reg_reset_sync;
  logic       reg_rst_n;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) reg_reset_sync <= 2'b00;
    else        reg_reset_sync <= {reg_reset_sync[0], 1'b1};
  end

  assign reg_rst_n = reg_reset_sync[1];

  // --------------------------------------------------------------------------
  // Ring counter, ck_ring4 domain
  // --------------------------------------------------------------------------

  logic [9:0] ring_binary;
  logic [9:0] ring_binary_next;
  logic [9:0] ring_gray;

  assign ring_binary_next = ring_binary + 10'd1;

  always_ff @(posedge ck_ring4 or negedge ring_rst_n) begin
    if (!ring_rst_n) begin
      ring_binary <= '0;
      ring_gray   <= '0;
    end else begin
      ring_binary <= ring_binary_next;
      ring_gray   <= ring_binary_next ^ (ring_binary_next >> 1);
    end
  end

  // Gray code read into ck_ref4, so a sample taken mid-change is either
  // the old or the new count
  logic [9:0] gray_meta;
  logic [9:0] gray_sync;
  logic [9:0] ring_count;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  assign ring_count = gray_to_binary(gray_sync);

  // --------------------------------------------------------------------------
  // Configuration from the register block
  // --------------------------------------------------------------------------

  // Control register fields (pclk domain, see the register block below)
  logic       cfg_auto_restart;
  logic       cfg_freeze;
  logic       cfg_manual;
  logic [3:0] cfg_dac_wait;
  logic [7:0] cfg_aim;
  logic [4:0] cfg_manual_band;
  logic [9:0] cfg_manual_dac;

  logic [29:0] shadow;
  logic [29:0] shadow_reset;
  logic        request;
  logic        acknowledge;

  // The ck_ref4 copy of the configuration, taken at each handshake
  logic        ref_auto_restart;
  logic        ref_freeze;
  logic        ref_manual;
  logic [3:0]  ref_dac_wait;
  logic signed [7:0] ref_aim;
  logic [4:0]  ref_manual_band;
  logic [9:0]  ref_manual_dac;

  // --------------------------------------------------------------------------
  // Status snapshot handshake
  // --------------------------------------------------------------------------

  // The pclk side toggles request with a stable shadow of the configuration.
  // The ck_ref4 side, seeing the toggle, takes the configuration, freezes a
  // snapshot of the status and toggles acknowledge; the pclk side copies the
  // frozen snapshot once acknowledge arrives. No field is ever read while it
  // changes, so a multi-bit read never mixes two codes.
  logic [2:0]  request_sync;
  logic [1:0]  acknowledge_sync;
  logic [44:0] snapshot;
  logic [44:0] status_now;
  logic [44:0] status_read;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      snapshot     <= '0;
      {ref_manual_dac, ref_manual_band, ref_aim, ref_dac_wait, ref_manual, ref_freeze,
       ref_auto_restart} <= shadow_reset;
    end else begin
      request_sync <= {request_sync[1:0], request};
      if (request_sync[2] != request_sync[1]) begin
        snapshot    <= status_now;
        acknowledge <= request_sync[1];
        {ref_manual_dac, ref_manual_band, ref_aim, ref_dac_wait, ref_manual, ref_freeze,
         ref_auto_restart} <= shadow;
      end
    end
  end

  always_ff @(posedge pclk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      acknowledge_sync <= '0;
      request          <= 1'b0;
      shadow           <= shadow_reset;
      status_read      <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request) begin
        status_read <= snapshot;
        shadow      <= {cfg_manual_dac, cfg_manual_band, cfg_aim, cfg_dac_wait, cfg_manual,
                        cfg_freeze, cfg_auto_restart};
        request     <= ~request;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {
    SEQ_BIAS, SEQ_CALIBRATE, SEQ_TRACK, SEQ_FAIL
  } sequence_state_t;

  sequence_state_t sequence_state;
  logic [7:0]      bias_timer;
  logic            legs_start;
  logic            acquisition_done;
  logic            acquisition_fail;
  logic            duty_done;
  logic            tracking;
  logic            failure;
  logic [1:0]      restarts;
  logic            fail_flag;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      sequence_state <= SEQ_BIAS;
      bias_timer     <= 8'(BIAS_WAIT);
      legs_start     <= 1'b0;
      restarts       <= 2'd0;
      fail_flag      <= 1'b0;
    end else begin
      legs_start <= 1'b0;
      case (sequence_state)
        SEQ_BIAS: begin
          if (bias_timer == 8'd0) begin
            sequence_state <= SEQ_CALIBRATE;
            legs_start     <= 1'b1;
          end else begin
            bias_timer <= bias_timer - 8'd1;
          end
        end

        SEQ_CALIBRATE: begin
          if (acquisition_fail) begin
            sequence_state <= SEQ_FAIL;
            fail_flag      <= 1'b1;
          end else if (acquisition_done && duty_done && !legs_start) begin
            sequence_state <= SEQ_TRACK;
          end
        end

        SEQ_TRACK: begin
          if (failure && ref_auto_restart) begin
            if (restarts == 2'd3) begin
              sequence_state <= SEQ_FAIL;
              fail_flag      <= 1'b1;
            end else begin
              sequence_state <= SEQ_BIAS;
              bias_timer     <= 8'(BIAS_WAIT);
              restarts       <= restarts + 2'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign tracking = PRESET ? 1'b0 : (sequence_state == SEQ_TRACK);

  // --------------------------------------------------------------------------
  // Count windows
  // --------------------------------------------------------------------------

  typedef enum logic [1:0] {COUNT_IDLE, COUNT_SETTLE, COUNT_WINDOW} count_state_t;

  count_state_t count_state;
  logic         count_go;
  logic         count_long;
  logic [3:0]   count_settle;
  logic [5:0]   count_timer;
  logic [9:0]   count_first;
  logic [9:0]   count_value;
  logic         count_done;

  // A 64-cycle window also sums the count read at every cycle, the second
  // half's less the first half's. This fine count is the window's count in
  // sixteenths with the ring's phase averaged over 64 reads instead of two. Only
  // the band steps use it, and the calculated code keeps the end counts.
  logic [9:0]         count_since;
  logic signed [15:0] fine_sum;
  logic signed [15:0] fine_next;
  logic [13:0]        count_fine;

  assign count_since = ring_count - count_first;
  assign fine_next   = (count_timer >= 6'd32) ? fine_sum - signed'({6'd0, count_since})
                                             : fine_sum + signed'({6'd0, count_since});

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count_state  <= COUNT_IDLE;
      count_settle <= '0;
      count_timer  <= '0;
      count_first  <= '0;
      count_value  <= '0;
      count_done   <= 1'b0;
      fine_sum     <= '0;
      count_fine   <= '0;
    end else begin
      count_done <= 1'b0;
      case (count_state)
        COUNT_IDLE: begin
          if (count_go) begin
            count_state  <= COUNT_SETTLE;
            count_settle <= 4'(CODE_SETTLE);
          end
        end

        COUNT_SETTLE: begin
          if (count_settle == 4'd0) begin
            count_state <= COUNT_WINDOW;
            count_first <= ring_count;
            count_timer <= count_long ? 6'd63 : 6'd15;
            fine_sum    <= '0;
          end else begin
            count_settle <= count_settle - 4'd1;
          end
        end

        default: begin
          fine_sum <= fine_next;
          if (count_timer == 6'd0) begin
            count_state <= COUNT_IDLE;
            count_value <= count_since;
            count_fine  <= (fine_next < 16'sd0) ? 14'd0 : 14'(fine_next);
            count_done  <= 1'b1;
          end else begin
            count_timer <= count_timer - 6'd1;
          end
        end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Divider
  // --------------------------------------------------------------------------

  logic        divide_go;
  logic [23:0] divide_numerator;
  logic [13:0] divide_denominator;
  logic [23:0] divide_quotient;
  logic [13:0] divide_remainder;
  logic [4:0]  divide_bit;
  logic        divide_busy;
  logic        divide_done;
  logic [14:0] divide_trial;

  logic [23:0] divide_shift;
  logic        divide_fits;

  // The numerator shifts out MSB first and the quotient shifts in behind it,
  // so the quotient is read only from divide_done until the next divide_go.
  assign divide_trial    = {divide_remainder[13:0], divide_shift[23]};
  assign divide_fits     = (divide_trial >= {1'b0, divide_denominator});
  assign divide_quotient = divide_shift;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      divide_shift     <= '0;
      divide_remainder <= '0;
      divide_bit       <= '0;
      divide_busy      <= 1'b0;
      divide_done      <= 1'b0;
    end else begin
      divide_done <= 1'b0;
      if (divide_go) begin
        divide_shift     <= divide_numerator;
        divide_remainder <= '0;
        divide_bit       <= 5'd23;
        divide_busy      <= 1'b1;
      end else if (divide_busy) begin
        divide_shift     <= {divide_shift[22:0], divide_fits};
        divide_remainder <= divide_fits ? 14'(divide_trial - {1'b0, divide_denominator})
                                        : divide_trial[13:0];
        if (divide_bit == 5'd0) begin
          divide_busy <= 1'b0;
          divide_done <= 1'b1;
        end
        divide_bit <= divide_bit - 5'd1;
      end
    end
  end

  // Shared multiplier ports
  logic        multiply_go;
  logic        turn_multiply;
  logic [20:0] turn_operand;
  logic [10:0] turn_factor;
  logic [20:0] multiply_operand;
  logic [10:0] multiply_factor;
  logic [31:0] multiply_product;
  logic        multiply_done;

  // --------------------------------------------------------------------------
  // Acquisition leg
  // --------------------------------------------------------------------------

  typedef enum logic [3:0] {
    ACQ_IDLE, ACQ_SEARCH, ACQ_HOME, ACQ_NEIGHBOUR, ACQ_GAIN, ACQ_GAIN_OTHER, ACQ_OTHER,
    ACQ_CODE, ACQ_STEP_UP, ACQ_STEP_DOWN, ACQ_RATIO, ACQ_RATIO_SCALE, ACQ_RATIO_BACK, ACQ_DONE,
    ACQ_FAIL
  } acquisition_state_t;

  acquisition_state_t acquisition_state;
  logic [4:0]  search_result;
  logic [2:0]  search_bit;
  logic [4:0]  search_trial;
  logic [4:0]  acq_band;
  logic [9:0]  acq_dac;
  logic [9:0]  home_count;
  logic [9:0]  kept_count;
  logic [9:0]  gain_count;
  logic [4:0]  kept_band;
  logic        gain_up;
  logic [9:0]  step_up;
  logic [9:0]  step_down;
  logic [10:0] gain_ratio;
  logic [10:0] gain_ratio_back;
  logic [13:0] target;
  logic [13:0] count16;
  logic [13:0] count64;
  logic [14:0] home_error;
  logic [14:0] kept_error;
  logic [14:0] gain_delta;

  // Fine counts of the kept band at mid-scale and both DAC ends, and of the
  // bands either side at mid-scale
  logic [13:0] home_fine;
  logic [13:0] kept_fine;
  logic [13:0] above_fine;
  logic [13:0] below_fine;
  logic [13:0] top_fine;
  logic [13:0] bottom_fine;
  logic [4:0]  other_band;
  logic        other_above;
  logic        step_going_up;
  logic [14:0] step_gain;

  // Target in sixteenths of a count over 64 cycles: 4096 is 4 f_in, and the
  // aim register adds 2^-12 of it per LSB.
  assign target  = 14'(4096 + int'(ref_aim));
  assign count16 = {count_value, 4'b0000};
  assign count64 = {count_value[7:0], 6'b000000};

  // one subtractor, negated on a borrow
  function automatic logic [14:0] distance(input logic [13:0] a, input logic [13:0] b);
    logic [14:0] difference;
    difference = {1'b0, a} - {1'b0, b};
    return difference[14] ? 15'(-difference) : difference;
  endfunction

  // Band step at a hop, in DAC codes: the mid-scale step over the gain of the
  // half the hop lands in, times the count at the DAC end over the count of the
  // next band at mid-scale. The last factor is taken as 1 + (end - next) / 4096,
  // which is close enough because both counts lie within a few percent of 4096.
  logic [13:0]        step_next;
  logic [13:0]        step_end;
  logic signed [15:0] step_scale;
  logic [9:0]         step_factor;

  assign search_trial   = search_result | (5'd1 << search_bit);
  assign home_error     = distance({home_count, 4'b0000}, target);
  assign kept_error     = distance({kept_count, 4'b0000}, target);
  assign gain_delta     = distance({gain_count, 4'b0000}, {kept_count, 4'b0000});

  // The step up is multiplied while the code is divided, and the step down
  // while the step up is divided.
  assign step_going_up  = (acquisition_state == ACQ_CODE);
  assign step_next      = step_going_up ? above_fine : below_fine;
  assign step_end       = step_going_up ? top_fine : bottom_fine;
  assign step_scale     = 16'sd384 + ((16'sd3 * (signed'({2'b00, step_end}) - signed'({2'b00, step_next}))) >>> 5);
  assign step_factor    = (step_scale < 16'sd0) ? 10'd0 : (step_scale > 16'sd1023) ? 10'd1023 : step_scale[9:0];
  assign step_gain      = distance(step_end, kept_fine);

  // Codes per unit of frequency ratio, upper half over lower half
  logic [13:0] ratio_upper;
  logic [13:0] ratio_lower;
  logic [14:0] ratio_span;
  logic [14:0] ratio_kept;
  logic [10:0] ratio_scaled;

  // The half counts are steps of frequency, and each is turned into a ratio
  // step by 1 - (top - bottom) / 8192, taking 8192 for top plus mid-scale.
  assign ratio_upper   = (top_fine > kept_fine) ? top_fine - kept_fine : 14'd0;
  assign ratio_lower   = (kept_fine > bottom_fine) ? kept_fine - bottom_fine : 14'd0;
  assign ratio_span    = distance(top_fine, bottom_fine);
  assign ratio_kept    = 15'd8192 - ((ratio_span > 15'd4096) ? 15'd4096 : ratio_span);
  assign ratio_scaled  = (divide_quotient > 24'd2047) ? 11'd2047 : multiply_product[23:13];

  // --------------------------------------------------------------------------
  // Shared multiplier
  // --------------------------------------------------------------------------

  // The acquisition leg owns the multiplier in the states below, and the band
  // step turns own it otherwise. A turn waits for the gain ratios, so the two
  // never overlap.
  always_comb begin
    case (acquisition_state)
      ACQ_CODE, ACQ_STEP_UP: begin
        multiply_operand = {6'd0, distance(step_next, kept_fine)};
        multiply_factor  = {1'b0, step_factor};
      end
      ACQ_RATIO_SCALE: begin
        multiply_operand = {6'd0, ratio_kept};
        multiply_factor  = divide_quotient[10:0];
      end
      default: begin
        multiply_operand = turn_operand;
        multiply_factor  = turn_factor;
      end
    endcase
  end

  ilcm_multiplier u_multiplier (
    .clock        (ck_ref4),
    .reset_n      (ref_rst_n),
    .start        (multiply_go || turn_multiply),
    .multiplicand (multiply_operand),
    .multiplier   (multiply_factor),
    .product      (multiply_product),
    .done         (multiply_done)
  );

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      acquisition_state  <= ACQ_IDLE;
      search_result      <= '0;
      search_bit         <= '0;
      acq_band           <= BAND_INIT;
      acq_dac            <= DAC_MID;
      home_count         <= '0;
      kept_count         <= '0;
      gain_count         <= '0;
      kept_band          <= '0;
      home_fine         <= '0;
      kept_fine         <= '0;
      above_fine        <= '0;
      below_fine        <= '0;
      top_fine          <= '0;
      bottom_fine       <= '0;
      other_band         <= '0;
      other_above        <= 1'b0;
      gain_up            <= 1'b0;
      step_up            <= '0;
      step_down          <= '0;
      gain_ratio         <= 11'd1024;
      gain_ratio_back    <= 11'd1024;
      count_go           <= 1'b0;
      count_long         <= 1'b0;
      divide_go          <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
      multiply_go        <= 1'b0;
    end else begin
      count_go    <= 1'b0;
      divide_go   <= 1'b0;
      multiply_go <= 1'b0;
      case (acquisition_state)
        ACQ_IDLE: begin
          if (legs_start) begin
            if (ref_manual) begin
              acq_band          <= ref_manual_band;
              acq_dac           <= ref_manual_dac;
              acquisition_state <= ACQ_DONE;
            end else begin
              search_result     <= '0;
              search_bit        <= 3'd4;
              acq_band          <= 5'd16;
              acq_dac           <= DAC_MID;
              count_go          <= 1'b1;
              count_long        <= 1'b0;
              acquisition_state <= ACQ_SEARCH;
            end
          end
        end

        // successive approximation on the band, 16-cycle windows
        ACQ_SEARCH: begin
          if (count_done) begin
            if (count64 <= target) search_result <= search_trial;
            if (search_bit == 3'd0) begin
              acq_band          <= (count64 <= target) ? search_trial : search_result;
              count_long        <= 1'b1;
              acquisition_state <= ACQ_HOME;
            end else begin
              search_bit <= search_bit - 3'd1;
              acq_band   <= ((count64 <= target) ? search_trial : search_result)
                            | (5'd1 << (search_bit - 3'd1));
            end
            count_go <= 1'b1;
          end
        end

        // the found band and its neighbour on 64 cycles each, keep the nearer
        ACQ_HOME: begin
          if (count_done) begin
            home_count <= count_value;
            home_fine <= count_fine;
            if ((count16 <= target && acq_band != 5'd31) || acq_band == 5'd0) begin
              acq_band <= acq_band + 5'd1;
            end else begin
              acq_band <= acq_band - 5'd1;
            end
            search_result     <= acq_band;
            count_go          <= 1'b1;
            acquisition_state <= ACQ_NEIGHBOUR;
          end
        end

        ACQ_NEIGHBOUR: begin
          if (count_done) begin
            count_go          <= 1'b1;
            acquisition_state <= ACQ_GAIN;
            if (distance(count16, target) < home_error) begin
              kept_count <= count_value;
              kept_fine <= count_fine;
              kept_band  <= acq_band;
              gain_up    <= (count16 < target);
              acq_dac    <= (count16 < target) ? DAC_MID + GAIN_SPAN : DAC_MID - GAIN_SPAN;

              // the found band lies beyond the kept one on the far side
              if (acq_band > search_result) begin
                below_fine <= home_fine;
                other_band  <= acq_band + 5'd1;
                other_above <= 1'b1;
              end else begin
                above_fine <= home_fine;
                other_band  <= acq_band - 5'd1;
                other_above <= 1'b0;
              end
            end else begin
              kept_count <= home_count;
              kept_fine <= home_fine;
              kept_band  <= search_result;
              acq_band   <= search_result;
              gain_up    <= ({home_count, 4'b0000} < target);
              acq_dac    <= ({home_count, 4'b0000} < target) ? DAC_MID + GAIN_SPAN : DAC_MID - GAIN_SPAN;
              if (acq_band > search_result) begin
                above_fine <= count_fine;
                other_band  <= search_result - 5'd1;
                other_above <= 1'b0;
              end else begin
                below_fine <= count_fine;
                other_band  <= search_result + 5'd1;
                other_above <= 1'b1;
              end
            end
          end
        end

        // DAC gain towards the target, then the kept band at the other DAC end
        ACQ_GAIN: begin
          if (count_done) begin
            if ((gain_up && count_value <= kept_count) || (!gain_up && count_value >= kept_count)) begin
              acquisition_state <= ACQ_FAIL;
            end else begin
              gain_count <= count_value;
              if (gain_up) top_fine    <= count_fine;
              else         bottom_fine <= count_fine;
              acq_dac           <= gain_up ? DAC_MID - GAIN_SPAN : DAC_MID + GAIN_SPAN;
              count_go          <= 1'b1;
              acquisition_state <= ACQ_GAIN_OTHER;
            end
          end
        end

        // The other neighbour is counted unless the kept band is an end band,
        // where that hop never happens.
        ACQ_GAIN_OTHER: begin
          if (count_done) begin
            if (gain_up) bottom_fine <= count_fine;
            else         top_fine    <= count_fine;
            if ((other_above && kept_band != 5'd31) || (!other_above && kept_band != 5'd0)) begin
              acq_band          <= other_band;
              acq_dac           <= DAC_MID;
              count_go          <= 1'b1;
              acquisition_state <= ACQ_OTHER;
            end else begin
              divide_numerator   <= 24'(kept_error) * 24'(GAIN_SPAN) + 24'(gain_delta >> 1);
              divide_denominator <= gain_delta[13:0];
              divide_go          <= 1'b1;
              multiply_go        <= 1'b1;
              acquisition_state  <= ACQ_CODE;
            end
          end
        end

        ACQ_OTHER: begin
          if (count_done) begin
            if (other_above) above_fine <= count_fine;
            else             below_fine <= count_fine;
            divide_numerator   <= 24'(kept_error) * 24'(GAIN_SPAN) + 24'(gain_delta >> 1);
            divide_denominator <= gain_delta[13:0];
            divide_go          <= 1'b1;
            multiply_go        <= 1'b1;
            acquisition_state  <= ACQ_CODE;
          end
        end

        // One calculated code, then the band step each way. The divider takes
        // 25 cycles and the multiplier 12, so each step's product is in by
        // the time the division before it ends.
        ACQ_CODE: begin
          if (divide_done) begin
            if (divide_quotient > (gain_up ? 24'd511 : 24'd512)) begin
              acquisition_state <= ACQ_FAIL;
            end else begin
              acq_band           <= kept_band;
              acq_dac            <= gain_up ? DAC_MID + divide_quotient[9:0] : DAC_MID - divide_quotient[9:0];
              divide_numerator   <= multiply_product[23:0] + 24'(step_gain >> 1);
              divide_denominator <= (step_gain == 15'd0) ? 14'd1 : step_gain[13:0];
              divide_go          <= 1'b1;
              multiply_go        <= 1'b1;
              acquisition_state  <= ACQ_STEP_UP;
            end
          end
        end

        ACQ_STEP_UP: begin
          if (divide_done) begin
            step_up            <= (divide_quotient > 24'd1023) ? 10'd1023 : divide_quotient[9:0];
            divide_numerator   <= multiply_product[23:0] + 24'(step_gain >> 1);
            divide_denominator <= (step_gain == 15'd0) ? 14'd1 : step_gain[13:0];
            divide_go          <= 1'b1;
            acquisition_state  <= ACQ_STEP_DOWN;
          end
        end

        ACQ_STEP_DOWN: begin
          if (divide_done) begin
            step_down          <= (divide_quotient > 24'd1023) ? 10'd1023 : divide_quotient[9:0];
            divide_numerator   <= {ratio_upper, 10'd0};
            divide_denominator <= (ratio_lower == 14'd0) ? 14'd1 : ratio_lower;
            divide_go          <= 1'b1;
            acquisition_state  <= ACQ_RATIO;
          end
        end

        ACQ_RATIO: begin
          if (divide_done) begin
            multiply_go       <= 1'b1;
            acquisition_state <= ACQ_RATIO_SCALE;
          end
        end

        ACQ_RATIO_SCALE: begin
          if (multiply_done) begin
            gain_ratio         <= ratio_scaled;
            divide_numerator   <= 24'd1 << 20;
            divide_denominator <= (ratio_scaled == 11'd0) ? 14'd1 : {3'd0, ratio_scaled};
            divide_go          <= 1'b1;
            acquisition_state  <= ACQ_RATIO_BACK;
          end
        end

        ACQ_RATIO_BACK: begin
          if (divide_done) begin
            gain_ratio_back   <= (divide_quotient > 24'd2047) ? 11'd2047 : divide_quotient[10:0];
            acquisition_state <= ACQ_DONE;
          end
        end

        default: ;
      endcase

      // a restart begins the leg again
      if (sequence_state == SEQ_BIAS) acquisition_state <= ACQ_IDLE;
    end
  end

  // The gain ratios are first needed at a hop, so tracking starts while the
  // divider still works on them.
  assign acquisition_done = (acquisition_state == ACQ_DONE) || (acquisition_state == ACQ_RATIO)
                            || (acquisition_state == ACQ_RATIO_SCALE)
                            || (acquisition_state == ACQ_RATIO_BACK);
  assign acquisition_fail = (acquisition_state == ACQ_FAIL);

  // --------------------------------------------------------------------------
  // Detector offset trim
  // --------------------------------------------------------------------------

  // With injection off the replica and the free copy move alike, so the
  // four-input comparator sees its own offset alone. A higher trim code takes
  // out a positive offset (bb_cross high). The trim steps every second cycle,
  // because a new code reaches the next decision but one, and stops after
  // four reversals in a row.
  logic [4:0] bb_trim_code;
  logic [1:0] trim_phase;
  logic [2:0] reversals;
  logic       trim_last;
  logic       trim_stepped;
  logic       trim_active;

  assign trim_active = (sequence_state == SEQ_CALIBRATE) && !acquisition_done && !acquisition_fail
                       && !ref_manual && reversals != 3'd4;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bb_trim_code <= TRIM_MID;
      trim_phase   <= '0;
      reversals    <= '0;
      trim_last    <= 1'b0;
      trim_stepped <= 1'b0;
    end else if (legs_start) begin
      trim_phase   <= '0;
      reversals    <= '0;
      trim_stepped <= 1'b0;
    end else if (trim_active) begin
      if (trim_phase != 2'd3) begin
        trim_phase <= trim_phase + 2'd1;
      end else begin
        trim_phase <= 2'd2;
        if (bb_cross && bb_trim_code != 5'd31) bb_trim_code <= bb_trim_code + 5'd1;
        if (!bb_cross && bb_trim_code != 5'd0) bb_trim_code <= bb_trim_code - 5'd1;
        if (trim_stepped && bb_cross != trim_last) reversals <= reversals + 3'd1;
        else                                       reversals <= '0;
        trim_last    <= bb_cross;
        trim_stepped <= 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Duty-correction leg
  // --------------------------------------------------------------------------

  // A search in each chop state, then the mean code, so the comparator's
  // offset cancels. Tracking then takes one decision in each chop state: when
  // they agree the code steps, and when they disagree the offset trim steps.
  typedef enum logic [2:0] {
    DUTY_IDLE, DUTY_SEARCH, DUTY_MEAN, DUTY_TRACK_FIRST, DUTY_TRACK_SECOND
  } duty_state_t;

  duty_state_t duty_state;
  logic [8:0]  duty_code;
  logic [8:0]  duty_result;
  logic [8:0]  duty_first;
  logic [3:0]  duty_bit;
  logic        duty_chop;
  logic [7:0]  duty_timer;
  logic [4:0]  duty_trim;
  logic        duty_high;
  logic        duty_first_high;

  // the comparator reads the detector swapped while chop is set
  assign duty_high = dcc_cmp ^ duty_chop;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      duty_state      <= DUTY_IDLE;
      duty_code       <= 9'd256;
      duty_result     <= '0;
      duty_first      <= '0;
      duty_bit        <= '0;
      duty_chop       <= 1'b0;
      duty_timer      <= '0;
      duty_trim       <= TRIM_MID;
      duty_first_high <= 1'b0;
      duty_done       <= 1'b0;
    end else if (legs_start) begin
      duty_state  <= DUTY_SEARCH;
      duty_code   <= 9'd256;
      duty_result <= '0;
      duty_bit    <= 4'd8;
      duty_chop   <= 1'b0;
      duty_timer  <= 8'(DCC_SETTLE - 1);
      duty_done   <= 1'b0;
    end else begin
      case (duty_state)
        DUTY_SEARCH: begin
          if (duty_timer != 8'd0) begin
            duty_timer <= duty_timer - 8'd1;
          end else begin
            duty_timer <= 8'(DCC_SETTLE - 1);
            if (duty_bit == 4'd0) begin
              if (!duty_chop) begin
                duty_first  <= duty_high ? duty_result : duty_code;
                duty_result <= '0;
                duty_code   <= 9'd256;
                duty_bit    <= 4'd8;
                duty_chop   <= 1'b1;
              end else begin
                duty_result <= duty_high ? duty_result : duty_code;
                duty_state  <= DUTY_MEAN;
              end
            end else begin
              duty_result <= duty_high ? duty_result : duty_code;
              duty_code   <= (duty_high ? duty_result : duty_code) | (9'd1 << (duty_bit - 4'd1));
              duty_bit    <= duty_bit - 4'd1;
            end
          end
        end

        DUTY_MEAN: begin
          duty_code  <= 9'(({1'b0, duty_first} + {1'b0, duty_result} + 10'd1) >> 1);
          duty_chop  <= 1'b0;
          duty_done  <= 1'b1;
          duty_state <= DUTY_TRACK_FIRST;
        end

        // The comparator decides at the clock edge with the chop that held before
        // it, and its decision is read one edge later, so the first decision taken
        // in the new chop state arrives two edges after chop is set.
        DUTY_TRACK_FIRST: begin
          if (duty_timer != 8'd0) begin
            duty_timer <= duty_timer - 8'd1;
          end else begin
            duty_first_high <= duty_high;
            duty_chop       <= 1'b1;
            duty_timer      <= 8'd1;
            duty_state      <= DUTY_TRACK_SECOND;
          end
        end

        DUTY_TRACK_SECOND: begin
          if (duty_timer != 8'd0) begin
            duty_timer <= duty_timer - 8'd1;
          end else begin
            duty_chop  <= 1'b0;
            duty_state <= DUTY_TRACK_FIRST;
            if (duty_first_high == duty_high) begin
              if (duty_high && duty_code != 9'd0)    duty_code <= duty_code - 9'd1;
              if (!duty_high && duty_code != 9'd511) duty_code <= duty_code + 9'd1;
              duty_timer <= 8'(DCC_SETTLE - 1);
            end else begin
              // high in chop 0 and low in chop 1 is a positive offset, which a
              // higher trim code takes out
              if (duty_first_high && duty_trim != 5'd31) duty_trim <= duty_trim + 5'd1;
              if (!duty_first_high && duty_trim != 5'd0) duty_trim <= duty_trim - 5'd1;
              duty_timer <= 8'd2;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Injection start, preset mode
  // --------------------------------------------------------------------------

  logic [WAIT_BITS-1:0] wait_count;
  logic                 preset_injecting;
  logic                 injecting;
  logic                 armed;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      wait_count       <= '0;
      preset_injecting <= (START_LOCKED != 0);
    end else if (!preset_injecting) begin
      wait_count       <= wait_count + 1'b1;
      preset_injecting <= (wait_count == WAIT_BITS'(INJ_DELAY - 1));
    end
  end

  assign injecting = PRESET ? preset_injecting : tracking;

  // The first bbpd decision after injection starts is not valid yet, so the
  // integrator is armed one ck_ref4 cycle later.
  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) armed <= 1'b0;
    else            armed <= injecting;
  end

  // --------------------------------------------------------------------------
  // Bang-bang tracking integrator
  // --------------------------------------------------------------------------

  logic       early;
  logic [9:0] dac_code;
  logic [9:0] dac_next;
  logic [9:0] step;
  logic [9:0] step_now;
  logic       last_early;
  logic       decided;
  logic [3:0] agree;
  logic [3:0] agree_next;
  logic [3:0] wait_decisions;
  logic       move;
  logic [4:0] band_code;
  logic       hop_up;
  logic       hop_down;
  logic       hop_pending;
  logic       hop_start;
  logic [9:0] hop_code_up;
  logic [9:0] hop_code_down;
  logic [9:0] hop_step_up;
  logic [9:0] hop_step_down;
  logic       steps_ready;

  // The bbpd decisions are sampled without a synchroniser, so each one
  // reaches the DAC on the next edge. The bbpd strobe must therefore stay
  // clear of the ck_ref4 rising edge.
  assign early = bb_cross ^ bb_polarity;

  // Acquisition gear of the preset mode: the step starts at ACQ_STEP and halves
  // at every change of decision until it reaches TRACK_STEP.
  assign step_now = (decided && early != last_early && step > STEP) ? step >> 1 : step;

  // A code change reaches the detector DAC_WAIT decisions late where the DAC settles
  // slower than a strobe period. The preset start moves the code only once that many
  // decisions in a row agree. The sequencer's tracking holds the code for DAC_WAIT - 1
  // decisions after each move, which keeps the dither to three codes, and restores a
  // move every decision after 12 DAC_WAIT agreeing decisions so that it can follow a
  // drift.
  logic [3:0] hold;
  logic [7:0] run_length;
  logic [7:0] run_next;
  logic       move_track;

  assign wait_decisions = PRESET ? 4'(DAC_WAIT) : ((ref_dac_wait == 4'd0) ? 4'd1 : ref_dac_wait);

  assign agree_next = (decided && early == last_early) ? ((agree < wait_decisions) ? agree + 4'd1 : wait_decisions) : 4'd1;
  assign run_next   = (decided && early == last_early) ? ((run_length == 8'd255) ? 8'd255 : run_length + 8'd1) : 8'd1;
  assign move_track = (hold == 4'd0 || run_next >= 8'd12 * {4'd0, wait_decisions}) && !ref_freeze;
  assign move       = PRESET ? (agree_next >= wait_decisions) : move_track;

  // early means the ring leads, so the code falls (a higher code is faster)
  always_comb begin
    if (!move)      dac_next = dac_code;
    else if (early) dac_next = (dac_code >= step_now) ? dac_code - step_now : 10'd0;
    else            dac_next = (dac_code <= DAC_TOP - step_now) ? dac_code + step_now : DAC_TOP;
  end

  // Near an end of the DAC the band hops with injection on, and the DAC
  // moves the other way by the band step.
  assign hop_up    = tracking && armed && !hop_pending && steps_ready && dac_next > HOP_HIGH
                     && band_code != 5'd31;
  assign hop_down  = tracking && armed && !hop_pending && steps_ready && dac_next < HOP_LOW
                     && band_code != 5'd0;
  assign hop_start = hop_up || hop_down;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      dac_code   <= PRESET ? DAC_INIT : DAC_MID;
      band_code  <= BAND_INIT;
      step       <= ACQ;
      last_early <= 1'b0;
      decided    <= 1'b0;
      agree      <= 4'd0;
      hold       <= 4'd0;
      run_length <= 8'd0;
    end else if (!PRESET && !tracking) begin
      dac_code   <= acq_dac;
      band_code  <= acq_band;
      step       <= STEP;
      last_early <= 1'b0;
      decided    <= 1'b0;
      agree      <= 4'd0;
      hold       <= 4'd0;
      run_length <= 8'd0;
    end else if (armed) begin
      if (hop_up) begin
        dac_code  <= (dac_next >= hop_step_up) ? dac_next - hop_step_up : 10'd0;
        band_code <= band_code + 5'd1;
      end else if (hop_down) begin
        dac_code  <= (10'(DAC_TOP - dac_next) >= hop_step_down) ? dac_next + hop_step_down : DAC_TOP;
        band_code <= band_code - 5'd1;
      end else begin
        dac_code <= dac_next;
      end
      step       <= step_now;
      last_early <= early;
      decided    <= 1'b1;
      agree      <= hop_start ? 4'd0 : agree_next;
      run_length <= hop_start ? 8'd0 : run_next;
      if (move && !hop_start) hold <= wait_decisions - 4'd1;
      else if (hold != 4'd0)  hold <= hold - 4'd1;
    end
  end

  // --------------------------------------------------------------------------
  // Band step learning
  // --------------------------------------------------------------------------

  // A filter follows the code with a time constant of 64 decisions, so on a
  // steady drift it trails the code line by 63 decisions. After a hop the code
  // is summed over decisions 64 to 127 and 128 to 191, clear of the pull-in.
  // The two sums give the line after the hop and its slope, and the same slope
  // moves the filter's value forward to the hop, so the learned step carries
  // neither the drift nor the dither. In units of 64 codes the step up is
  // P - 3.5 A + 2.5 B (A and B the two sums, P the filter at the hop).
  logic [15:0] code_filter;
  logic [15:0] filter_next;
  logic [7:0]  hop_timer;
  logic        hop_was_up;
  logic [15:0] hop_from;
  logic [15:0] hop_first;
  logic [15:0] hop_second;
  logic [15:0] second_next;
  logic signed [20:0] hop_line;
  logic signed [20:0] hop_learned;

  // A hop takes the last step learned the same way, and a turn takes it
  // through the gains of the DAC halves, since a step from the top end spans
  // the upper half first and one from the bottom end the lower half first.
  // Steps are not extrapolated across bands because the bank's binary
  // weights make the step uneven from one band pair to the next.
  //
  // A turn runs on the shared multiplier, the span to mid-scale through the
  // first ratio and what lies beyond through the second, in 12 or 24 cycles.
  typedef enum logic [1:0] {TURN_IDLE, TURN_FIRST, TURN_SECOND} turn_state_t;

  turn_state_t turn_state;
  logic        turn_go;
  logic [9:0]  turn_size;
  logic        turn_swap;
  logic [10:0] turn_first;
  logic [10:0] turn_second;
  logic [9:0]  turn_result;
  logic        turn_done;
  logic [22:0] turn_ratio;
  logic [11:0] turn_code;

  assign turn_first  = turn_swap ? gain_ratio_back : gain_ratio;
  assign turn_second = turn_swap ? gain_ratio : gain_ratio_back;
  assign turn_ratio  = 23'(multiply_product[20:0])
                       + ((turn_size > 10'(GAIN_SPAN)) ? {3'd0, turn_size - 10'(GAIN_SPAN), 10'd0} : 23'd0);
  assign turn_code   = 12'(GAIN_SPAN) + 12'(multiply_product >> 20);

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      turn_state    <= TURN_IDLE;
      turn_multiply <= 1'b0;
      turn_operand  <= '0;
      turn_factor   <= '0;
      turn_result   <= '0;
      turn_done     <= 1'b0;
    end else begin
      turn_multiply <= 1'b0;
      turn_done     <= 1'b0;
      case (turn_state)
        TURN_IDLE: begin
          if (turn_go) begin
            turn_operand  <= (turn_size <= 10'(GAIN_SPAN)) ? 21'(turn_size) : 21'(GAIN_SPAN);
            turn_factor   <= turn_first;
            turn_multiply <= 1'b1;
            turn_state    <= TURN_FIRST;
          end
        end

        TURN_FIRST: begin
          if (multiply_done) begin
            if (turn_ratio <= {3'd0, GAIN_SPAN, 10'd0}) begin
              turn_result <= turn_ratio[19:10];
              turn_done   <= 1'b1;
              turn_state  <= TURN_IDLE;
            end else begin
              turn_operand  <= 21'(turn_ratio - {3'd0, GAIN_SPAN, 10'd0});
              turn_factor   <= turn_second;
              turn_multiply <= 1'b1;
              turn_state    <= TURN_SECOND;
            end
          end
        end

        default: begin
          if (multiply_done) begin
            turn_result <= (turn_code > 12'd1023) ? 10'd1023 : turn_code[9:0];
            turn_done   <= 1'b1;
            turn_state  <= TURN_IDLE;
          end
        end
      endcase
    end
  end

  // Steps learned per band pair, kept in upper-half codes, so a pair already
  // crossed either way is crossed again at its own step
  logic [9:0]  pair_step [32];
  logic [31:0] pair_known;
  logic [4:0]  pair_learned;
  logic [4:0]  pair_below;
  logic        pair_turned;
  logic        ratios_ready;
  logic [9:0]  learned_code;
  logic        learned_kept;

  assign pair_learned = hop_was_up ? band_code - 5'd1 : band_code;
  assign pair_below   = band_code - 5'd1;
  assign pair_turned  = band_code != 5'd0 && pair_known[pair_below];
  assign ratios_ready = (acquisition_state == ACQ_DONE);

  assign filter_next = code_filter + {6'd0, dac_code} - ((code_filter + 16'd32) >> 6);
  assign second_next = hop_second + {6'd0, dac_code};

  // twice the step, then rounded to codes
  assign hop_line    = 21'sd7 * signed'({5'd0, hop_first}) - 21'sd5 * signed'({5'd0, second_next});
  assign hop_learned = ((hop_was_up ? signed'({4'd0, hop_from, 1'b0}) - hop_line
                                    : hop_line - signed'({4'd0, hop_from, 1'b0})) + 21'sd64) >>> 7;

  // The hop steps are registered and set again after each hop, once the
  // learned step is turned and the step down of the new band is turned
  // from its pair. No hop is taken until they are in.
  typedef enum logic [2:0] {
    STEPS_READY, STEPS_HOLD, STEPS_LEARNED, STEPS_LEARN_TURN, STEPS_PAIR, STEPS_PAIR_TURN
  } steps_state_t;

  steps_state_t steps_state;

  assign steps_ready = (steps_state == STEPS_READY);

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      code_filter   <= '0;
      hop_code_up   <= '0;
      hop_code_down <= '0;
      hop_step_up   <= '0;
      hop_step_down <= '0;
      hop_pending   <= 1'b0;
      hop_timer     <= '0;
      hop_was_up    <= 1'b0;
      hop_from      <= '0;
      hop_first     <= '0;
      hop_second    <= '0;
      pair_known    <= '0;
      learned_code  <= '0;
      learned_kept  <= 1'b0;
      steps_state   <= STEPS_READY;
      turn_go       <= 1'b0;
      turn_size     <= '0;
      turn_swap     <= 1'b0;
    end else if (!tracking) begin
      code_filter   <= {acq_dac, 6'd0};
      hop_code_up   <= step_up;
      hop_code_down <= step_down;
      hop_step_up   <= step_up;
      hop_step_down <= step_down;
      hop_pending   <= 1'b0;
      pair_known    <= '0;
      steps_state   <= STEPS_READY;
      turn_go       <= 1'b0;
    end else begin
      turn_go <= 1'b0;

      if (armed) begin
        code_filter <= filter_next;
        if (hop_start) begin
          hop_pending <= 1'b1;
          hop_timer   <= '0;
          hop_was_up  <= hop_up;
          hop_from    <= code_filter;
          hop_first   <= '0;
          hop_second  <= '0;
          steps_state <= STEPS_HOLD;

          // the filter carries on in the new band
          if (hop_up) code_filter <= (code_filter >= {hop_step_up, 6'd0}) ? code_filter - {hop_step_up, 6'd0} : '0;
          else        code_filter <= code_filter + {hop_step_down, 6'd0};
        end else if (hop_pending) begin
          hop_timer <= hop_timer + 8'd1;
          if (hop_timer >= 8'd63 && hop_timer <= 8'd126) hop_first <= hop_first + {6'd0, dac_code};
          if (hop_timer >= 8'd127) hop_second <= second_next;
          if (hop_timer == 8'd190) begin
            hop_pending  <= 1'b0;
            learned_code <= hop_learned[9:0];
            learned_kept <= (hop_learned >= 21'sd64 && hop_learned <= 21'sd960);
            steps_state  <= STEPS_LEARNED;
          end
        end
      end

      // turn the learned step, then the new band's step down
      case (steps_state)
        STEPS_LEARNED: begin
          if (!learned_kept) begin
            steps_state <= STEPS_PAIR;
          end else if (ratios_ready) begin
            turn_size   <= learned_code;
            turn_swap   <= !hop_was_up;
            turn_go     <= 1'b1;
            steps_state <= STEPS_LEARN_TURN;
          end
        end

        STEPS_LEARN_TURN: begin
          if (turn_done) begin
            pair_known[pair_learned] <= 1'b1;
            pair_step[pair_learned]  <= hop_was_up ? learned_code : turn_result;
            if (hop_was_up) begin
              hop_code_up   <= learned_code;
              hop_code_down <= turn_result;
            end else begin
              hop_code_down <= learned_code;
              hop_code_up   <= turn_result;
            end
            steps_state <= STEPS_PAIR;
          end
        end

        STEPS_PAIR: begin
          if (!pair_turned) begin
            hop_step_up   <= pair_known[band_code] ? pair_step[band_code] : hop_code_up;
            hop_step_down <= hop_code_down;
            steps_state   <= STEPS_READY;
          end else if (ratios_ready) begin
            turn_size   <= pair_step[pair_below];
            turn_swap   <= 1'b0;
            turn_go     <= 1'b1;
            steps_state <= STEPS_PAIR_TURN;
          end
        end

        STEPS_PAIR_TURN: begin
          if (turn_done) begin
            hop_step_up   <= pair_known[band_code] ? pair_step[band_code] : hop_code_up;
            hop_step_down <= turn_result;
            steps_state   <= STEPS_READY;
          end
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Output polarity
  // --------------------------------------------------------------------------

  // The ring has a lock point every half cycle. bb_polarity tells which one it
  // holds, and the outputs are swapped at the second, so ck0 keeps its phase
  // against ck_in through a relock. Two equal decisions in a row are needed,
  // so a lone wrong decision cannot swap the outputs.
  logic swap_state;
  logic polarity_last;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      swap_state    <= (PRESET_SWAP != 0);
      polarity_last <= (PRESET_SWAP != 0);
    end else if (armed) begin
      polarity_last <= bb_polarity;
      if (bb_polarity == polarity_last) swap_state <= bb_polarity;
    end
  end

  // --------------------------------------------------------------------------
  // Lock and loss of lock
  // --------------------------------------------------------------------------

  // Each window holds 64 decisions and 64 cycles of ring count. Lock needs
  // the decisions to sum within +/-40, no slip and no hop pending. A count
  // read at a ck_ring4 edge may come out one high, so a slip is a running
  // count error of two, and loss of lock a window that is two off.
  logic        [5:0] window_count;
  logic signed [7:0] window_sum;
  logic signed [7:0] sum_next;
  logic              lock_flag;
  logic              lol_flag;
  logic        [9:0] window_first;
  logic        [9:0] window_ring;
  logic signed [9:0] window_delta;
  logic signed [3:0] slip_error;
  logic signed [3:0] slip_next;
  logic              window_slip;
  logic              window_lost;
  logic        [7:0] windows_unlocked;
  logic              sum_inside;

  assign sum_next    = early ? window_sum - 8'sd1 : window_sum + 8'sd1;
  assign sum_inside  = (sum_next >= -8'sd40) && (sum_next <= 8'sd40);
  assign window_ring = ring_count - window_first - LOCK_COUNT;
  assign window_delta = signed'(window_ring);
  assign window_lost  = (window_delta >= 10'sd2) || (window_delta <= -10'sd2);
  assign slip_next    = slip_error + signed'(window_delta[3:0]);
  assign window_slip  = window_lost || (slip_next >= 4'sd2) || (slip_next <= -4'sd2);
  assign failure     = tracking && armed && window_count == 6'd63
                       && ((lock_flag && window_lost) || (!lock_flag && windows_unlocked == 8'(LOCK_WINDOWS)));

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_count     <= '0;
      window_sum       <= '0;
      lock_flag        <= 1'b0;
      lol_flag         <= 1'b0;
      window_first     <= '0;
      slip_error       <= '0;
      windows_unlocked <= '0;
    end else if (PRESET) begin
      if (armed) begin
        window_count <= window_count + 1'b1;
        if (window_count == 6'd63) begin
          window_sum <= '0;
          lock_flag  <= sum_inside;
        end else begin
          window_sum <= sum_next;
        end
      end
    end else if (!tracking || !armed) begin
      window_count     <= '0;
      window_sum       <= '0;
      window_first     <= ring_count;
      slip_error       <= '0;
      windows_unlocked <= '0;
      if (!tracking) lock_flag <= 1'b0;
    end else begin
      window_count <= window_count + 1'b1;
      if (window_count == 6'd63) begin
        window_sum   <= '0;
        window_first <= ring_count;
        slip_error   <= window_slip ? 4'sd0 : slip_next;
        if (!lock_flag) windows_unlocked <= windows_unlocked + 8'd1;
        if (lock_flag && window_lost) begin
          lock_flag <= 1'b0;
          lol_flag  <= 1'b1;
        end else if (!lock_flag && sum_inside && !window_slip && !window_lost && !hop_pending) begin
          lock_flag        <= 1'b1;
          lol_flag         <= 1'b0;
          windows_unlocked <= '0;
        end
      end else begin
        window_sum <= sum_next;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign dac      = dac_code;
  assign band     = PRESET ? BAND_INIT : band_code;
  assign dcc_code = PRESET ? DCC_INIT : duty_code;
  assign dcc_chop = PRESET ? 1'b0 : duty_chop;
  assign dcc_trim = PRESET ? TRIM_MID : duty_trim;
  assign bb_trim  = PRESET ? TRIM_MID : bb_trim_code;
  assign inj_en   = injecting & ref_rst_n;
  assign bb_sel   = PRESET ? (injecting & ref_rst_n) : (tracking || trim_active);
  assign out_swap = swap_state;
  assign ring_en  = PRESET ? 1'b1 : ref_rst_n;
  assign lock     = lock_flag;
  assign lol      = PRESET ? 1'b0 : lol_flag;
  assign cal_fail = PRESET ? 1'b0 : fail_flag;

  // --------------------------------------------------------------------------
  // Register block, pclk domain
  // --------------------------------------------------------------------------

  logic [7:0] control;
  logic [7:0] aim;
  logic [4:0] manual_band;
  logic [9:0] manual_dac;
  logic [3:0] dac_wait;
  logic       write;
  logic [1:0] dac_high_hold;
  logic       dcc_high_hold;
  logic [7:0] read_data;

  // 27 LSB of 2^-12 is 0.66% fast
  localparam logic [7:0] AIM_RESET = 8'd27;

  assign shadow_reset = {10'd512, 5'd16, AIM_RESET, 4'(DAC_WAIT), 1'b0, 1'b0, 1'b1};

  assign cfg_auto_restart = control[0];
  assign cfg_freeze       = control[1];
  assign cfg_manual       = control[2];
  assign cfg_dac_wait     = dac_wait;
  assign cfg_aim          = aim;
  assign cfg_manual_band  = manual_band;
  assign cfg_manual_dac   = manual_dac;

  assign write = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      control        <= 8'h01;
      aim            <= AIM_RESET;
      manual_band    <= 5'd16;
      manual_dac     <= 10'd512;
      dac_wait       <= 4'(DAC_WAIT);
      dac_high_hold  <= '0;
      dcc_high_hold  <= 1'b0;
    end else begin
      if (write) begin
        case (paddr)
          4'h0: control          <= {5'b00000, pwdata[2:0]};
          4'h1: aim              <= pwdata;
          4'h2: manual_band      <= pwdata[4:0];
          4'h3: manual_dac[7:0]  <= pwdata;
          4'h4: manual_dac[9:8]  <= pwdata[1:0];
          4'h5: dac_wait         <= pwdata[3:0];
          default: ;
        endcase
      end

      // reading a low byte holds its high byte for the next read
      if (psel && penable && !pwrite && paddr == 4'hA) dac_high_hold <= status_read[25:24];
      if (psel && penable && !pwrite && paddr == 4'hC) dcc_high_hold <= status_read[34];
    end
  end

  // status: flags, band, dac, dcc_code, trims, restarts and sequencer state
  assign status_now = {bb_trim, dcc_trim, dcc_code, dac, band, 2'(sequence_state), restarts,
                       out_swap, cal_fail, lol, lock, bb_sel, inj_en, ring_en};

  always_comb begin
    case (paddr)
      4'h0:    read_data = control;
      4'h1:    read_data = aim;
      4'h2:    read_data = {3'b000, manual_band};
      4'h3:    read_data = manual_dac[7:0];
      4'h4:    read_data = {6'b000000, manual_dac[9:8]};
      4'h5:    read_data = {4'h0, dac_wait};
      4'h6:    read_data = {4'h0, status_read[10:7]};
      4'h7:    read_data = {3'b000, status_read[44:40]};
      4'h8:    read_data = {1'b0, status_read[6:0]};
      4'h9:    read_data = {3'b000, status_read[15:11]};
      4'hA:    read_data = status_read[23:16];
      4'hB:    read_data = {6'b000000, dac_high_hold};
      4'hC:    read_data = status_read[33:26];
      4'hD:    read_data = {7'b0000000, dcc_high_hold};
      4'hE:    read_data = {3'b000, status_read[39:35]};
      default: read_data = 8'h00;
    endcase
  end

  assign prdata = (psel && !pwrite) ? read_data : 8'h00;

endmodule


// ----------------------------------------------------------------------------
// Shared multiplier, one multiplier bit a cycle
// ----------------------------------------------------------------------------

// The product is valid from done until the next start, 12 cycles after start.
// It shares the file with ilcm_logic so that every file list stays one file.
// verilator lint_off DECLFILENAME
module ilcm_multiplier (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [20:0] multiplicand,
  input  logic [10:0] multiplier,
  output logic [31:0] product,
  output logic        done
);

  logic [20:0] operand;
  logic [3:0]  count;
  logic        busy;
  logic [21:0] partial;

  // the high part takes the operand, then the product shifts right
  assign partial = {1'b0, product[31:11]} + (product[0] ? {1'b0, operand} : 22'd0);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      operand <= '0;
      product <= '0;
      count   <= '0;
      busy    <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        operand <= multiplicand;
        product <= {21'd0, multiplier};
        count   <= 4'd10;
        busy    <= 1'b1;
      end else if (busy) begin
        product <= {partial, product[10:1]};
        count   <= count - 4'd1;
        if (count == 4'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
// verilator lint_on DECLFILENAME
