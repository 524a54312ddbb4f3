# ----------------------------------------------------------------------------
# top.py   Whole-top decks with a 50 ohm input and lane loads
# ----------------------------------------------------------------------------

import re

import numpy as np

from ilcm import measure, spice

EDGE_S      = 37.5e-12    # 0-100% input edge, 30 ps from 10 to 90%
SOURCE_OHM  = 50
STROBE_NODE = "xtop.xcore.xbbpd.xcross.clk_i"
CROSS_NODES = ("xtop.xcore.ck45", "xtop.xcore.ck225")
TRIM_MID    = 16          # duty comparator's offset trim, balanced


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def input_pwl(case, stop, step_at=None, step=100e-12, delay=0.0):
    """Input clock edges, with the phase step from step_at on, as PWL points (t, fraction of vdd).

    The first rising edge is at 0.2 ns plus delay."""
    points, k = [(0.0, 0.0)], 0
    start = 0.2e-9 + delay
    while True:
        rise = start + k * case.period
        if rise > stop:
            break
        fall = rise + case.duty * case.period
        shift = step if step_at is not None and rise >= step_at else 0.0
        points += [(rise + shift, 0.0), (rise + shift + EDGE_S, 1.0)]
        fall_shift = step if step_at is not None and fall >= step_at else 0.0
        points += [(fall + fall_shift, 1.0), (fall + fall_shift + EDGE_S, 0.0)]
        k += 1
    clean = [points[0]]
    for t, v in points[1:]:
        if t > clean[-1][0]:
            clean.append((t, v))
    return clean


# Node shunts tried in turn until the whole top finds its operating point
SHUNTS = (1e9, 1e8)


def top_deck(corner, case, title, drive, stop, step_at, saves, data, steps_a_cycle, shunt=SHUNTS[0],
             step=100e-12, start=None, delay=0.0, options=""):
    """The whole analog top with lane loads and a 50 ohm input; drive sets the logic pins.

    From step_at on, the input edges are late by step; every input edge is late by delay.
    start maps further nodes to their values at the operating point, and options adds
    solver options (for example gminsteps=0) to the .options line.
    """
    text = spice.deck_start(corner, title)
    text += spice.flatten(spice.CIRCUITS / "ilcm_top.sp") + "\n"
    text += spice.flatten(spice.BENCHES / "lane_load.sp") + "\n"

    # supplies
    text += "Vdd vdd 0 {vdd}\nVlane vdd_lane 0 {vdd}\n"

    # input through 50 ohm
    pwl = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in input_pwl(case, stop, step_at, step, delay))
    text += f"Vin src 0 PWL({pwl})\nRsrc src ck_in {SOURCE_OHM}\n"

    text += drive + "\n"

    # analog top
    text += ("Xtop ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop"
             " dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4"
             " band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9"
             " ring_en inj_en bb_sel out_swap ck0 ck90 ck180 ck270 ck_ref4 ck_ring4 dcc_cmp bb_cross bb_polarity"
             " vdd 0 ilcm_top\n")
    for name in ("ck0", "ck90", "ck180", "ck270"):
        text += f"Xl_{name} {name} vdd_lane 0 lane_load\n"

    # ring starts from a fixed state, or from the running state that start gives
    if not start or "xtop.xcore.s0p" not in start:
        text += ".ic v(xtop.xcore.s0p)=0 v(xtop.xcore.s0n)={vdd} v(xtop.xcore.s1p)=0 v(xtop.xcore.s1n)={vdd}\n"
    items = [f"v({node})={value:.6g}" for node, value in (start or {}).items()]
    for k in range(0, len(items), 6):
        text += ".ic " + " ".join(items[k:k + 6]) + "\n"

    # A shunt on every node lets the operating point converge; the floating internal
    # nodes of gate-capacitor devices and the counter's dynamic nodes otherwise leave
    # the matrix singular. 1 Gohm draws at most 0.7 nA a node; 100 Mohm, the fallback,
    # gives a dynamic node a 30 ns time constant, against 5 ns of holding at most.
    step = 1 / (4 * case.f_in) / steps_a_cycle
    text += f".options method=trap rshunt={shunt:g}{' ' + options if options else ''}\n.tran {step:.3e} {stop:.6e}\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    text += f"wrdata {data} {' '.join(saves)}\n"
    text += ".endc\n.end\n"
    return text


def run_top(make_deck, folder, name):
    """Run a whole-top deck, trying each node shunt until the operating point converges."""
    return spice.run_until_op(make_deck, SHUNTS, folder, name, lambda shunt: f"a {shunt:g} ohm node shunt")


def static_drive(case, band, dac, dcc, t_on):
    """Logic pins from sources through 1 kohm, as the logic drives them: fixed codes, injection
    and strobes from t_on."""
    levels = {}
    for name, value, width in (("dcc", dcc, 9), ("dcc_trim", TRIM_MID, 5), ("band", band, 5), ("dac", dac, 10)):
        for k, bit in enumerate(bits(value, width)):
            levels[f"{name}{k}"] = f"{{vdd*{bit}}}"
    on = f"PWL(0 0 {t_on:.4e} 0 {t_on + 10e-12:.4e} {{vdd}})"
    levels.update(dcc_chop="0", ring_en="{vdd}", out_swap="0", inj_en=on, bb_sel=on)
    lines = []
    for pin, level in levels.items():
        lines += [f"Vdr_{pin} dr_{pin} 0 {level}", f"Rdr_{pin} dr_{pin} {pin} 1k"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Detector strobes
# ----------------------------------------------------------------------------

def strobe_leads(case, path, vdd, after, count):
    """Lead of the ring's stage-1 crossing on each strobe, and the decision that the strobe made.

    The lead is the strobe time minus the nearest crossing of the stage-1 converter pair, so a
    ring running ahead of the injection instants gives a positive lead. The decision of a strobe
    is early = bb_cross XOR bb_polarity, read just before the next strobe.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    strobes = measure.crossings(t, wave[f"v({STROBE_NODE})"], vdd / 2, "rise")
    strobes = strobes[strobes > after]
    if strobes.size < count + 3:
        raise measure.MeasureError(f"{path}: {strobes.size} strobes, expected {count + 3} or more")
    difference = wave[f"v({CROSS_NODES[0]})"] - wave[f"v({CROSS_NODES[1]})"]
    crossings = np.sort(np.concatenate([measure.crossings(t, difference, 0.0, "rise"),
                                        measure.crossings(t, difference, 0.0, "fall")]))
    if crossings.size == 0:
        raise measure.MeasureError(f"{path}: the stage-1 converters never cross")
    leads, decisions = [], []
    for index in range(2, 2 + count):
        strobe = strobes[index]
        nearest = crossings[np.argmin(np.abs(crossings - strobe))]
        leads.append(strobe - nearest)
        read = strobes[index + 1] - 0.05 * case.period
        cross = np.interp(read, t, wave["v(bb_cross)"]) > vdd / 2
        polarity = np.interp(read, t, wave["v(bb_polarity)"]) > vdd / 2
        decisions.append(int(cross ^ polarity))
    return np.array(leads), np.array(decisions)
