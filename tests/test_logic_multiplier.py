# ----------------------------------------------------------------------------
# test_logic_multiplier.py   shared multiplier of ilcm_logic in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ilcm_logic.sv"

# multiplicand (21 bits), multiplier (11 bits)
PAIRS = [
    (0, 0), (1, 1), (2097151, 2047), (2097151, 1), (1, 2047), (384, 1024), (1000, 1023),
    (12345, 678), (1047168, 2047), (786048, 3), (8192, 2047), (5, 0), (0, 1500), (699050, 1365),
]

BENCH = """
`timescale 1ns / 1ps
module multiplier_tb;
  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [20:0] multiplicand = '0;
  logic [10:0] multiplier = '0;
  logic [31:0] product;
  logic        done;
  int          cycles;

  ilcm_multiplier dut (.*);

  always #5 clock = ~clock;

  task automatic run(input logic [20:0] a, input logic [10:0] b);
    @(negedge clock);
    multiplicand = a;
    multiplier   = b;
    start        = 1'b1;
    @(negedge clock);
    start        = 1'b0;
    multiplicand = 21'h15555;
    multiplier   = 11'h2aa;
    cycles       = 1;
    while (!done) begin
      @(negedge clock);
      cycles++;
    end
    $display("product %0d %0d %0d %0d", a, b, product, cycles);
  endtask

  initial begin
    #12 reset_n = 1'b1;
RUNS
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def products(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed or not on PATH")
    folder = tmp_path_factory.mktemp("multiplier")
    bench = folder / "multiplier_tb.sv"
    bench.write_text(BENCH.replace("RUNS", "\n".join(f"    run({a}, {b});" for a, b in PAIRS)))
    image = folder / "multiplier.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "multiplier_tb", "-o", str(image), str(bench),
                               str(RTL)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    rows = [tuple(int(x) for x in row)
            for row in re.findall(r"^product (\d+) (\d+) (\d+) (\d+)$", run.stdout, re.MULTILINE)]
    assert len(rows) == len(PAIRS), run.stdout + run.stderr
    return rows


def test_known_products(products):
    for a, b, product, _ in products:
        assert product == a * b, (a, b, product)


def test_product_in_twelve_cycles(products):
    # done rises 12 cycles after the start cycle, whatever the operands
    assert {cycles for *_, cycles in products} == {12}


def test_operands_taken_at_start(products):
    # the bench changes the inputs right after start, so a multiplier that
    # reads them later gives other products
    assert (2097151, 2047, 2097151 * 2047) in [row[:3] for row in products]
