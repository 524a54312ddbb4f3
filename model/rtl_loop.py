# ----------------------------------------------------------------------------
# rtl_loop.py   ilcm_logic under cocotb with the model as its analog
# ----------------------------------------------------------------------------

import heapq
import json
import math
import os

import cocotb
from cocotb.triggers import Timer

from model.analog import Analog
from model.params import Params

CODES = ("band", "dac", "dcc_code", "dcc_chop", "dcc_trim", "bb_trim",
         "inj_en", "ring_en", "bb_sel", "out_swap")
FLAGS = ("lock", "lol", "cal_fail")
COUNT_WINDOW = 2             # count_state while a count window is open
READ_DELAY_PS = 1            # outputs are read this long after the ck_ref4 edge
RESET_S = 20e-9              # rst_n held low from the start of a scenario
TRACE = ("t_s", "f_in_hz", "f_free_hz", "phase_error_s", "slips", "lock", "lol", "cal_fail",
         "inj_en", "band", "dac", "dcc_code", "dcc_chop", "dcc_trim", "bb_trim", "out_swap")


class ScenarioError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Scenario
# ----------------------------------------------------------------------------

def check_scenario(scenario):
    """Raise on a scenario that lacks a field or holds an unknown one."""
    required = {"name", "f_in_hz", "stop_s"}
    optional = {"duty", "ring_phase", "seed", "events", "count_error", "writes", "duty_table"}
    missing = required - set(scenario)
    unknown = set(scenario) - required - optional
    if missing or unknown:
        raise ScenarioError(f"scenario {scenario.get('name')!r}: missing {sorted(missing)}, "
                            f"unknown {sorted(unknown)}")
    if not scenario["stop_s"] > RESET_S:
        raise ScenarioError(f"scenario {scenario['name']!r} stops before its reset ends")
    if scenario.get("count_error", 0) not in (-1, 0, 1):
        raise ScenarioError("count_error is -1, 0 or 1")
    for write in scenario.get("writes", []):
        if set(write) != {"address", "data"} or not 0 <= write["address"] <= 15 or not 0 <= write["data"] <= 255:
            raise ScenarioError(f"scenario {scenario['name']!r}: register write {write} not understood")
    kinds = {"phase_step_s", "ramp_pct_per_us", "rst_n", "f_in_hz", "duty"}
    for event in scenario.get("events", []):
        keys = set(event) - {"t_s", "until_hz", "on_injection"}
        if len(keys) != 1 or not keys <= kinds:
            raise ScenarioError(f"scenario {scenario['name']!r}: event {event} not understood")
        if ("t_s" in event) == bool(event.get("on_injection")):
            raise ScenarioError(f"event {event} needs either t_s or on_injection")
        if "ramp_pct_per_us" in event and "until_hz" not in event:
            raise ScenarioError(f"ramp {event} needs until_hz")


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summarise(trace, release_s):
    """Figures of one run from its per-edge trace."""
    times = trace["t_s"]
    lock = trace["lock"]
    inj = trace["inj_en"]
    lock_rises = [times[k] for k in range(1, len(times)) if lock[k] and not lock[k - 1]]
    lock_falls = [times[k] for k in range(1, len(times)) if lock[k - 1] and not lock[k]]
    lol_rises = [times[k] for k in range(1, len(times)) if trace["lol"][k] and not trace["lol"][k - 1]]
    inj_rises = [k for k in range(1, len(times)) if inj[k] and not inj[k - 1]]
    hops = [{"t_s": times[k], "from": trace["band"][k - 1], "to": trace["band"][k]}
            for k in range(1, len(times))
            if inj[k] and inj[k - 1] and trace["band"][k] != trace["band"][k - 1]]

    locked = [abs(f / (4.0 * fin) - 1.0) * 100.0
              for f, fin, held in zip(trace["f_free_hz"], trace["f_in_hz"], lock) if held]

    start_error = None
    if inj_rises:
        k = inj_rises[0]
        start_error = (trace["f_free_hz"][k] / (4.0 * trace["f_in_hz"][k]) - 1.0) * 100.0

    final = {name: trace[name][-1] for name in ("band", "dac", "dcc_code", "dcc_trim", "bb_trim",
                                                "out_swap", "lock", "lol", "cal_fail", "inj_en")}
    first_lock = [t for t in lock_rises if t >= release_s]
    return {
        "release_s": release_s,
        "lock_time_s": (first_lock[0] - release_s) if first_lock else None,
        "lock_rises": lock_rises,
        "lock_lost": lock_falls,
        "lol_times": lol_rises,
        "cal_fail": bool(trace["cal_fail"][-1]),
        "restarts": max(len(inj_rises) - 1, 0),
        "injection_starts": [times[k] for k in inj_rises],
        "start_error_pct": start_error,
        "hops": hops,
        "final": final,
        "final_error_pct": (trace["f_free_hz"][-1] / (4.0 * trace["f_in_hz"][-1]) - 1.0) * 100.0,
        "max_locked_error_pct": max(locked) if locked else None,
        "slips": sum(abs(s) for s in trace["slips"]),
        "locked_slips": sum(abs(s) for s, held in zip(trace["slips"], lock) if held),
        "phase_error": [[t, e] for t, e in zip(times, trace["phase_error_s"])],
        "trace": trace,
    }


