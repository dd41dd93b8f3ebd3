#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the project, in a run folder of its own.

The corner table is read from signoff/bagsel.limits.toml, so a design run sees the same
models, temperature and parameters as the sign-off runs.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bagsel.limits.toml"
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open input file|undefined parameter|too (few|many) parameters",
                    re.I | re.M)


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"run_deck: no corner named {name} in {LIMITS}")


def header(name, overrides=None, seed=1):
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = {"vdd": entry["vdd"], **entry.get("params", {}), **(overrides or {})}
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".option seed={seed}", f".temp {entry['temp']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


# The operating point's last resort, a transient of 2 ns in 5 ps steps: ngspice's default of
# 100 ns steps fails on the strobe path (receiver, switched-load delay line, ladder), where gmin
# and source stepping fail too. The first three fields keep or skip the first Newton iteration,
# gmin stepping and source stepping.
OPTRAN = "optran 1 1 1 5p 2n 0"
# for decks whose gmin and source stepping are known to fail: straight to the transient from rest
# (a first Newton iteration lands the strobe deck far off, with amperes in the channel)
OPTRAN_DIRECT = "optran 0 0 0 5p 2n 0"


def spiceinit(folder, optran=OPTRAN):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n{optran}\n")


def run(deck_text, folder, name="deck", timeout=3600, optran=OPTRAN):
    """Run a whole deck text in folder; return the log text, or raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, optran)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def measures(log):
    """The 'name = value' lines that ngspice printed for .meas and print."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*(?:(?:targ|trig|at|from|with)=.*)?$", log):
        found[name.lower()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's own")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.param)
    deck = Path(arguments.deck).resolve()
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    # the last .param wins in ngspice, so overrides follow the deck's own defaults
    after = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    text = "\n".join([lines[0], header(arguments.corner, overrides), body, after, ".end", ""])
    # relative includes count from the deck's own folder
    text = re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{deck.parent / m[2]}"', text)
    try:
        log = run(text, arguments.dir, deck.stem)
    except RuntimeError as error:
        sys.exit(str(error))
    for name, value in measures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
