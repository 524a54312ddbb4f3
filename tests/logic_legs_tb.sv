// ----------------------------------------------------------------------------
// logic_legs_tb.sv   ilcm_logic's legs and registers on a stand-in analog
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_legs_tb;

  parameter int  SHORT      = 0;       // 1: a ring that cannot reach the target
  parameter int  SEED       = 4242;

  // stand-in ring: ck_ring4 = RING_BASE * 1.045^band * (1 + DAC_GAIN (dac - 512))
  localparam real RING_BASE  = 0.48797e9 * (SHORT ? 0.4 : 1.0);
  localparam real BAND_RATIO = 1.045;
  localparam real DAC_GAIN   = 0.12 / 1024;

  // 2% above band 16's mid-scale with the 0.66% aim
  localparam int  BAND_IDEAL = 16;
  localparam real DAC_IDEAL  = 512 + 0.02 / DAC_GAIN;

  // duty comparator in dcc_code LSB, and the detector in trim steps
  localparam real DCC_IDEAL  = 300.4;
  localparam real DCC_OFFSET = 4.3;
  localparam real DCC_TRIM   = 0.5;
  localparam real BB_OFFSET  = -5.5;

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

  int  failures = 0;
  int  cases    = 0;
  int  dac_zero = 678;
  int  seed     = SEED;

  ilcm_logic dut (.*);

  task automatic check(input string name, input bit passed, input string detail);
    cases++;
    if (!passed) failures++;
    $display("check %s %0d %s", name, passed, detail);
  endtask

  // --------------------------------------------------------------------------
  // Stand-in analog
  // --------------------------------------------------------------------------

  always #2000 ck_ref4 = ~ck_ref4;          // 250 MHz
  always #5000 pclk = ~pclk;                // 100 MHz

  // free-running, or exactly 4 f_ref4 once injected
  real ring_half_ps;
  always begin
    if (!ring_en) begin
      ck_ring4 = 1'b0;
      #1000;
    end else begin
      if (inj_en) ring_half_ps = 500.0;
      else ring_half_ps = 0.5e12 / (RING_BASE * (BAND_RATIO ** band) * (1.0 + DAC_GAIN * (int'(dac) - 512)));
      #(ring_half_ps) ck_ring4 = ~ck_ring4;
    end
  end

  // decisions change away from the sampling edge
  real duty_volts;
  always @(negedge ck_ref4) begin
    duty_volts = (dcc_chop ? -1.0 : 1.0) * (real'(dcc_code) - DCC_IDEAL) + DCC_OFFSET
                 - (real'(dcc_trim) - 16) * DCC_TRIM;
    dcc_cmp <= duty_volts > 0.0;
    bb_polarity <= 1'b1;
    if (inj_en) bb_cross <= (int'(dac) > dac_zero) ^ 1'b1;
    else        bb_cross <= (BB_OFFSET - (real'(bb_trim) - 16)) > 0.0;
  end

  // --------------------------------------------------------------------------
  // Register port
  // --------------------------------------------------------------------------

  task automatic register_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic register_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    data = prdata;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // every DAC code the ports held, with its time
  int  history_code [$];
  real history_time [$];
  always @(dac) begin
    history_code.push_back(int'(dac));
    history_time.push_back($realtime);
  end

  function automatic bit held_recently(input int code, input real since);
    for (int k = history_code.size() - 1; k >= 0; k--) begin
      if (history_code[k] == code) return 1'b1;
      if (history_time[k] < since) return 1'b0;
    end
    return 1'b0;
  endfunction

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  logic [7:0] low;
  logic [7:0] high;
  int         code;
  int         mixed;
  int         reads;
  int         frozen;
  real        start;

  initial begin
    #3000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;

    if (SHORT) begin
      fork
        wait (cal_fail);
        #12us;
      join_any
      disable fork;
      check("cal_fail", cal_fail === 1'b1, $sformatf("at %0t", $time));
      check("no injection", inj_en === 1'b0, "");
      #200ns;
      register_read(4'h8, low);
      check("status flags", low[5] === 1'b1 && low[1] === 1'b0, $sformatf("%b", low));
    end else begin
      fork
        wait (inj_en);
        #12us;
      join_any
      disable fork;
      check("injection starts", inj_en === 1'b1, $sformatf("at %0t", $time));
      check("band search", band == 5'(BAND_IDEAL), $sformatf("band %0d", band));
      check("calculated code", $abs(real'(dac) - DAC_IDEAL) <= 40.0,
            $sformatf("dac %0d against %.1f", dac, DAC_IDEAL));
      check("duty mean code", $abs(real'(dcc_code) - DCC_IDEAL) <= 1.0, $sformatf("dcc_code %0d", dcc_code));
      check("detector trim", $abs(real'(bb_trim) - (16 + BB_OFFSET)) <= 1.0, $sformatf("bb_trim %0d", bb_trim));

      #3us;
      check("lock", lock === 1'b1 && lol === 1'b0, $sformatf("lock %b lol %b", lock, lol));
      check("tracks its zero", $abs(int'(dac) - dac_zero) <= 3, $sformatf("dac %0d", dac));
      check("out_swap follows polarity", out_swap === 1'b1, "");
      check("duty trim", $abs(real'(dcc_trim) - (16 + DCC_OFFSET / DCC_TRIM)) <= 1.0,
            $sformatf("dcc_trim %0d", dcc_trim));
      check("duty code", $abs(real'(dcc_code) - DCC_IDEAL) <= 1.0, $sformatf("dcc_code %0d", dcc_code));

      // sweep the zero across the 511/512 carry and back while reading
      mixed = 0;
      reads = 0;
      fork
        begin
          for (int z = 678; z >= 400; z--) begin dac_zero = z; #7000; end
          for (int z = 400; z <= 600; z++) begin dac_zero = z; #7000; end
        end
        begin
          repeat (120) begin
            register_read(4'hA, low);
            register_read(4'hB, high);
            code = {high[1:0], low};
            reads++;
            if (!held_recently(code, $realtime - 600000.0)) begin
              mixed++;
              if (mixed <= 5) $display("read %0d not held in the last 600 ns", code);
            end
            #($urandom(seed) % 9000);
          end
        end
      join
      check("dac reads never mix", mixed == 0 && reads == 120, $sformatf("%0d of %0d reads mixed", mixed, reads));
      check("lock held through the sweep", lock === 1'b1, "");

      register_read(4'h9, low);
      check("band read", low == {3'b000, band}, $sformatf("read %0d, port %0d", low, band));

      // freeze tracking through the register port
      register_write(4'h0, 8'h03);
      #1us;
      frozen = int'(dac);
      for (int z = 600; z >= 500; z--) begin dac_zero = z; #4000; end
      check("freeze holds the code", int'(dac) == frozen, $sformatf("dac %0d against %0d", dac, frozen));
      register_read(4'h0, low);
      check("control reads back", low == 8'h03, $sformatf("%h", low));
    end

    $display("cases %0d", cases);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
