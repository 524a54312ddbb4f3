# ----------------------------------------------------------------------------
# test_cosim.py   ilcm_logic under d_cosim in ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm.cosim import BuildError, build_cosim, logic_include  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

VDD = 0.7
PERIOD = 4e-9
FIRST_EDGE = 2e-9
RESET_RELEASE = 21e-9
STOP = 142e-9
SETTLE = 1e-9

PARAMETERS = {"PRESET_BAND": 5, "PRESET_DAC": 22, "PRESET_DCC": 300,
              "TRACK_STEP": 4, "ACQ_STEP": 16, "INJ_DELAY": 5}

# (start, bb_cross, bb_polarity), changes placed mid-cycle
PHASES = [(0.0, 1, 0), (80e-9, 0, 0), (100e-9, 0, 1), (120e-9, 1, 1)]

OUTPUTS = ([f"dac{bit}" for bit in range(10)] + [f"band{bit}" for bit in range(5)]
           + [f"dcc{bit}" for bit in range(9)]
           + ["dcc_chop", "inj_en", "ring_en", "bb_sel", "out_swap", "lock", "lol", "cal_fail"]
           + [f"dcc_trim{bit}" for bit in range(5)])

DECK = """ILCM4 logic co-simulation smoke test
.param vdd={vdd}
.include logic_cosim.inc

* stimulus
Vck_ref4     ck_ref4     0 PULSE(0 {{vdd}} {first_edge} 20p 20p {high} {period})
Vck_ring4    ck_ring4    0 PULSE(0 {{vdd}} 0.5n 20p 20p 0.48n 1n)
Vrst_n       rst_n       0 PWL(0 0 {release} 0 {release_end} {{vdd}})
Vdcc_cmp     dcc_cmp     0 0
Vbb_cross    bb_cross    0 PWL({cross})
Vbb_polarity bb_polarity 0 PWL({polarity})

.control
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 10p
wrdata waves.txt v(ck_ref4) {outputs}
quit
.endc
.end
"""


def _pwl(column):
    points = [f"0 {PHASES[0][column] * VDD:g}"]
    for previous, phase in zip(PHASES, PHASES[1:]):
        points.append(f"{phase[0] * 1e9:g}n {previous[column] * VDD:g}")
        points.append(f"{phase[0] * 1e9 + 0.02:g}n {phase[column] * VDD:g}")
    return " ".join(points)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(folder, parameters):
    for tool in ("ngspice", "verilator", "g++"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed or not on PATH")

    try:
        library = build_cosim(folder / "build", parameters)
    except BuildError as error:
        pytest.fail(f"co-simulation build failed: {error}")
    logic_include(library, folder / "logic_cosim.inc")

    deck = DECK.format(vdd=VDD, first_edge=f"{FIRST_EDGE * 1e9:g}n",
                       high=f"{(PERIOD / 2 - 20e-12) * 1e9:g}n", period=f"{PERIOD * 1e9:g}n",
                       release=f"{RESET_RELEASE * 1e9:g}n",
                       release_end=f"{RESET_RELEASE * 1e9 + 0.02:g}n",
                       cross=_pwl(1), polarity=_pwl(2), stop=f"{STOP * 1e9:g}n",
                       outputs=" ".join(f"v({name})" for name in OUTPUTS))
    (folder / "smoke.cir").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "smoke.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=300, env=environment)
    log = run.stdout + run.stderr
    (folder / "smoke.log").write_text(log)
    problems = [line for line in log.splitlines()
                if any(word in line for word in ("Error", "error:", "Cannot open",
                                                 "mismatched", "aborted", "too small"))]
    if run.returncode != 0 or problems or not (folder / "waves.txt").is_file():
        pytest.fail(f"ngspice failed (exit {run.returncode}) in {folder}:\n" + "\n".join(problems)
                    + "\n" + log[-2000:])

    table = np.loadtxt(folder / "waves.txt", skiprows=1)
    names = ["time", "ck_ref4"] + OUTPUTS
    return {name: table[:, index] for index, name in enumerate(names)}


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("cosim"), PARAMETERS)


@pytest.fixture(scope="module")
def waves_locked(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("cosim_locked"), dict(PARAMETERS, START_LOCKED=1, PRESET_SWAP=1,
                                                                    DAC_WAIT=2))


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def _level(waves, name, time):
    return np.interp(time, waves["time"], waves[name]) > VDD / 2