# ----------------------------------------------------------------------------
# One scenario
# ----------------------------------------------------------------------------

async def register_writes(dut, writes, half_ps=5000):
    """Write the register port at 100 MHz, then run on so the writes cross to ck_ref4."""
    async def edge(level):
        dut.pclk.value = level
        await Timer(half_ps, unit="ps")

    # the pclk domain leaves reset on its own second edge
    for _ in range(4):
        await edge(1)
        await edge(0)
    for write in writes:
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = write["address"]
        dut.pwdata.value = write["data"]
        await edge(1)
        await edge(0)
        dut.penable.value = 1
        await edge(1)
        await edge(0)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
    for _ in range(32):
        await edge(1)
        await edge(0)


class Loop:
    """Drives the clocks and decisions of ilcm_logic from one Analog."""

    def __init__(self, dut, params, scenario):
        check_scenario(scenario)
        self.dut = dut
        self.scenario = scenario
        self.analog = Analog(params, scenario["f_in_hz"], duty=scenario.get("duty", 0.5),
                             ring_phase=scenario.get("ring_phase", 0.0), seed=scenario.get("seed", 1),
                             duty_table=scenario.get("duty_table"))
        self.f_in = float(scenario["f_in_hz"])
        self.count_error = scenario.get("count_error", 0)
        self.events = sorted((e for e in scenario.get("events", []) if "t_s" in e), key=lambda e: e["t_s"])
        self.on_injection = [e for e in scenario.get("events", []) if e.get("on_injection")]
        self.ramp = None
        self.queue = []
        self.order = 0
        self.now_ps = 0
        self.start_ps = 0
        self.adjust = None
        self.trace = {name: [] for name in TRACE}

    def push(self, time_ps, action, value):
        heapq.heappush(self.queue, (max(int(time_ps), self.now_ps), self.order, action, value))
        self.order += 1

    async def advance(self, until_ps):
        """Apply every queued change up to until_ps, then wait there."""
        while self.queue and self.queue[0][0] <= until_ps:
            time_ps, _, action, value = heapq.heappop(self.queue)
            if time_ps > self.now_ps:
                await Timer(time_ps - self.now_ps, unit="ps")
                self.now_ps = time_ps
            self.apply(action, value)
        if until_ps > self.now_ps:
            await Timer(until_ps - self.now_ps, unit="ps")
            self.now_ps = until_ps

    def apply(self, action, value):
        dut = self.dut
        if action == "ring":
            dut.ck_ring4.value = value
        elif action == "ref":
            dut.ck_ref4.value = value
        elif action == "inputs":
            dut.dcc_cmp.value, dut.bb_cross.value, dut.bb_polarity.value = value
        elif action == "rst_n":
            dut.rst_n.value = value

    def seconds(self, time_ps):
        return (time_ps - self.start_ps) * 1e-12

    def input_events(self, t_s):
        """Scenario events that fall before t_s."""
        while self.events and self.events[0]["t_s"] <= t_s:
            event = self.events.pop(0)
            self.apply_event(event)

    def apply_event(self, event):
        if "phase_step_s" in event:
            self.analog.set_input(phase_step_s=event["phase_step_s"])
        elif "f_in_hz" in event:
            self.f_in = float(event["f_in_hz"])
            self.analog.set_input(f_in_hz=self.f_in)
        elif "duty" in event:
            self.analog.set_input(duty=event["duty"])
        elif "ramp_pct_per_us" in event:
            self.ramp = (event["ramp_pct_per_us"], event["until_hz"])
        elif "rst_n" in event:
            self.push(self.now_ps + 200, "rst_n", int(event["rst_n"]))

    def ring_edges(self, sense, codes):
        """Queue ck_ring4 for this period, with a count forced where asked."""
        edges = sense.ring4_edges
        if not edges:
            return
        half_s = 2.0 / sense.f_free_hz if sense.f_free_hz > 0 else 0.5 / self.f_in
        if len(edges) > 1:
            half_s = 0.5 * min(b - a for a, b in zip(edges, edges[1:]))
        for edge in edges:
            rise = self.start_ps + round(edge * 1e12)
            fall = self.start_ps + round((edge + half_s) * 1e12)
            if self.adjust == -1:
                self.adjust = None
                continue
            self.push(rise, "ring", 1)
            if self.adjust == 1:
                self.adjust = None
                quarter = max(int(half_s * 0.5e12), 2)
                self.push(rise + quarter // 2, "ring", 0)
                self.push(rise + quarter, "ring", 1)
            self.push(fall, "ring", 0)

    async def run(self):
        dut = self.dut
        scenario = self.scenario
        self.start_ps = self.now_ps

        # reset with a falling edge, since Verilator starts every register at zero
        dut.rst_n.value = 1
        dut.ck_ref4.value = 0
        dut.ck_ring4.value = 0
        dut.dcc_cmp.value = 0
        dut.bb_cross.value = 0
        dut.bb_polarity.value = 0
        await self.advance(self.now_ps + 100)
        dut.rst_n.value = 0
        await self.advance(self.now_ps + 100)

        t_s = self.seconds(self.now_ps)
        release_s = None
        stop_s = scenario["stop_s"]
        injecting = False
        window_open = False
        codes = None
        while t_s < stop_s:
            edge_ps = self.start_ps + round(t_s * 1e12)
            await self.advance(edge_ps)
            if release_s is None and t_s >= RESET_S:
                dut.rst_n.value = 1
                release_s = t_s
                if scenario.get("writes"):
                    cocotb.start_soon(register_writes(dut, scenario["writes"]))
            self.apply("ref", 1)
            self.input_events(t_s)
            await self.advance(edge_ps + READ_DELAY_PS)

            codes = {name: int(getattr(dut, name).value) for name in CODES}
            flags = {name: int(getattr(dut, name).value) for name in FLAGS}

            if codes["inj_en"] and not injecting:
                for event in self.on_injection:
                    self.apply_event(event)
            injecting = bool(codes["inj_en"])

            if self.count_error:
                state = int(dut.count_state.value)
                opened = state == COUNT_WINDOW and not window_open
                window_open = state == COUNT_WINDOW
                if opened and not injecting:
                    self.adjust = self.count_error

            if self.ramp is not None:
                rate, until = self.ramp
                period = 4.0 / self.f_in
                f_next = self.f_in * (1.0 + rate / 100.0 * period * 1e6)
                if (rate > 0 and f_next >= until) or (rate < 0 and f_next <= until):
                    f_next = until
                    self.ramp = None
                self.f_in = f_next
                self.analog.set_input(f_in_hz=f_next)

            sense = self.analog.step(t_s, codes)
            self.ring_edges(sense, codes)
            self.push(edge_ps + round(sense.period_s * 0.5e12), "ref", 0)
            self.push(edge_ps + round(sense.period_s * 0.5e12),
                      "inputs", (sense.dcc_cmp, sense.bb_cross, sense.bb_polarity))

            record = self.trace
            record["t_s"].append(t_s)
            record["f_in_hz"].append(self.f_in)
            record["f_free_hz"].append(sense.f_free_hz)
            record["phase_error_s"].append(sense.phase_error_s)
            record["slips"].append(sense.slips)
            for name in FLAGS:
                record[name].append(flags[name])
            for name in ("inj_en", "band", "dac", "dcc_code", "dcc_chop", "dcc_trim", "bb_trim", "out_swap"):
                record[name].append(codes[name])

            t_s += sense.period_s

        await self.advance(self.start_ps + round(t_s * 1e12))
        self.queue.clear()
        dut.ck_ring4.value = 0
        return summarise(self.trace, release_s)


# ----------------------------------------------------------------------------
# cocotb entry
# ----------------------------------------------------------------------------

@cocotb.test()
async def run_scenarios(dut):
    """Run every scenario of ILCM_LOOP_JOBS in turn and write their summaries."""
    jobs = json.loads(open(os.environ["ILCM_LOOP_JOBS"]).read())
    dut.pclk.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    results = []
    now_ps = 0
    for job in jobs:
        params = Params.from_json(job["params"])
        loop = Loop(dut, params, job["scenario"])
        loop.now_ps = now_ps
        summary = loop.run()
        summary = await summary
        summary["name"] = job["scenario"]["name"]
        results.append(summary)
        now_ps = loop.now_ps
    with open(os.environ["ILCM_LOOP_RESULTS"], "w") as handle:
        json.dump(results, handle)
    assert all(math.isfinite(r["final_error_pct"]) for r in results)
