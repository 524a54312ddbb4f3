#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_dac_reference.py   Model cold start from a characterised band law
# ----------------------------------------------------------------------------

import importlib.util
import os
import resource
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ilcm import spice  # noqa: E402
from ilcm.characterise import characterise  # noqa: E402

# The fast corner binds: its band 0 at DAC 0 runs 7% below four times 0.8 GHz, so a
# ring running a third fast has no band for the slowest input.
CORNER      = "ff"
F_IN_HZ     = 0.8e9
TUNE_AT_HZ  = 1.2e9          # input whose code joins the band law, reachable either way
LIMIT_US    = 4.0            # the specification's cold start


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="dac_reference_", dir=ROOT / "build"))
    environment = spice.hand_corner(CORNER, folder)
    corner = spice.Corner(name=CORNER, vdd=float(environment["SIGNOFF_VDD"]),
                          temp=float(environment["SIGNOFF_TEMP"]), rfac=float(environment["SIGNOFF_RFAC"]),
                          cfac=float(environment["SIGNOFF_CFAC"]), wire=1.0,
                          header=Path(environment["SIGNOFF_HEADER"]), netlist=Path(environment["SIGNOFF_NETLIST"]),
                          folder=folder)
    os.environ["SPICE_USERINIT_DIR"] = environment["SPICE_USERINIT_DIR"]
    bench = load_model_bench()
    verdict = "failed"
    try:
        params = characterise([f'.include "{corner.header}"'], [f'.include "{corner.netlist}"'], corner,
                              folder / "charac", parts=("tuning",), f_in_hz=TUNE_AT_HZ,
                              run=f"DAC reference check at {CORNER}")
        print(f"# band 0 runs {params.band_low_hz[0] / 1e9:.4f} to {params.band_high_hz[0] / 1e9:.4f} GHz, "
              f"band 31 up to {params.band_high_hz[-1] / 1e9:.4f} GHz (tuning deck, schematic)", flush=True)

        from model.runner import run

        summary = run(params.to_json(), bench.cold_scenario(F_IN_HZ, 0), folder / "model")
        lock = bench.lock_time(summary)
        print(f"# model with the RTL at {F_IN_HZ / 1e9:.1f} GHz: lock "
              f"{'never' if lock is None else f'{lock * 1e6:.3f} us'} after reset release, "
              f"cal_fail {summary.get('cal_fail')}, restarts {summary.get('restarts')}", flush=True)
        if lock is not None and lock * 1e6 <= LIMIT_US:
            verdict = "passed"
    except Exception as error:  # every failure of the check is a failed check
        print(f"# check could not finish: {error}", flush=True)
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# cpu minutes {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
    print(f"cold start at {F_IN_HZ / 1e9:.1f} GHz, {CORNER}, model from the characterised band law: {verdict}")
    return 0 if verdict == "passed" else 1


if __name__ == "__main__":
    sys.exit(main())
