"""Build and run cocotb benches of the logic on Icarus."""

import os
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "logic"

BLOCKS = ("prbs6_gen", "prbs6_sync_check", "burst_check", "zq_search", "lock_detect", "run_tracker")
CTRL_SOURCES = [LOGIC / f"{name}.sv" for name in BLOCKS + ("bagsel_ctrl",)]
BENCH_SOURCES = CTRL_SOURCES + [LOGIC / "gearbox.sv", LOGIC / "bench" / "bench_top.sv"]


class SimulationError(RuntimeError):
    """The simulator could not build or run a bench."""


@contextmanager
def absolute_sys_path():
    """sys.path made absolute, with the project root on it, for as long as the block runs.

    The runner hands sys.path to the simulator as PYTHONPATH and starts it in its build folder,
    where a relative entry (or the empty one of python -c) would name another folder."""
    saved = list(sys.path)
    entries = [os.path.abspath(entry or os.curdir) for entry in saved]
    if str(ROOT) not in entries:
        entries.insert(0, str(ROOT))
    sys.path[:] = entries
    try:
        yield
    finally:
        sys.path[:] = saved


def build(toplevel, sources, build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[Path(source) for source in sources], hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=Path(build_dir) / "build.log")
    except Exception as error:
        raise SimulationError(f"Icarus could not build {toplevel}: {error}") from error
    return runner


def run(toplevel, sources, test_module, build_dir, testcase=None, extra_env=None, seed=1):
    """Build toplevel and run the cocotb tests of test_module; return (total, failed)."""
    from cocotb_tools.check_results import get_results

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = build(toplevel, sources, build_dir)
    results = build_dir / "results.xml"
    results.unlink(missing_ok=True)
    # under pytest the runner exits on a failed test; elsewhere it returns, so both end here
    try:
        with absolute_sys_path():
            runner.test(hdl_toplevel=toplevel, test_module=test_module, testcase=testcase, build_dir=build_dir,
                        test_dir=build_dir, seed=seed, extra_env=dict(extra_env or {}), results_xml=str(results),
                        log_file=build_dir / "test.log")
    except (Exception, SystemExit) as error:
        if not results.exists():
            raise SimulationError(f"the {toplevel} bench did not run: {error!r}; see {build_dir / 'test.log'}") from None
    try:
        return get_results(results)
    except RuntimeError as error:
        raise SimulationError(f"the {toplevel} bench left no results: {error}") from None
