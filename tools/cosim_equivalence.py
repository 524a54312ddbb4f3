#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cosim_equivalence.py   Co-simulated logic against an earlier revision
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Parameter sets of the loop bench (started in lock, either swap) and of the
# co-simulation test
PARAMETER_SETS = {
    "loop_swap0":  dict(PRESET_BAND=24, PRESET_DAC=503, PRESET_DCC=256, TRACK_STEP=1, ACQ_STEP=1,
                        INJ_DELAY=1, START_LOCKED=1, PRESET_SWAP=0),
    "loop_swap1":  dict(PRESET_BAND=9, PRESET_DAC=1020, PRESET_DCC=131, TRACK_STEP=1, ACQ_STEP=1,
                        INJ_DELAY=1, START_LOCKED=1, PRESET_SWAP=1),
    "loop_low":    dict(PRESET_BAND=0, PRESET_DAC=2, PRESET_DCC=511, TRACK_STEP=1, ACQ_STEP=1,
                        INJ_DELAY=1, START_LOCKED=1, PRESET_SWAP=0),
    "smoke":       dict(PRESET_BAND=5, PRESET_DAC=22, PRESET_DCC=300, TRACK_STEP=4, ACQ_STEP=16,
                        INJ_DELAY=5),
    "smoke_lock":  dict(PRESET_BAND=5, PRESET_DAC=22, PRESET_DCC=300, TRACK_STEP=4, ACQ_STEP=16,
                        INJ_DELAY=5, START_LOCKED=1, PRESET_SWAP=1, DAC_WAIT=2),
    "defaults":    dict(),
}

BENCH = """
`timescale 1ns / 1ps
module equivalence_tb;
  logic [5:0]  din = 6'b000100;
  logic [31:0] dout_reference;
  logic [31:0] dout_new;
  int          seed = %(seed)d;
  int          mismatches = 0;
  int          changes = 0;
  int          bit_index;

  ilcm_cosim_reference #(%(parameters)s) reference (.din(din), .dout(dout_reference));
  ilcm_cosim           #(%(parameters)s) candidate (.din(din), .dout(dout_new));

  initial begin
    repeat (%(steps)d) begin
      #(1 + ($urandom(seed) %% 1000) / 1000.0);
      // clocks and decisions change at random, reset is dropped rarely
      bit_index = $urandom(seed) %% 8;
      if (bit_index == 2) begin
        if (($urandom(seed) %% 500) == 0 || !din[2]) din[2] = ~din[2];
      end else if (bit_index < 6) begin
        din[bit_index] = ~din[bit_index];
      end else begin
        din[0] = ~din[0];
      end
      changes++;
      #0.001;
      if (dout_reference !== dout_new) begin
        mismatches++;
        if (mismatches <= 5) $display("mismatch at %%0t: din %%b reference %%h new %%h", $time, din, dout_reference, dout_new);
      end
    end
    $display("changes %%0d mismatches %%0d", changes, mismatches);
    $finish;
  end
endmodule
"""


def main():
    parser = argparse.ArgumentParser(description="Compare ilcm_cosim's outputs with an earlier revision.")
    parser.add_argument("--revision", default="main")
    parser.add_argument("--steps", type=int, default=400000)
    options = parser.parse_args()

    work = Path(tempfile.mkdtemp(prefix="equivalence_"))
    sources = {}
    for name in ("ilcm_logic.sv", "ilcm_cosim.sv"):
        text = subprocess.run(["git", "show", f"{options.revision}:rtl/{name}"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
        sources[name] = re.sub(r"\b(ilcm_logic|ilcm_cosim|ilcm_multiplier)\b", r"\1_reference", text)
    reference = work / "reference.sv"
    reference.write_text(sources["ilcm_logic.sv"] + sources["ilcm_cosim.sv"])

    failed = 0
    for index, (name, parameters) in enumerate(PARAMETER_SETS.items()):
        text = ", ".join(f".{key}({value})" for key, value in parameters.items())
        bench = work / f"{name}.sv"
        bench.write_text(BENCH % {"seed": 1000 + index, "parameters": text, "steps": options.steps})
        image = work / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(reference),
                        str(ROOT / "rtl" / "ilcm_logic.sv"), str(ROOT / "rtl" / "ilcm_cosim.sv")],
                       check=True, capture_output=True, text=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                                text=True).stdout
        found = re.search(r"changes (\d+) mismatches (\d+)", output)
        if not found:
            print(f"{name}: no result\n{output[-1000:]}")
            failed += 1
            continue
        print(f"{name}: {found.group(1)} input changes, {found.group(2)} output mismatches")
        failed += int(found.group(2)) != 0
        for line in output.splitlines():
            if line.startswith("mismatch"):
                print("  " + line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
