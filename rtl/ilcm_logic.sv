// ----------------------------------------------------------------------------
// ilcm_logic.sv   ILCM4 start-up, tracking and status logic
// ----------------------------------------------------------------------------

module ilcm_logic #(
  parameter int unsigned PRESET_BAND = 16,
  parameter int unsigned PRESET_DAC  = 512,
  parameter int unsigned PRESET_DCC  = 256,
  parameter int unsigned TRACK_STEP  = 1,
  parameter int unsigned ACQ_STEP    = TRACK_STEP,
  parameter int unsigned INJ_DELAY   = 16,
  parameter int unsigned DAC_WAIT    = 1,
  parameter int unsigned START_LOCKED = 0,
  parameter int unsigned PRESET_SWAP  = 0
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

  localparam int         WAIT_BITS = $clog2(INJ_DELAY + 1);
  localparam logic [9:0] STEP      = 10'(TRACK_STEP);
  localparam logic [9:0] ACQ       = 10'(ACQ_STEP);
  localparam logic [9:0] DAC_TOP   = 10'd1023;
  localparam logic [4:0] BAND_INIT = 5'(PRESET_BAND);
  localparam logic [9:0] DAC_INIT  = 10'(PRESET_DAC);
  localparam logic [8:0] DCC_INIT  = 9'(PRESET_DCC);

  // Inputs that only the later sequencer, band search and DCC search use
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_inputs;
  assign unused_inputs = ^{ck_ring4, dcc_cmp, penable, pwdata};
  /* verilator lint_on UNUSEDSIGNAL */

  // --------------------------------------------------------------------------
  // Reset synchroniser, ck_ref4 domain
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

  // --------------------------------------------------------------------------
  // Injection start
  // --------------------------------------------------------------------------

  logic [WAIT_BITS-1:0] wait_count;
  logic                 injecting;
  logic                 armed;

  // The first bbpd decision after bb_sel rises is not valid yet, so the
  // integrator is armed one ck_ref4 cycle after injection starts.
  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      wait_count <= '0;
      injecting  <= (START_LOCKED != 0);
      armed      <= 1'b0;
    end else begin
      if (!injecting) begin
        wait_count <= wait_count + 1'b1;
        injecting  <= (wait_count == WAIT_BITS'(INJ_DELAY - 1));
      end
      armed <= injecting;
    end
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
  logic       move;

  // The bbpd decisions are sampled without a synchroniser, so each one
  // reaches the DAC on the next edge. The bbpd strobe must therefore stay
  // clear of the ck_ref4 rising edge.
  assign early = bb_cross ^ bb_polarity;

  // Acquisition gear: the step starts at ACQ_STEP and halves at every change of
  // decision until it reaches TRACK_STEP, so a preset far from the detector's
  // zero is pulled in by a search whose step keeps halving.
  assign step_now = (decided && early != last_early && step > STEP) ? step >> 1 : step;

  // A code change reaches the detector DAC_WAIT decisions late where the DAC settles
  // slower than a strobe period, so the code moves only once that many decisions in a
  // row agree; a longer run of agreeing decisions then moves it at every decision.
  localparam logic [3:0] WAIT = 4'(DAC_WAIT);

  assign agree_next = (decided && early == last_early) ? ((agree < WAIT) ? agree + 4'd1 : WAIT) : 4'd1;
  assign move       = (agree_next >= WAIT);

  // early means the ring leads, so the code falls (a higher code is faster)
  always_comb begin
    if (!move)      dac_next = dac_code;
    else if (early) dac_next = (dac_code >= step_now) ? dac_code - step_now : 10'd0;
    else            dac_next = (dac_code <= DAC_TOP - step_now) ? dac_code + step_now : DAC_TOP;
  end

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      dac_code   <= DAC_INIT;
      step       <= ACQ;
      last_early <= 1'b0;
      decided    <= 1'b0;
      agree      <= 4'd0;
    end else if (armed) begin
      dac_code   <= dac_next;
      step       <= step_now;
      last_early <= early;
      decided    <= 1'b1;
      agree      <= agree_next;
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
  // Lock detector
  // --------------------------------------------------------------------------

  // First cut: the sum of each block of 64 decisions must lie within +/-40.
  // The slip and band-hop conditions come with the band search.
  logic        [5:0] window_count;
  logic signed [7:0] window_sum;
  logic signed [7:0] sum_next;
  logic              lock_flag;

  assign sum_next = early ? window_sum - 8'sd1 : window_sum + 8'sd1;

  always_ff @(posedge ck_ref4 or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_count <= '0;
      window_sum   <= '0;
      lock_flag    <= 1'b0;
    end else if (armed) begin
      window_count <= window_count + 1'b1;
      if (window_count == 6'd63) begin
        window_sum <= '0;
        lock_flag  <= (sum_next >= -8'sd40) && (sum_next <= 8'sd40);
      end else begin
        window_sum <= sum_next;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign dac      = dac_code;
  assign band     = BAND_INIT;
  assign dcc_code = DCC_INIT;
  assign dcc_chop = 1'b0;
  assign inj_en   = injecting & ref_rst_n;
  assign bb_sel   = injecting & ref_rst_n;
  assign out_swap = swap_state;
  assign ring_en  = 1'b1;
  assign lock     = lock_flag;
  assign lol      = 1'b0;
  assign cal_fail = 1'b0;

  // --------------------------------------------------------------------------
  // Register port, pclk domain
  // --------------------------------------------------------------------------

  logic [1:0]  reg_reset_sync;
  logic        reg_rst_n;
  logic [30:0] status;
  logic [30:0] status_meta;
  logic [30:0] status_sync;
  logic [6:0]  flags_sync;
  logic [4:0]  band_sync;
  logic [7:0]  dac_low_sync;
  logic [1:0]  dac_high_sync;
  logic [7:0]  dcc_low_sync;
  logic        dcc_high_sync;
  logic [7:0]  read_data;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) reg_reset_sync <= 2'b00;
    else        reg_reset_sync <= {reg_reset_sync[0], 1'b1};
  end

  assign reg_rst_n = reg_reset_sync[1];

  assign status = {dcc_code, band, dac, out_swap, cal_fail, lol, lock, bb_sel, inj_en, ring_en};

  // Each bit is synchronised on its own, so a read while the DAC is tracking
  // can mix two neighbouring codes.
  always_ff @(posedge pclk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      status_meta <= '0;
      status_sync <= '0;
    end else begin
      status_meta <= status;
      status_sync <= status_meta;
    end
  end

  assign {dcc_high_sync, dcc_low_sync, band_sync, dac_high_sync, dac_low_sync,
          flags_sync} = status_sync;

  always_comb begin
    case (paddr)
      4'h0:    read_data = {1'b0, flags_sync};
      4'h1:    read_data = {3'b000, band_sync};
      4'h2:    read_data = dac_low_sync;
      4'h3:    read_data = {6'b000000, dac_high_sync};
      4'h4:    read_data = dcc_low_sync;
      4'h5:    read_data = {7'b0000000, dcc_high_sync};
      default: read_data = 8'h00;
    endcase
  end

  assign prdata = (psel && !pwrite) ? read_data : 8'h00;

endmodule
