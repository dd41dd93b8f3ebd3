#!/usr/bin/env python3
"""Run the dqs receiver decks over corners and mismatch seeds and print their figures."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_common  # noqa: E402
import run_deck  # noqa: E402
import strobe_path  # noqa: E402

WORKERS = 2
TRANSIENT = HERE / "dqs_receiver_tran.sp"
COMMON_MODE = HERE / "dqs_receiver_dc.sp"
PARKED = HERE / "dqs_receiver_park.sp"
# Seed 0 is the matched pair. Seeds 1 to 4 give offsets of -0.60 to +5.75 mV, and seed 324 gives
# -5.28 mV, the first below -5 mV, so that both signs are covered at about 3 sigma.
SEEDS = (0, 1, 2, 3, 4, 324)
# common modes of the threshold check; the last, "vdd", is the pair resting at the termination's level
COMMON_MODES = (0.45, 0.5, 0.6, "vdd")
VECTORS = ["v(datat)", "v(datac)", "v(padt)", "v(padc)", "v(out)", "v(even0)", "v(odd0)", "v(evenx)", "v(oddx)"]
# the second line runs at this code, where the delay line is slowest
CODE = 63
# edges of each direction from this index on count as steady; the pads ring for a dozen edges after the park
STEADY = 5


def units():
    """Printed unit and scale of each figure; times are in ps, levels in V, the offset in mV."""
    table = {"offset": ("_mv", 1e3), "park_rest": ("_v", 1), "park_parked_max": ("_v", 1)}
    for name in ("receiver_rise", "receiver_fall", "receiver_dcd", "receiver_first", "receiver_dcd_worst_edge"):
        table[name] = ("_ps", 1e12)
    for tag in ("code0", f"code{CODE}"):
        for name in ("clock_rise", "clock_fall", "clock_dcd", "clock_first"):
            table[f"{tag}_{name}"] = ("_ps", 1e12)
    return table


UNITS = units()


def deck_text(deck, corner, overrides, receiver=None):
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    after = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    text = "\n".join([lines[0], run_deck.header(corner), body, after, ".end", ""])
    if receiver:
        text = text.replace(".include ../../circuits/dqs_receiver.sp", f'.include "{receiver}"')
    return text.replace(".include ../../", f".include {ROOT}/")


def transient(corner, seed, code, folder, reread=False, every_device=False):
    """One run of the pair through the channel with the seed's receiver; returns its figures.

    The seed shifts the input pair, or with every_device every device ahead of the output inverter.
    reread measures the waveforms that an earlier run left in the folder instead of running again.
    """
    place = Path(folder).resolve() / f"tran_{corner}_{seed_tag(seed, every_device)}"
    place.mkdir(parents=True, exist_ok=True)
    text, shifts = strobe_path.seeded_receiver(seed, every_device=every_device)
    deck = deck_text(TRANSIENT, corner, {"pu_code": code, "code": CODE}, place / "dqs_receiver.sp")
    if reread:
        if (place / "dqs_receiver.sp").read_text() != text:
            raise RuntimeError(f"{place} holds another receiver than seed {seed} of circuits/dqs_receiver.sp")
        saved = (place / "deck.sp").read_text()
        shorter = deck.replace(".tran 1p {tstop} 0 5p", ".tran 1p {tstop} 0 2p")
        if saved not in (deck, shorter):
            raise RuntimeError(f"{place} holds a run of another deck")
        rerun = int(saved == shorter)
        columns = bench_common.read_columns(place / "tran.txt", VECTORS)
        vdd = run_deck.corner(corner)["vdd"]
        return {"offset": shifts["xint"] - shifts["xinc"], "rerun": rerun, **figures(columns, vdd)}
    (place / "dqs_receiver.sp").write_text(text)
    rerun = 0
    try:
        run_deck.run(deck, place, "deck", optran=run_deck.OPTRAN_DIRECT)
    except RuntimeError as error:
        # ngspice stops a few runs at ff and ff_hot with a time step too small; they are run again
        # with a largest step of 2 ps, which moves the delays by under 1 ps and the duty error less
        if not strobe_path.stopped_short(error):
            raise
        rerun = 1
        run_deck.run(deck.replace(".tran 1p {tstop} 0 5p", ".tran 1p {tstop} 0 2p"), place, "deck",
                     optran=run_deck.OPTRAN_DIRECT)
    columns = bench_common.read_columns(place / "tran.txt", VECTORS)
    vdd = run_deck.corner(corner)["vdd"]
    return {"offset": shifts["xint"] - shifts["xinc"], "rerun": rerun, **figures(columns, vdd)}


def seed_tag(seed, every_device):
    return f"{'all' if every_device else 'seed'}{seed}"


def figures(columns, vdd):
    """Receiver and clock delays against the pads' crossings, and the park check."""
    time = columns["time"]
    pad_times, pad_directions = strobe_path.toggles(time, columns["v(padt)"], columns["v(padc)"])
    rising, falling = pad_times[pad_directions == 1], pad_times[pad_directions == -1]
    found = {}
    receiver_rise = strobe_path.follow(rising, strobe_path.edges_of(time, columns["v(out)"], vdd / 2, 1), 250e-12)
    receiver_fall = strobe_path.follow(falling, strobe_path.edges_of(time, columns["v(out)"], vdd / 2, -1), 250e-12)
    found["receiver_rise"] = strobe_path.steady(receiver_rise, STEADY)
    found["receiver_fall"] = strobe_path.steady(receiver_fall, STEADY)
    found["receiver_dcd"] = found["receiver_rise"] - found["receiver_fall"]
    found["receiver_first"] = float(receiver_rise[0])
    found["receiver_dcd_worst_edge"] = strobe_path.worst(receiver_rise[:receiver_fall.size] - receiver_fall[:receiver_rise.size])
    for tag, even, odd in (("code0", "v(even0)", "v(odd0)"), (f"code{CODE}", "v(evenx)", "v(oddx)")):
        clock_rise = strobe_path.follow(rising, strobe_path.edges_of(time, columns[even], vdd / 2, 1), 1.2e-9)
        clock_fall = strobe_path.follow(falling, strobe_path.edges_of(time, columns[odd], vdd / 2, 1), 1.2e-9)
        found[f"{tag}_clock_rise"] = strobe_path.steady(clock_rise, STEADY)
        found[f"{tag}_clock_fall"] = strobe_path.steady(clock_fall, STEADY)
        found[f"{tag}_clock_dcd"] = found[f"{tag}_clock_rise"] - found[f"{tag}_clock_fall"]
        found[f"{tag}_clock_first"] = float(clock_rise[0])
    check = strobe_path.park_check(time, columns["v(padt)"], columns["v(padc)"], columns["v(out)"], vdd)
    found.update({f"park_{name}": value for name, value in check.items()})
    found["park_clean"] = int(strobe_path.park_clean(check, vdd))
    return found


