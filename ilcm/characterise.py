# ----------------------------------------------------------------------------
# characterise.py   Transistor runs that fill the model's parameters
# ----------------------------------------------------------------------------

import dataclasses
import importlib.util
import math
import re
import sys
import threading
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ilcm import injection, measure, price, spice, tuning
from ilcm.dcc_search import find_code

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PARTS = ("tuning", "curve", "latency", "duty", "bias")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# tuning points
END_BANDS      = (0, 31)     # DAC ends measured beside the band line of bands 14 and 28
LINE_POINTS    = ((14, 512), (28, 512))
LAW_MISS       = 0.01        # largest miss of the fitted law at a measured point
CURVE_HZ       = 1.0e9       # input of the curve runs, the middle of the input range
CURVE_PHASES   = 8           # single-pulse runs over half a ring cycle, as the injection bench takes
DCC_MID        = 256         # corrector code where no search runs
VTOP_SHARE     = 0.58        # running vtop as a share of vdd where no tuning runs

# DAC latency
LATENCY_STEP   = 32          # codes of the step, across a carry
LATENCY_AT_S   = 0.6e-9      # step time, two ring periods and more after the start
LATENCY_AFTER  = 4.0e-9      # run time after the step
LATENCY_SHARE  = 0.1         # vtop within this share of its change
STROBE_S       = 1 / 1.2e9 * 4   # shortest ck_ref4 period

# ring DAC bias after ring_en rises
BIAS_ON_S      = 0.1e-9
BIAS_STOP_S    = 80e-9
BIAS_LONGER    = 2           # a run still moving at its end is run again this much longer
BIAS_STEP_S    = 20e-12
BIAS_TAIL_S    = 5e-9        # the final current is the mean over the last BIAS_TAIL_S
BIAS_SHARE     = 1e-3        # settled when the current stays within this share
BIAS_CODE      = 512

# duty corrector
DUTY_HZ        = 1.0e9
DUTY_SPAN      = 32          # least code distance of the duty slope


class CharacteriseError(spice.SpiceError):
    pass


class StillMoving(CharacteriseError):
    pass


def load_bench(name):
    """A bench script as a module, for its deck builders and runs; main() is not called.

    The bench folder goes last on the path, because benches/model.py would hide the
    model package ahead of it.
    """
    if str(BENCHES) not in sys.path:
        sys.path.append(str(BENCHES))
    module_name = f"{name}_bench"
    if module_name in sys.modules:
        return sys.modules[module_name]
    spec = importlib.util.spec_from_file_location(module_name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[module_name] = module
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Band law
# ----------------------------------------------------------------------------
# f = (1 + g x) / p with x = dac / DAC_TOP. The DAC-0 period p is solved at every
# measured band and joined between them by a monotone cubic in log p, and the DAC
# span g is a line in the band. Multiplied out, every point is linear in the periods
# and the two span terms, so the points fix them by least squares.


@dataclasses.dataclass(frozen=True)
class BandLaw:
    bands:   tuple     # measured bands, rising
    periods: tuple     # DAC-0 period at each measured band (s)
    span:    tuple     # g at band 0 and its change over the whole bank

    def period(self, band):
        band = np.asarray(band, dtype=float)
        return np.exp(PchipInterpolator(self.bands, np.log(self.periods))(band))

    def dac_span(self, band):
        return self.span[0] + self.span[1] * np.asarray(band, dtype=float) / (tuning.BANDS - 1)


def fit_band_law(points):
    """BandLaw from [(band, dac, Hz), ...]; bands 0 and 31 must be among them."""
    try:
        rows = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise CharacteriseError("tuning points must be (band, dac, Hz) numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 4:
        raise CharacteriseError("the band law needs four or more (band, dac, Hz) points")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] <= 0):
        raise CharacteriseError(f"a tuning point has no usable frequency: {rows.tolist()}")
    band, dac, f = rows.T
    if np.any((band < 0) | (band > tuning.BANDS - 1) | (dac < 0) | (dac > tuning.DAC_TOP)):
        raise CharacteriseError("a tuning point lies outside the bands and codes")
    if np.any(band != np.round(band)) or np.any(dac != np.round(dac)):
        raise CharacteriseError("a tuning point's band or code is not a whole number")
    bands = np.unique(band)
    if bands[0] != 0 or bands[-1] != tuning.BANDS - 1 or len(bands) < 3:
        raise CharacteriseError("the band law needs bands 0 and 31 and one band between at least")

    # periods and span terms
    scale = f.mean()
    x = dac / tuning.DAC_TOP
    matrix = np.zeros((len(rows), len(bands) + 2))
    matrix[np.arange(len(rows)), np.searchsorted(bands, band)] = f / scale
    matrix[:, -2] = -x
    matrix[:, -1] = -x * band / (tuning.BANDS - 1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.ones(len(rows)), rcond=None)
    if rank < matrix.shape[1]:
        raise CharacteriseError("the tuning points do not fix the band law")
    periods = solution[:-2] / scale
    law = BandLaw(tuple(int(b) for b in bands), tuple(periods.tolist()), tuple(solution[-2:].tolist()))

    # rising in band and code
    if np.any(periods <= 0) or np.any(np.diff(periods) >= 0):
        raise CharacteriseError("the ring's period does not fall with the band at DAC 0")
    if not (law.dac_span(0) > 0 and law.dac_span(tuning.BANDS - 1) > 0):
        raise CharacteriseError("the ring's frequency does not rise with the DAC code")
    return law


