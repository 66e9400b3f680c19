"""Runs of one bench under signoff sim over the values of one setting, read back run by run."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import record  # noqa: E402

CONFIG = "benches/sweeps/sweeps.toml"
CORE = ("papwell_detector", "papwell_bigfet", "papwell_rdiode")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SweepError(record.RecordError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SweepError(f"not a number: {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def same(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


def source(folder, cells=CORE):
    """'extracted' when every one of cells came from its layout, else 'schematic'; cells defaults to the
    detector, the BigFET and the reverse diode, the core of every clamp bench."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as stream:
            titles = [line for line in stream if line.startswith("* papwell_")]
    except OSError as error:
        raise SweepError(f"{path}: {error}") from error
    named = {cell for cell in cells for title in titles if title.startswith(f"* {cell}")}
    if named != set(cells):
        raise SweepError(f"{path}: no title for {', '.join(sorted(set(cells) - named))}")
    extracted = {cell for cell in cells for title in titles if title.startswith(f"* {cell}, extracted")}
    return "extracted core" if extracted == set(cells) else "schematic"


def missed(out):
    try:
        with open(os.path.join(out, "spec", "table.md")) as stream:
            return any(re.search(r"\| missed( on the schematic)? \|$", line.rstrip()) for line in stream)
    except OSError:
        return False


def figures_of(text, where):
    figures = {}
    for item in text.split(", "):
        name, sign, value = item.partition("=")
        if name in figures:
            raise SweepError(f"{where}: {name} printed twice: {text}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SweepError(f"{where}: {text}") from None
        if not sign or not re.fullmatch(r"[a-z_0-9]+", name) or not math.isfinite(figures[name]):
            raise SweepError(f"{where}: {text}")
    return figures


def run(command, out, where):
    """What signoff sim printed; its output also goes to out.log beside the folder, since it empties out first."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(f"{out}.log", "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout)
    # a locked row missed at a swept setting still leaves every figure of the sweep
    if result.returncode == 1 and missed(out):
        print(f"{where}: a locked row is missed at a swept setting, see {out}.log", file=sys.stderr)
    elif result.returncode != 0:
        raise SweepError(f"{where}: signoff sim exit {result.returncode}, see {out}.log")
    return result.stdout


def reread(command, out, where):
    """What signoff sim printed in an earlier run of the same command, from the log beside its folder."""
    path = f"{out}.log"
    try:
        with open(path) as stream:
            first, _, printed = stream.read().partition("\n")
    except OSError as error:
        raise SweepError(f"{where}: {error}") from error
    # the folder may have moved since, so --out is left out of the comparison
    if first.split()[:-1] != command[:-1]:
        raise SweepError(f"{where}: {path} is the log of another run ({first})")
    return printed


def simulate(bench, corner, setting, values, out, jobs=1, cells=CORE, reuse=False):
    """Figures and netlist source of each run, keyed by the setting's value as a float.

    With reuse set, nothing runs and the figures come from the runs that an earlier call left in out.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--at", f"{setting}={','.join(values)}", "--out", out]
    where = f"{bench} at {corner}, {setting}={','.join(values)}"
    output = (reread if reuse else run)(command, out, where)

    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)} {re.escape(setting)}=(\S+): (.*)")
    printed = {}
    for line in output.splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            printed[number(match[1])] = figures_of(match[2], f"{bench} at {corner}, {setting}={match[1]}")

    folders = {}
    runs = os.path.join(out, "spec", bench)
    prefix = f"{corner}_{setting}_"
    for name in os.listdir(runs) if os.path.isdir(runs) else []:
        if name.startswith(prefix):
            folders[number(name[len(prefix):])] = os.path.join(runs, name)

    found = {}
    for text in values:
        value = number(text)
        figures = [figures for key, figures in printed.items() if same(key, value)]
        folder = [folder for key, folder in folders.items() if same(key, value)]
        if len(figures) != 1 or len(folder) != 1:
            raise SweepError(f"{bench} at {corner}, {setting}={text}: no figures or no run folder, see {out}.log")
        found[value] = (figures[0], source(folder[0], cells))
    return found


def parallel(tasks):
    """Result of each task by its key, two tasks at a time; every failure is raised at the end, a line each."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(task) for key, task in tasks.items()}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except SweepError as error:
                failures.append(str(error))
    if failures:
        raise SweepError("\n".join(failures))
    return results


def parser(description):
    parser = record.parser(description)
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--reuse", action="store_true",
                        help="run nothing and write the document from the runs that an earlier call left in --out")
    return parser