def common_mode(corner, vcm, direction, folder):
    vcm = run_deck.corner(corner)["vdd"] if vcm == "vdd" else vcm
    place = Path(folder) / f"dc_{corner}_{vcm}_{'up' if direction > 0 else 'down'}"
    log = run_deck.run(deck_text(COMMON_MODE, corner, {"vcm": vcm, "direction": direction}), place, "deck")
    return bench_common.measured(log, ["offset", "tail_v", "in_rx_v"])


def parked(corner, folder):
    log = run_deck.run(deck_text(PARKED, corner, {}), Path(folder) / f"park_{corner}", "deck")
    return bench_common.measured(log, ["out_max"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss,ff,tt,ff_hot")
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    parser.add_argument("--dir", default=str(ROOT / "run" / "dqs_receiver"))
    parser.add_argument("--every-device", action="store_true",
                        help="the seeds shift every device ahead of the output inverter, not the input pair alone")
    parser.add_argument("--reread", action="store_true",
                        help="measure the transient waveforms already in --dir again instead of running them")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    seeds = [int(seed) for seed in arguments.seeds.split(",")]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the termination code nearest 50 ohm, from the driver's own operating point at each corner
    codes = {}
    for corner in corners:
        code, ohm = strobe_path.find_termination(bench_common.Setup(corner, Path(arguments.dir) / f"term_{corner}"))
        codes[corner] = code
        print(f"{corner}_termination_half_steps = {code}")
        print(f"{corner}_termination_ohm = {ohm:.2f}")

    jobs = [("tran", corner, seed) for corner in corners for seed in seeds]
    jobs += [("dc", corner, vcm, direction) for corner in corners for vcm in COMMON_MODES for direction in (1, -1)]
    jobs += [("park", corner) for corner in corners]

    def work(job):
        if job[0] == "tran":
            return transient(job[1], job[2], codes[job[1]], arguments.dir, arguments.reread, arguments.every_device)
        if job[0] == "dc":
            return common_mode(job[1], job[2], job[3], arguments.dir)
        return parked(job[1], arguments.dir)

    failures = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        results = []
        for job, future in zip(jobs, futures):
            try:
                results.append(future.result())
            except (RuntimeError, ValueError) as error:
                print(f"failed: {' '.join(str(part) for part in job)}: {error}", file=sys.stderr)
                results.append(None)
                failures += 1

    for corner in corners:
        dcd = []
        clean = []
        for job, found in zip(jobs, results):
            if job[0] != "tran" or job[1] != corner or found is None:
                continue
            tag = f"{corner}_{seed_tag(job[2], arguments.every_device)}"
            for name, value in found.items():
                print(f"{tag}_{name}{UNITS.get(name, ('', 1))[0]} = {value * UNITS.get(name, ('', 1))[1]:.4g}")
            dcd.append(found["receiver_dcd"])
            clean.append(found["park_clean"])
        if dcd:
            print(f"{corner}_receiver_dcd_worst_ps = {strobe_path.worst(dcd) * 1e12:.4g}")
            print(f"{corner}_park_clean_all = {int(all(clean))}")
        for job, found in zip(jobs, results):
            if job[0] == "dc" and job[1] == corner and found is not None:
                level = "vdd" if job[2] == "vdd" else f"{job[2]:.2f}"
                tag = f"{corner}_vcm{level}_{'up' if job[3] > 0 else 'down'}"
                print(f"{tag}_offset_mv = {found['offset'] * 1e3:.4g}")
                print(f"{tag}_tail_v = {found['tail_v']:.4g}")
            if job[0] == "park" and job[1] == corner and found is not None:
                print(f"{corner}_parked_out_max_v = {found['out_max']:.4g}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dqs_receiver_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if failures:
        sys.exit(f"sweep: {failures} runs failed")


if __name__ == "__main__":
    main()