def _code(waves, prefix, width, time):
    return sum(int(_level(waves, f"{prefix}{bit}", time)) << bit for bit in range(width))


def _rising_edges(time, voltage):
    above = voltage > VDD / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (VDD / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _edges_after(waves, start):
    edges = _rising_edges(waves["time"], waves["ck_ref4"])
    return edges[edges > start]


def _phase_at(time):
    current = PHASES[0]
    for phase in PHASES:
        if time >= phase[0]:
            current = phase
    return current


def _expected_codes(waves):
    """Expected DAC code after each ck_ref4 edge, from the stated behaviour."""
    edges = _edges_after(waves, RESET_RELEASE)
    release = 1
    injection = release + PARAMETERS["INJ_DELAY"]
    first_update = injection + 2
    code = PARAMETERS["PRESET_DAC"]
    step = PARAMETERS["ACQ_STEP"]
    last = None
    expected = []
    for index, edge in enumerate(edges):
        if index >= first_update:
            _, cross, polarity = _phase_at(edge)
            early = cross ^ polarity
            # the step halves at each change of decision, down to TRACK_STEP
            if last is not None and early != last and step > PARAMETERS["TRACK_STEP"]:
                step //= 2
            last = early
            code = max(code - step, 0) if early else min(code + step, 1023)
        expected.append((edge, code, _phase_at(edge)))
    return edges, expected, edges[injection], edges[first_update]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_presets_hold_during_reset(waves):
    _, _, _, first_update = _expected_codes(waves)
    times = np.arange(0.5e-9, first_update, 0.25e-9)
    assert all(_code(waves, "dac", 10, t) == PARAMETERS["PRESET_DAC"] for t in times)
    assert all(_code(waves, "band", 5, t) == PARAMETERS["PRESET_BAND"] for t in times)
    assert all(_code(waves, "dcc", 9, t) == PARAMETERS["PRESET_DCC"] for t in times)
    assert all(_level(waves, "ring_en", t) for t in times)


def test_static_outputs(waves):
    times = np.arange(0.5e-9, STOP, 0.25e-9)
    for name in ("dcc_chop", "lock", "lol", "cal_fail"):
        assert not any(_level(waves, name, t) for t in times), name
    assert all(_code(waves, "band", 5, t) == PARAMETERS["PRESET_BAND"] for t in times)
    assert all(_code(waves, "dcc", 9, t) == PARAMETERS["PRESET_DCC"] for t in times)
    assert all(_level(waves, "ring_en", t) for t in times)


def test_duty_trim_pins_hold_the_balanced_code(waves):
    times = np.arange(0.5e-9, STOP, 0.25e-9)
    assert all(_code(waves, "dcc_trim", 5, t) == 16 for t in times)


def test_injection_starts_after_delay(waves):
    _, _, injection_edge, _ = _expected_codes(waves)
    for name in ("inj_en", "bb_sel"):
        rises = _rising_edges(waves["time"], waves[name])
        assert len(rises) == 1, f"{name} rose {len(rises)} times"
        assert 0 < rises[0] - injection_edge < SETTLE, f"{name} rose at {rises[0] * 1e9:.3f} ns"


def test_tracking_follows_decisions(waves):
    edges, expected, _, _ = _expected_codes(waves)
    for (edge, code, _), next_edge in zip(expected, edges[1:]):
        settled = _code(waves, "dac", 10, edge + SETTLE)
        held = _code(waves, "dac", 10, next_edge - 0.05e-9)
        assert settled == code, f"dac {settled} at {(edge + SETTLE) * 1e9:.2f} ns, expected {code}"
        assert held == code, f"dac {held} before {next_edge * 1e9:.2f} ns, expected {code}"


def _phase_steps(waves, cross, polarity):
    _, expected, _, first_update = _expected_codes(waves)
    edges = [edge for edge, _, phase in expected
             if edge >= first_update and phase[1:] == (cross, polarity)]
    codes = [_code(waves, "dac", 10, edges[0] - 0.05e-9)]
    codes += [_code(waves, "dac", 10, edge + SETTLE) for edge in edges]
    return codes, np.diff(codes)


def test_early_steps_down_by_the_acquisition_step_and_saturates(waves):
    step = PARAMETERS["ACQ_STEP"]
    codes, steps = _phase_steps(waves, 1, 0)
    assert codes[0] == PARAMETERS["PRESET_DAC"]
    assert steps[0] == -step
    assert list(steps) == [max(code - step, 0) - code for code in codes[:-1]]
    assert codes[-2:] == [0, 0]


def test_first_change_of_decision_halves_the_step(waves):
    _, steps = _phase_steps(waves, 0, 0)
    assert all(steps == PARAMETERS["ACQ_STEP"] // 2)


def test_step_halves_again_and_stops_at_the_tracking_step(waves):
    _, steps = _phase_steps(waves, 0, 1)
    assert all(steps == -PARAMETERS["ACQ_STEP"] // 4)
    _, steps = _phase_steps(waves, 1, 1)
    assert PARAMETERS["ACQ_STEP"] // 8 < PARAMETERS["TRACK_STEP"]
    assert all(steps == PARAMETERS["TRACK_STEP"])


def test_code_settles_within_1ns(waves):
    _, expected, _, first_update = _expected_codes(waves)
    bits = [f"dac{bit}" for bit in range(10)]
    time = waves["time"]
    for edge, _, _ in expected:
        if edge < first_update:
            continue
        window = (time > edge - 0.05e-9) & (time < edge + PERIOD - 0.1e-9)
        for name in bits:
            voltage = waves[name][window]
            moved = np.nonzero(np.abs(np.diff(voltage)) > 1e-6)[0]
            if moved.size:
                last = time[window][moved[-1] + 1]
                assert last - edge < SETTLE, f"{name} still moving {(last - edge) * 1e9:.3f} ns after edge"


def test_outputs_swap_after_two_polarity_decisions(waves):
    edges = _edges_after(waves, RESET_RELEASE)
    flip = PHASES[2][0]
    after = edges[edges > flip]
    assert not _level(waves, "out_swap", flip - 0.1e-9)
    # one bb_polarity of 1 is not enough, the second one swaps
    assert not _level(waves, "out_swap", after[0] + 0.5e-9)
    assert _level(waves, "out_swap", after[1] + 0.5e-9)
    assert _level(waves, "out_swap", STOP - 0.5e-9)


# ----------------------------------------------------------------------------
# Runs started in lock
# ----------------------------------------------------------------------------

def test_started_in_lock_injects_at_reset_release(waves_locked):
    for name in ("inj_en", "bb_sel"):
        rises = _rising_edges(waves_locked["time"], waves_locked[name])
        assert len(rises) == 1, f"{name} rose {len(rises)} times"
        assert 0 <= rises[0] - RESET_RELEASE < SETTLE, f"{name} rose at {rises[0] * 1e9:.3f} ns"


def test_started_in_lock_presets_the_swap(waves_locked):
    edges = _edges_after(waves_locked, RESET_RELEASE)
    assert _level(waves_locked, "out_swap", RESET_RELEASE + SETTLE)
    assert _level(waves_locked, "out_swap", edges[0] + SETTLE)


def test_started_in_lock_tracks_after_two_agreeing_decisions(waves_locked):
    edges = _edges_after(waves_locked, RESET_RELEASE)
    preset = PARAMETERS["PRESET_DAC"]
    step = PARAMETERS["ACQ_STEP"]
    # armed at the first edge; with DAC_WAIT of 2 the first decision (early) waits for a
    # second one, and a run of agreeing decisions then moves the code at every edge
    assert _code(waves_locked, "dac", 10, edges[0] + SETTLE) == preset
    assert _code(waves_locked, "dac", 10, edges[1] + SETTLE) == preset
    assert _code(waves_locked, "dac", 10, edges[2] + SETTLE) == preset - step
    assert _code(waves_locked, "dac", 10, edges[3] + SETTLE) == max(preset - 2 * step, 0)


def test_started_in_lock_waits_after_a_change_of_decision(waves_locked):
    # from 80 ns the decisions turn late: the first late one only halves the step
    edges = _edges_after(waves_locked, 80e-9)
    before = _code(waves_locked, "dac", 10, edges[0] - SETTLE)
    assert _code(waves_locked, "dac", 10, edges[0] + SETTLE) == before
    assert _code(waves_locked, "dac", 10, edges[1] + SETTLE) == before + PARAMETERS["ACQ_STEP"] // 2
