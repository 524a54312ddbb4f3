// ----------------------------------------------------------------------------
// ilcm_cosim.sv   ilcm_logic with packed ports for d_cosim
// ----------------------------------------------------------------------------

module ilcm_cosim #(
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
  input  logic [5:0]  din,
  output logic [31:0] dout,
  output logic [4:0]  dout_trim
);

  logic [8:0] dcc_code;
  logic       dcc_chop;
  logic [4:0] band;
  logic [9:0] dac;
  logic       inj_en;
  logic       ring_en;
  logic       bb_sel;
  logic       out_swap;
  logic       lock;
  logic       lol;
  logic       cal_fail;

  logic [4:0] dcc_trim;

  // Register port and detector trim are not driven in co-simulation
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] prdata;
  logic [4:0] bb_trim;
  /* verilator lint_on UNUSEDSIGNAL */

  ilcm_logic #(
    .PRESET_START (1),
    .PRESET_BAND (PRESET_BAND),
    .PRESET_DAC  (PRESET_DAC),
    .PRESET_DCC  (PRESET_DCC),
    .TRACK_STEP  (TRACK_STEP),
    .ACQ_STEP    (ACQ_STEP),
    .INJ_DELAY   (INJ_DELAY),
    .DAC_WAIT    (DAC_WAIT),
    .START_LOCKED (START_LOCKED),
    .PRESET_SWAP  (PRESET_SWAP)
  ) logic_core (
    .ck_ref4     (din[0]),
    .ck_ring4    (din[1]),
    .pclk        (1'b0),
    .rst_n       (din[2]),
    .dcc_cmp     (din[3]),
    .bb_cross    (din[4]),
    .bb_polarity (din[5]),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (4'h0),
    .pwdata      (8'h00),
    .prdata      (prdata),
    .dcc_code    (dcc_code),
    .dcc_chop    (dcc_chop),
    .dcc_trim    (dcc_trim),
    .bb_trim     (bb_trim),
    .band        (band),
    .dac         (dac),
    .inj_en      (inj_en),
    .ring_en     (ring_en),
    .bb_sel      (bb_sel),
    .out_swap    (out_swap),
    .lock        (lock),
    .lol         (lol),
    .cal_fail    (cal_fail)
  );

  // d_cosim lists vector bits MSB first, so a deck names these nets in the
  // order of this concatenation, from out_swap down to dac[0].
  assign dout = {out_swap, cal_fail, lol, lock, bb_sel, ring_en, inj_en, dcc_chop,
                 dcc_code, band, dac};

  // The duty trim has a port of its own, since the shim packs at most 32 bits a port
  assign dout_trim = dcc_trim;

endmodule