def band_law(fit, band, dac):
    """Free-running ring frequency (Hz) of the tuning deck at band and DAC code."""
    return (1 + fit.dac_span(band) * np.asarray(dac, dtype=float) / tuning.DAC_TOP) / fit.period(band)


def law_misses(fit, points):
    """Relative miss of the law at each measured point."""
    rows = np.asarray(points, dtype=float)
    return band_law(fit, rows[:, 0], rows[:, 1]) / rows[:, 2] - 1


def band_steps(fit, dac=tuning.DAC_TOP // 2 + 1):
    """Frequency ratio less one from each band to the band above, at one DAC code."""
    bands = np.arange(tuning.BANDS - 1)
    return (band_law(fit, bands + 1, dac) / band_law(fit, bands, dac) - 1).tolist()


def bowed(low, high, bow, dac):
    """The model's law inside a band: its ends joined by a line bowed by bow x (1 - x) of the span."""
    x = np.asarray(dac, dtype=float) / tuning.DAC_TOP
    return low + (high - low) * (x + bow * x * (1 - x))


def model_band_fields(points, fit):
    """The model's band fields from the measured points and the fitted law.

    Every band's ends come from the law, except where an end was measured, which is
    kept. The bow is the least-squares fit of the points inside the DAC range to their
    bands' lines, and band_step is the law's step at DAC mid-scale.
    """
    bands = np.arange(tuning.BANDS)
    low = band_law(fit, bands, 0).tolist()
    high = band_law(fit, bands, tuning.DAC_TOP).tolist()
    for band, dac, f in points:
        if dac == 0:
            low[int(band)] = float(f)
        elif dac == tuning.DAC_TOP:
            high[int(band)] = float(f)
    if any(not 0 < l < h for l, h in zip(low, high)):
        raise CharacteriseError("a band's top end is not above its bottom end")
    weights, residuals = [], []
    for band, dac, f in points:
        if 0 < dac < tuning.DAC_TOP:
            x = dac / tuning.DAC_TOP
            span = high[int(band)] - low[int(band)]
            weights.append(span * x * (1 - x))
            residuals.append(f - low[int(band)] - span * x)
    bow = float(np.dot(weights, residuals) / np.dot(weights, weights)) if weights else 0.0
    middle = tuning.DAC_TOP // 2 + 1
    step = [float(bowed(low[b + 1], high[b + 1], bow, middle) / bowed(low[b], high[b], bow, middle) - 1)
            for b in range(tuning.BANDS - 1)]
    return {"band_low_hz": low, "band_high_hz": high, "dac_bow": bow, "band_step": step}


def known_band_fields(low, high, bow, points):
    """The model's band fields with every band that points hold at both DAC ends put in.

    low, high and bow are the fields to start from. A band run at DAC 0 and 1023 takes
    those two ends, the bow is refit over the codes run inside such bands (the start's
    bow where none is), and band_step is the law's step at DAC mid-scale. Returns {}
    where no band was run at both ends.
    """
    rows = [(int(b), int(d), float(f)) for b, d, f in points]
    ends = {}
    for band, dac, f in rows:
        if not (math.isfinite(f) and f > 0):
            raise CharacteriseError(f"tuning point ({band}, {dac}) has no usable frequency")
        if dac in (0, tuning.DAC_TOP):
            ends.setdefault(band, {})[dac] = f
    bands = sorted(band for band, known in ends.items() if len(known) == 2)
    if not bands:
        return {}
    low, high = [float(v) for v in low], [float(v) for v in high]
    for band in bands:
        low[band], high[band] = ends[band][0], ends[band][tuning.DAC_TOP]
    if any(not 0 < l < h for l, h in zip(low, high)):
        raise CharacteriseError("a band's top end is not above its bottom end")

    # bow over the codes inside the measured bands
    weights, residuals = [], []
    for band, dac, f in rows:
        if band in bands and 0 < dac < tuning.DAC_TOP:
            x = dac / tuning.DAC_TOP
            span = high[band] - low[band]
            weights.append(span * x * (1 - x))
            residuals.append(f - low[band] - span * x)
    bow = float(np.dot(weights, residuals) / np.dot(weights, weights)) if weights else float(bow)
    middle = tuning.DAC_TOP // 2 + 1
    step = [float(bowed(low[b + 1], high[b + 1], bow, middle) / bowed(low[b], high[b], bow, middle) - 1)
            for b in range(tuning.BANDS - 1)]
    return {"band_low_hz": low, "band_high_hz": high, "dac_bow": bow, "band_step": step,
            "band_points": [[b, d, f] for b, d, f in sorted(rows) if b in bands]}


# ----------------------------------------------------------------------------
# Phase-response curve
# ----------------------------------------------------------------------------

def curve_extremes(lead, correction):
    """(largest, least) correction of the curve with the leads where they lie, ring cycles."""
    lead = np.asarray(lead, dtype=float)
    correction = np.asarray(correction, dtype=float)
    if lead.shape != correction.shape or lead.size < 3:
        raise CharacteriseError("a curve needs three or more points of equal length arrays")
    if not np.all(np.isfinite(correction)):
        raise CharacteriseError("the curve holds NaN or infinity")
    most, least = int(np.argmax(correction)), int(np.argmin(correction))
    if not correction[most] > 0 > correction[least]:
        raise CharacteriseError(f"the curve does not change sign ({correction.min():+.4f} to "
                                f"{correction.max():+.4f} cycles)")
    return (float(correction[most]), float(lead[most])), (float(correction[least]), float(lead[least]))


def falling_zero(runs, count):
    """k of the curve run after which the correction falls through zero, the runs taken in delay order.

    The run after the last is the first one, half a ring cycle on.
    """
    corrections = dict((int(k), correction) for k, _, _, correction in runs)
    if sorted(corrections) != list(range(count)):
        raise CharacteriseError(f"curve runs {sorted(corrections)} are not runs 0 to {count - 1}")
    for k in range(count):
        if corrections[k] > 0 >= corrections[(k + 1) % count]:
            return k
    raise CharacteriseError("the curve's correction never falls through zero")


def denser_curve(corner, bench, tuned, count, extra, log):
    """extra more single-pulse runs evenly between the two curve runs that the falling zero lies between."""
    k = falling_zero(tuned.runs, count)
    rows = list(tuned.runs)
    for j in range(1, extra + 1):
        position, delay, lead, correction, _ = bench.phase_run(corner, tuned, k + j / (extra + 1), count)
        log(f"curve run {position:.2f}: input delay {delay * 1e12:7.2f} ps, lead {lead:+.4f} cycles, "
            f"correction {correction:+.4f} cycles")
        rows.append((position, delay, lead, correction))
    tuned.runs = rows
    tuned.curve = injection.curve([row[2:4] for row in rows])


# ----------------------------------------------------------------------------
# DAC latency
# ----------------------------------------------------------------------------

def cycle_means(time, value, edges):
    """Mean of value over each period between successive edges, and the period centres."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise CharacteriseError(f"{edges.size} ring edges, too few for period means")
    means, centres = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 4:
            raise CharacteriseError("a ring period holds fewer than four time points")
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        centres.append((start + stop) / 2)
    return np.array(means), np.array(centres)


def settling_after(times, values, t_step, tail=3, share=LATENCY_SHARE, floor=None):
    """Time from t_step until values stay within share of their change, the last tail values being final.

    The time is that of the first value after the step from which every value stays
    within, so values already within from the first one after the step give the time to
    that one: the settling is known to that resolution, and not to be zero. A change
    below floor cannot be read and raises, as does a run that is still moving at its end.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[times < t_step]
    after = times >= t_step
    if before.size < 1 or np.count_nonzero(after) < tail + 2:
        raise CharacteriseError("too few values either side of the step")
    final = values[-tail:].mean()
    change = final - before[-1]
    if floor is not None and abs(change) < floor:
        raise CharacteriseError(f"the step moved the value by {change:.3g}, below {floor:.3g}")
    off = np.abs(values - final) > share * abs(change)
    if np.any(off[-tail:]):
        raise CharacteriseError("the value is still moving at the end of the run")
    late = np.flatnonzero(off & after)
    first = np.flatnonzero(after)[0] if late.size == 0 else late[-1] + 1
    return float(times[first] - t_step)


def latency_decisions(settling, strobe=STROBE_S):
    """Decisions until a code change has settled, as the carry bench counts them."""
    return int(load_bench("carry").latency(settling, strobe))


def latency_deck(corner, point, after, data):
    """The tuning deck from the running state of point, stepped to code after at LATENCY_AT_S."""
    carry = load_bench("carry")
    f_step = point.ghz * 1e9 * 1.1
    stop = LATENCY_AT_S + LATENCY_AFTER
    text = tuning.ring_deck(corner, point.band, point.dac, start=point.snapshot, settle=0.0, f_step=f_step,
                            stop=stop)
    text = re.sub(r"(?m)^Vdac\d .*\n", "", text)
    text = re.sub(r"(?m)^\.meas .*\n", "", text)
    text = text.replace(".end\n", carry.code_sources(point.dac, after, LATENCY_AT_S))
    text += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
             f"wrdata {data} v(xcore.xring.vtop) v(xcore.s0p) v(xcore.s0n)\n.endc\n.end\n")
    return text


