#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_mismatch.py   Ring DAC current over 20 mismatch seeds
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, mismatch, spice  # noqa: E402

SEEDS      = range(20)
CODE       = 512
SIGMA_MAX  = 2.0        # % of the nominal ring current

# Running vtop as a share of vdd at the code for 4.8 GHz, read from the tuning runs of
# the loop bench in the clean-clone CI run of the four-stage DAC (schematic): band 24,
# DAC 476 at tt (0.4048 V), band 29, DAC 364 at ss (0.3934 V) and band 15, DAC 641 at
# ff (0.4154 V).
VTOP_SHARE = {"tt": 0.5783, "ss": 0.5916, "ff": 0.5652}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def deviations_pct(currents, nominal):
    """Each seed's ring current against the nominal, in %."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise measure.MeasureError(f"need two or more seeds, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.isfinite(nominal) and nominal > 0):
        raise measure.MeasureError("currents must be finite and the nominal positive")
    return (currents / nominal - 1) * 100


def spread(currents, nominal):
    """(sigma in %, index of the worst seed, its deviation in %)."""
    deviation = deviations_pct(currents, nominal)
    worst = int(np.argmax(np.abs(deviation)))
    return float(np.std(deviation, ddof=1)), worst, float(deviation[worst])


def ring_current(log):
    """Current that the DAC drives into the held vtop (A), from a run's log."""
    value = spice.measures(log, ["ring_current"])["ring_current"]
    if not value > 0:
        raise measure.MeasureError(f"ring current {value:.4g} A does not flow into vtop")
    return value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def dac_cell(netlist_text):
    """The ring_dac subcircuit from the corner's leaf netlist."""
    match = re.search(r"(?ims)^\.subckt\s+ring_dac\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise spice.SpiceError("the leaf netlist holds no ring_dac")
    return match[0]


def dac_deck(corner, cell, seed, code=CODE):
    """ring_dac at one code with vtop held at its running level; seed None is nominal."""
    vtop = VTOP_SHARE[corner.name] * corner.vdd
    top = [f"Vtop vtop 0 {vtop:.5f}", "Ven ring_en 0 {vdd}", "Vdd vdd 0 {vdd}"]
    top += [f"Vdac{k} dac{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(10)]
    top.append("Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd 0 ring_dac")
    text = cell + "\n" + "\n".join(top) + "\n"
    if seed is not None:
        drawn = mismatch.apply(text, seed)
        text = drawn.netlist + drawn.top
    return (f"* ring DAC at code {code}, seed {seed}\n"
            f'.include "{corner.header}"\n'
            f"{text}"
            ".options rshunt=1e10\n"
            ".control\nop\necho ring_current = $&i(vtop)\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Ring DAC current over named mismatch seeds")
    parser.add_argument("--code", type=int, default=CODE)
    options = parser.parse_args()

    corner = spice.corner_from_env()
    if corner.name not in VTOP_SHARE:
        raise SystemExit(f"dac_mismatch: no running vtop for corner {corner.name}")
    cell = dac_cell(corner.netlist.read_text())
    folder = corner.folder / "dac_mismatch"
    status = 0
    try:
        nominal = ring_current(spice.run(dac_deck(corner, cell, None, options.code), folder, "nominal")[0])
        currents = [ring_current(spice.run(dac_deck(corner, cell, seed, options.code), folder, f"seed{seed}")[0])
                    for seed in SEEDS]
        sigma, worst, worst_pct = spread(currents, nominal)
    except (spice.SpiceError, measure.MeasureError, mismatch.MismatchError) as error:
        print(f"# dac_mismatch: {error}", file=sys.stderr, flush=True)
        status = 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)
        spice.print_priced_work()
    if status:
        return status

    print(f"# vtop {VTOP_SHARE[corner.name] * corner.vdd:.4f} V, code {options.code}, "
          f"nominal ring current {nominal * 1e6:.2f} uA")
    for seed, current in zip(SEEDS, currents):
        print(f"seed {seed} ring current {current * 1e6:.2f} uA ({(current / nominal - 1) * 100:+.2f} %)")
    print(f"ring_current_sigma_pct = {sigma:.3f}")
    print(f"worst_seed = {SEEDS[worst]}")
    print(f"worst_pct = {worst_pct:+.3f}")
    print(f"# budget {SIGMA_MAX} % sigma {'met' if sigma <= SIGMA_MAX else 'NOT met'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
