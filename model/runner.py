# ----------------------------------------------------------------------------
# runner.py   Build ilcm_logic for cocotb and run model scenarios
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ilcm_logic.sv"
TOP = "ilcm_logic"


class RunError(RuntimeError):
    pass


def _environment():
    # strip -march=native from inherited flags (gcc 12.2 miscompiles under it)
    for name in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL"):
        if name in os.environ:
            os.environ[name] = " ".join(flag for flag in os.environ[name].split()
                                        if flag != "-march=native")


def build(workdir, rtl=RTL):
    """Build the Verilator model once per workdir and return its build folder."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    build_dir = workdir / "sim_build"
    stamp = build_dir / "ilcm_logic.built"
    digest = hashlib.sha256(Path(rtl).read_bytes()).hexdigest()
    if stamp.is_file() and stamp.read_text() == digest:
        return build_dir
    if shutil.which("verilator") is None:
        raise RunError("verilator not found on PATH")
    _environment()
    build_dir.mkdir(parents=True, exist_ok=True)
    log = build_dir / "build.log"
    runner = get_runner("verilator")
    try:
        runner.build(sources=[Path(rtl)], hdl_toplevel=TOP, build_dir=build_dir,
                     build_args=["-Wno-fatal", "-O2"], timescale=("1ps", "1ps"), always=True,
                     log_file=log)
    except Exception as error:
        text = log.read_text(errors="replace")[-3000:] if log.is_file() else ""
        raise RunError(f"Verilator build failed: {error}\n{text}") from None
    if "-march=native" in log.read_text(errors="replace"):
        raise RunError(f"build used -march=native, log {log}")
    stamp.write_text(digest)
    return build_dir


def run_many(jobs, workdir, rtl=RTL):
    """Run (params_json, scenario) pairs in one simulator process; summaries in order."""
    from cocotb_tools.runner import get_runner
    from model.rtl_loop import check_scenario

    jobs = [(text, scenario) for text, scenario in jobs]
    if not jobs:
        raise RunError("no scenario to run")
    for _, scenario in jobs:
        check_scenario(scenario)

    workdir = Path(workdir).resolve()
    build_dir = build(workdir, rtl)
    test_dir = workdir / "run"
    test_dir.mkdir(parents=True, exist_ok=True)
    job_file = test_dir / "jobs.json"
    result_file = test_dir / "results.json"
    if result_file.exists():
        result_file.unlink()
    job_file.write_text(json.dumps([{"params": text, "scenario": scenario} for text, scenario in jobs]))

    # the runner hands its own sys.path to the simulator as PYTHONPATH, and a
    # relative entry there would point into the test folder
    saved = list(sys.path)
    sys.path[:] = [str(ROOT)] + [str(Path(entry).resolve()) for entry in saved if entry]
    runner = get_runner("verilator")
    log = test_dir / "sim.log"
    try:
        runner.test(test_module="model.rtl_loop", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=test_dir, results_xml=str(test_dir / "results.xml"),
                    extra_env={"ILCM_LOOP_JOBS": str(job_file), "ILCM_LOOP_RESULTS": str(result_file),
                               "COCOTB_LOG_LEVEL": "WARNING"},
                    log_file=log)
    except Exception as error:
        raise RunError(f"simulation failed: {error}\n{_tail(log)}") from None
    finally:
        sys.path[:] = saved
    if not result_file.is_file():
        raise RunError(f"simulation wrote no results\n{_tail(log)}")
    results = json.loads(result_file.read_text())
    if len(results) != len(jobs):
        raise RunError(f"{len(results)} results for {len(jobs)} scenarios")
    return results


def run(params_json, scenario, workdir):
    """Run one scenario and return its summary."""
    return run_many([(params_json, scenario)], workdir)[0]


def _tail(path):
    path = Path(path)
    return path.read_text(errors="replace")[-3000:] if path.is_file() else "(no log)"