def dac_latency(corner, folder, point, log):
    """DAC latency in decisions from a step of LATENCY_STEP codes away from point, and its settling (s)."""
    after = point.dac + LATENCY_STEP if point.dac + LATENCY_STEP <= tuning.DAC_TOP else point.dac - LATENCY_STEP
    deck = latency_deck(corner, point, after, "latency.txt")
    log(priced("latency", deck, folder))
    spice.run(deck, folder, "latency")
    settling = read_latency(Path(folder) / "latency.txt", LATENCY_AT_S, LATENCY_AT_S + LATENCY_AFTER)
    return settling, latency_decisions(settling)


def read_latency(path, t_step, stop):
    """Settling (s) of vtop's period means after the code step, from the latency run's waveforms."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    for name in ("v(xcore.xring.vtop)", "v(xcore.s0p)", "v(xcore.s0n)"):
        if name not in wave:
            raise CharacteriseError(f"{path}: no {name}")
    if t[-1] < 0.999 * stop:
        raise CharacteriseError(f"{path}: the run ended at {t[-1] * 1e9:.3f} ns")
    edges = measure.crossings(t, wave["v(xcore.s0p)"] - wave["v(xcore.s0n)"], 0.0, "rise")
    means, centres = cycle_means(t, wave["v(xcore.xring.vtop)"], edges)
    return settling_after(centres, means, t_step, floor=1e-4)


# ----------------------------------------------------------------------------
# Ring DAC bias after ring_en rises
# ----------------------------------------------------------------------------

def bias_deck(corner, vtop, data, stop=BIAS_STOP_S):
    """ring_dac alone with vtop held at its running level, ring_en rising at BIAS_ON_S."""
    cell = load_bench("dac_mismatch").dac_cell(corner.netlist.read_text())
    lines = [f"* ring DAC bias settling at vtop {vtop:.4f} V", f'.include "{corner.header}"', cell,
             "Vdd vdd 0 {vdd}", f"Vtop vtop 0 {vtop:.5f}",
             f"Ven ring_en 0 PWL(0 0 {BIAS_ON_S:.4e} 0 {BIAS_ON_S + 10e-12:.4e} {{vdd}})"]
    lines += [f"Vdac{k} dac{k} 0 {{vdd*{(BIAS_CODE >> k) & 1}}}" for k in range(10)]
    lines += ["Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd 0 ring_dac",
              ".options method=trap rshunt=1e10",
              f".tran {BIAS_STEP_S:.3e} {stop:.4e} 0 {BIAS_STEP_S:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata {data} i(vtop)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_settling(time, current, t_on, tail=BIAS_TAIL_S, share=BIAS_SHARE):
    """Time from t_on until the current stays within share of its mean over the last tail seconds."""
    time, off, final = current_error(time, current, t_on, tail, share)
    late = np.flatnonzero((off > share) & (time >= t_on))
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - t_on)


def current_tau(time, current, t_on, tail=BIAS_TAIL_S):
    """Time constant (s) of the current's approach to its final value, between 10% and 1% from it."""
    time, off, _ = current_error(time, current, t_on, tail, BIAS_SHARE)
    times = []
    for share in (0.1, 0.01):
        late = np.flatnonzero((off > share) & (time >= t_on))
        if late.size == 0:
            raise CharacteriseError(f"the current is within {share:.0%} of its final value from the start")
        times.append(time[late[-1] + 1])
    return float((times[1] - times[0]) / np.log(10))


