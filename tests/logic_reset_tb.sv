// ----------------------------------------------------------------------------
// logic_reset_tb.sv   Unknown-output check of ilcm_logic around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

  parameter int unsigned PRESET_START = 0;
  parameter int unsigned PRESET_BAND = 16;
  parameter int unsigned PRESET_DAC  = 512;
  parameter int unsigned PRESET_DCC  = 256;
  parameter int unsigned TRACK_STEP  = 1;
  parameter int unsigned INJ_DELAY   = 16;
  parameter int          SEED        = 7301;
  parameter int          CYCLES      = 400;

  logic       ck_ref4  = 1'b0;
  logic       ck_ring4 = 1'b0;
  logic       pclk     = 1'b0;
  logic       rst_n    = 1'b1;
  logic       dcc_cmp  = 1'b0;
  logic       bb_cross = 1'b0;
  logic       bb_polarity = 1'b0;
  logic       psel     = 1'b0;
  logic       penable  = 1'b0;
  logic       pwrite   = 1'b0;
  logic [3:0] paddr    = 4'h0;
  logic [7:0] pwdata   = 8'h00;

  logic [7:0] prdata;
  logic [8:0] dcc_code;
  logic       dcc_chop;
  logic [4:0] dcc_trim;
  logic [4:0] bb_trim;
  logic [4:0] band;
  logic [9:0] dac;
  logic       inj_en;
  logic       ring_en;
  logic       bb_sel;
  logic       out_swap;
  logic       lock;
  logic       lol;
  logic       cal_fail;

  logic       clocks_on = 1'b0;
  int         seed      = SEED;
  int         unknowns  = 0;
  int         failures  = 0;
  int         cases     = 0;

  ilcm_logic #(
    .PRESET_START (PRESET_START),
    .PRESET_BAND (PRESET_BAND),
    .PRESET_DAC  (PRESET_DAC),
    .PRESET_DCC  (PRESET_DCC),
    .TRACK_STEP  (TRACK_STEP),
    .INJ_DELAY   (INJ_DELAY)
  ) dut (.*);

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  always #2.0  if (clocks_on) ck_ref4  = ~ck_ref4;   // 250 MHz
  always #0.45 if (clocks_on) ck_ring4 = ~ck_ring4;  // 1.11 GHz
  always #5.3  if (clocks_on) pclk     = ~pclk;      // 94 MHz, unrelated

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  // Icarus 13 misreads $isunknown of a wide concatenation, so the outputs
  // are gathered into one named vector first.
  logic [54:0] observed;

  assign observed = {prdata, dcc_code, dcc_chop, dcc_trim, bb_trim, band, dac, inj_en, ring_en,
                     bb_sel, out_swap, lock, lol, cal_fail};

  task automatic check_known(input string when);
    cases++;
    if ($isunknown(observed)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output %s at %0t: %b", when, $time, observed);
    end
  endtask

  // the sequencer starts from mid-scale with the ring off; the preset start
  // holds its presets with the ring on
  localparam logic [9:0] RESET_DAC  = PRESET_START ? 10'(PRESET_DAC) : 10'd512;
  localparam logic [8:0] RESET_DCC  = PRESET_START ? 9'(PRESET_DCC) : 9'd256;
  localparam logic       RESET_RING = PRESET_START ? 1'b1 : 1'b0;

  task automatic check_reset_state(input string when);
    cases++;
    if (dac !== RESET_DAC || band !== 5'(PRESET_BAND) || dcc_code !== RESET_DCC
        || inj_en !== 1'b0 || bb_sel !== 1'b0 || out_swap !== 1'b0 || ring_en !== RESET_RING
        || dcc_trim !== 5'd16 || bb_trim !== 5'd16 || dcc_chop !== 1'b0
        || lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0) begin
      failures++;
      $display("wrong reset state %s at %0t: dac=%0d band=%0d dcc_code=%0d inj_en=%b",
               when, $time, dac, band, dcc_code, inj_en);
    end
  endtask

  always @(negedge ck_ref4) if (clocks_on) check_known("on ck_ref4");
  always @(negedge pclk)    if (clocks_on) check_known("on pclk");

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // decisions change away from the sampling edge
  always @(negedge ck_ref4) begin
    bb_cross    <= $random(seed);
    bb_polarity <= $random(seed);
    dcc_cmp     <= $random(seed);
  end

  // register reads, with the odd stray write
  always @(posedge pclk) begin
    psel    <= $random(seed);
    penable <= $random(seed);
    pwrite  <= ($random(seed) & 7) == 0;
    paddr   <= $random(seed);
    pwdata  <= $random(seed);
  end

  initial begin
    // asynchronous assertion with every clock stopped
    #5 rst_n = 1'b0;
    #1 check_known("after asynchronous reset");
    check_reset_state("after asynchronous reset");

    clocks_on = 1'b1;
    #40 check_reset_state("with clocks in reset");

    // release between ck_ref4 edges
    #1 rst_n = 1'b1;
    repeat (CYCLES) @(posedge ck_ref4);

    // second reset while tracking
    #1.3 rst_n = 1'b0;
    #0.1 check_known("after second reset");
    check_reset_state("after second reset");
    #30 rst_n = 1'b1;
    repeat (CYCLES / 4) @(posedge ck_ref4);

    $display("cases %0d", cases);
    $display("failures %0d", failures);
    $display("reset_unknowns %0d", unknowns);
    $finish;
  end

endmodule