def current_error(time, current, t_on, tail, share):
    """Times, the current's relative distance from its final value, and that value."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    last = time >= time[-1] - tail
    if np.count_nonzero(last) < 3 or time[-1] - tail <= t_on:
        raise CharacteriseError("the run is too short for its final current")
    final = current[last].mean()
    if not final > 0:
        raise CharacteriseError("no DAC current at the end of the run")
    if np.ptp(current[last]) > share * final:
        raise StillMoving(f"the DAC current still moves {np.ptp(current[last]) / final * 100:.3f}% "
                                f"over the last {tail * 1e9:.1f} ns")
    return time, np.abs(current - final) / final, final


def bias_settling(corner, folder, vtop, log):
    """Settling and time constant of the DAC current; a run whose current still moves is run once longer.

    At ss with doubled wires the current takes about 80 ns to settle, the length of the
    first run.
    """
    for stop in (BIAS_STOP_S, BIAS_LONGER * BIAS_STOP_S):
        name = "bias" if stop == BIAS_STOP_S else "bias_longer"
        deck = bias_deck(corner, vtop, f"{name}.txt", stop)
        log(priced(name, deck, folder))
        spice.run(deck, folder, name)
        try:
            return read_bias(Path(folder) / f"{name}.txt", BIAS_ON_S, stop)
        except StillMoving as error:
            if stop != BIAS_STOP_S:
                raise
            log(f"{error}; run again to {BIAS_LONGER * stop * 1e9:.0f} ns")


def read_bias(path, t_on, stop):
    """Settling (s) of the DAC current after ring_en rises, from the bias run's waveforms."""
    wave = measure.read_wrdata(path)
    if "i(vtop)" not in wave:
        raise CharacteriseError(f"{path}: no i(vtop)")
    if wave["time"][-1] < 0.999 * stop:
        raise CharacteriseError(f"{path}: the run ended at {wave['time'][-1] * 1e9:.2f} ns")
    return (current_settling(wave["time"], wave["i(vtop)"], t_on),
            current_tau(wave["time"], wave["i(vtop)"], t_on))


# ----------------------------------------------------------------------------
# Duty corrector
# ----------------------------------------------------------------------------

def duty_step(runs, code, span=DUTY_SPAN):
    """Duty gained per dcc_code LSB near code, from the search's {code: duty}.

    Neighbouring codes differ by about a hundredth of a picosecond of duty, so the slope
    is taken between the nearest codes at least span below and above code, or the ends
    of the search where there are none.
    """
    if len(runs) < 2:
        raise CharacteriseError("the corrector search gave fewer than two codes")
    codes = sorted(runs)
    below = [c for c in codes if c <= code - span] or codes[:1]
    above = [c for c in codes if c >= code + span] or codes[-1:]
    low, high = below[-1], above[0]
    if high <= low:
        raise CharacteriseError(f"no two codes either side of {code} in {codes}")
    step = (runs[high] - runs[low]) / (high - low)
    if not step > 0:
        raise CharacteriseError(f"ck duty does not rise with the code: {runs}")
    return float(step)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def priced(name, deck, folder):
    count, points, minutes = price.cpu_minutes(deck, folder)
    return f"{name}: {count} transistors, {points:.0f} time points, priced at {minutes:.2f} CPU minutes"


def include_path(lines, what):
    """The file that a deck's header or netlist lines include, or a file written from the lines."""
    lines = [line for line in lines if line.strip()]
    found = [re.match(r"""\s*\.include\s+["']?([^"'\s]+)""", line, re.IGNORECASE) for line in lines]
    if len(lines) == 1 and found[0]:
        return Path(found[0][1])
    raise CharacteriseError(f"the {what} lines must be one .include line, not {len(lines)} lines")


def law_points(corner, table, log):
    """The DAC ends of bands 0 and 31, each guessed from the band line and the nominal DAC gain."""
    bench = load_bench("injection")

    def chain(band):
        own = []
        for code in (tuning.DAC_TOP, 0):
            guess = bench.line_hz(table, band) * (1 + bench.DAC_GAIN * (code - bench.LINE_CODE))
            bench.settled(corner, table, band, code, guess / 1e9, own)

    return [lambda band=band: chain(band) for band in END_BANDS]


def parallel(tasks):
    """Tasks side by side; spice.run holds the bench to two ngspice processes. The first failure stops the rest."""
    errors = []

    def run(task):
        try:
            task()
        except Exception as error:
            errors.append(error)
            spice.stop_runs()

    threads = [threading.Thread(target=run, args=(task,)) for task in tasks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]


def characterise(header_lines, netlist_lines, corner, workdir, parts=PARTS, f_in_hz=CURVE_HZ, log=print,
                 run="this run", known=None, dense=0):
    """Params of the model at the corner, measured on transistors through the corner's header and netlist.

    corner is the spice.Corner that the bench runs at. Fields that no run here gives keep
    the typed values of the corner, and so does a field whose part is left out of parts.
    known maps (band, dac) to tuning points that the calling bench has already run, and
    dense adds that many curve runs around the curve's unstable zero.
    """
    from model.params import Params

    measured = measurements(header_lines, netlist_lines, corner, workdir, parts, f_in_hz, log, run, known, dense)
    return to_params(Params, corner.name, measured)


def measurements(header_lines, netlist_lines, corner, workdir, parts=PARTS, f_in_hz=CURVE_HZ, log=print,
                 run="this run", known=None, dense=0):
    """{Params field: value} of every field that the chosen parts measure, with their sources.

    run names the bench run for the sources, for example "model bench at tt".
    """
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise CharacteriseError(f"no characterisation part {', '.join(sorted(unknown))}")
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    corner = dataclasses.replace(corner, header=include_path(header_lines, "header"),
                                 netlist=include_path(netlist_lines, "netlist"), folder=folder)
    bench = load_bench("injection")
    table = bench.Table(folder / "tuning")
    table.points.update(known or {})
    measured, results, sources = {"vdd": corner.vdd}, {}, {}
    where = f"characterisation in the {run} (schematic)"

    def note(text):
        log(f"# characterise {corner.name}: {text}", flush=True)

    def duty():
        search = find_code(0.5, DUTY_HZ / 1e9, header_lines, netlist_lines, folder / "dcc", vdd=corner.vdd)
        results["duty"] = search

    # band line and corrector code
    tuned_parts = {"tuning", "curve", "latency"} & set(parts)
    first = []
    if tuned_parts and not all(key in table.points for key in LINE_POINTS):
        first.append(lambda: bench.band_line(corner, table))
    if {"duty", "curve"} & set(parts):
        first.append(duty)
    parallel(first)
    dcc = DCC_MID
    if "duty" in results:
        search = results["duty"]
        dcc = search.code
        step = duty_step(search.runs, search.code)
        measured["dcc_step_s"] = step / DUTY_HZ
        measured["dcc_centre_code"] = float(search.code - (search.duty - 0.5) / step)
        sources["dcc_step_s"] = sources["dcc_centre_code"] = (
            f"{where}: corrector search with a 50% input at {DUTY_HZ / 1e9:.1f} GHz, ck duty over codes "
            f"{min(search.runs)} to {max(search.runs)}")
        note(f"dcc code {dcc} for a 50% input at {DUTY_HZ / 1e9:.1f} GHz, ck duty {search.duty * 100:.3f}%, "
             f"{step * 100:.4f}% a code, centre {measured['dcc_centre_code']:.1f}")

    # four times the curve's input, and the ends of the bank
    tuned = None
    if tuned_parts:
        case = bench.Case(f"f{f_in_hz / 1e9:.2f}".replace(".", "p"), f_in_hz)
        tuned = bench.Tuned(case, table, bench.band_guess(table, 4 * f_in_hz), dcc=dcc)
        second = [lambda: bench.four_times(corner, tuned)]
        if "tuning" in parts:
            second += law_points(corner, table, note)
        parallel(second)
    if "tuning" in parts:
        rows = [(p.band, p.dac, p.ghz * 1e9) for p in table.points.values()]
        fit = fit_band_law(rows)
        misses = law_misses(fit, rows)
        note("band law, DAC-0 periods {}, DAC span {:.5f} at band 0 and {:.5f} at band 31; misses {}".format(
             " ".join(f"b{b:.0f} {p * 1e12:.3f} ps" for b, p in zip(fit.bands, fit.periods)),
             float(fit.dac_span(0)), float(fit.dac_span(tuning.BANDS - 1)),
             " ".join(f"b{b:.0f}/d{d:.0f} {m * 100:+.3f}%" for (b, d, _), m in sorted(zip(rows, misses)))))
        if np.max(np.abs(misses)) > LAW_MISS:
            raise CharacteriseError(f"the band law misses a tuning point by {np.max(np.abs(misses)) * 100:.2f}%, "
                                    f"more than {LAW_MISS * 100:.1f}%")
        measured["band_points"] = [[int(b), int(d), float(f)] for b, d, f in sorted(rows)]
        measured.update(model_band_fields(measured["band_points"], fit))
        listed = ", ".join(f"({b}, {d})" for b, d, _ in measured["band_points"])
        sources["band_points"] = f"{where}: tuning deck at (band, dac) {listed}"
        sources["band_low_hz"] = sources["band_high_hz"] = (
            f"{where}: measured at bands {', '.join(str(b) for b in END_BANDS)}, the others from the law "
            "f = (1 + g dac / 1023) / p fitted to band_points, the DAC-0 period p a monotone cubic in log p "
            "through the measured bands and the span g a line in the band")
        sources["dac_bow"] = f"{where}: least-squares fit of the points inside the DAC range"
        sources["band_step"] = f"{where}: band law at DAC 512"

    # The typed band ends come from hand runs of an earlier ring, so a band that the
    # calling bench ran at both DAC ends takes its own ends and bow. The typed ends put
    # the model's ring 3% slow of the transistor ring at the loop bench's codes.
    if known and "tuning" not in parts:
        from model.params import Params
        typed = Params.typed(corner.name.split("_")[0])
        fields = known_band_fields(typed.band_low_hz, typed.band_high_hz, typed.dac_bow,
                                   [(p.band, p.dac, p.ghz * 1e9) for p in known.values()])
        if fields:
            measured.update(fields)
            listed = ", ".join(f"({b}, {d})" for b, d, _ in fields["band_points"])
            sources["band_points"] = f"{where}: tuning deck of the calling bench at (band, dac) {listed}"
            sources["band_low_hz"] = sources["band_high_hz"] = (
                f"{where}: the calling bench's tuning deck at both DAC ends of band(s) "
                f"{', '.join(sorted({str(b) for b, _, _ in fields['band_points']}))}; the other bands typed")
            sources["dac_bow"] = f"{where}: least-squares fit of the codes run inside those bands"
            sources["band_step"] = f"{where}: band law at DAC 512"

    # the curve beside the latency and bias runs
    def curve():
        bench.phase_curve(corner, [tuned], CURVE_PHASES, 1)
        if dense:
            denser_curve(corner, bench, tuned, CURVE_PHASES, dense, note)
        results["curve"] = bench.curve_figures(tuned)

    def latency():
        results["latency"] = dac_latency(corner, folder / "latency", tuned.point, note)

    def bias():
        vtop = tuned.point.vtop if tuned is not None else VTOP_SHARE * corner.vdd
        results["bias"] = bias_settling(corner, folder / "bias", vtop, note)

    chosen = {"latency": latency, "bias": bias}
    third = [curve] if "curve" in parts else []
    third.append(lambda: [chosen[name]() for name in ("latency", "bias") if name in parts])
    parallel(third)

    if "curve" in results:
        lead, correction = tuned.curve
        (most, most_at), (least, least_at) = curve_extremes(lead, correction)
        slow, fast = results["curve"]
        measured["prc_phase"] = [float(x) for x in lead]
        measured["prc_shift"] = [float(y) for y in correction]
        measured["prc_f_in_hz"] = f_in_hz
        # one curve is measured, so the model must not blend it with a typed second one
        measured["prc_high"] = None
        measured["zero_correction_pct"] = float(tuned.tuning_axis(0.0) * 100)
        measured["lock_range_pct"] = float((fast - slow) * 100)
        curve_runs = f"{where}: {CURVE_PHASES} single-pulse runs of the whole top at {f_in_hz / 1e9:.2f} GHz input"
        if dense:
            curve_runs += f", and {dense} more between the two that the unstable zero lies between"
        for name in ("prc_phase", "prc_shift", "prc_f_in_hz", "prc_high", "zero_correction_pct"):
            sources[name] = curve_runs
        sources["lock_range_pct"] = f"{curve_runs}, per-pulse map with one pulse in eight skipped"
        note(f"curve at {f_in_hz / 1e9:.2f} GHz: {most:+.4f} cycles at lead {most_at:+.3f}, {least:+.4f} at "
             f"{least_at:+.3f}; lock range {slow * 100:+.3f}% to {fast * 100:+.3f}%; zero correction "
             f"{measured['zero_correction_pct']:+.3f}% on the tuning deck's count")
    if "latency" in results:
        settling, decisions = results["latency"]
        measured["dac_latency"] = decisions
        measured["dac_settle_s"] = settling / np.log(1 / LATENCY_SHARE)
        sources["dac_latency"] = sources["dac_settle_s"] = (
            f"{where}: tuning deck stepped {LATENCY_STEP} codes from ({tuned.point.band}, {tuned.point.dac}), "
            f"vtop within {LATENCY_SHARE:.0%} of its change in {settling * 1e9:.2f} ns, taken as "
            f"{np.log(1 / LATENCY_SHARE):.1f} time constants")
        note(f"DAC step of {LATENCY_STEP} codes settled to {LATENCY_SHARE:.0%} in {settling * 1e9:.2f} ns, "
             f"{decisions} decision(s) at a {STROBE_S * 1e9:.2f} ns strobe period")
    if "bias" in results:
        settled, tau = results["bias"]
        measured["ring_bias_settle_s"] = tau
        sources["ring_bias_settle_s"] = (
            f"{where}: ring_dac alone at the running vtop, current from 10% to 1% of its final value "
            f"in {tau * np.log(10) * 1e9:.2f} ns, within {BIAS_SHARE:.1%} {settled * 1e9:.1f} ns after ring_en rises")
        note(f"ring DAC current within {BIAS_SHARE:.1%} {settled * 1e9:.2f} ns after ring_en rises, "
             f"time constant {tau * 1e9:.2f} ns")
    measured["sources"] = sources
    return measured


def to_params(params_class, corner_name, measured):
    """The corner's typed Params with the measured fields put in; a measured field it lacks raises."""
    typed = params_class.typed(corner_name.split("_")[0])
    names = {field.name for field in dataclasses.fields(params_class)}
    missing = sorted(set(measured) - names)
    if missing:
        raise CharacteriseError(f"Params has no field {', '.join(missing)}")
    measured = dict(measured)
    if "sources" in measured and isinstance(getattr(typed, "sources", None), dict):
        measured["sources"] = dict(typed.sources, **measured["sources"])
    return dataclasses.replace(typed, corner=corner_name, **measured)
