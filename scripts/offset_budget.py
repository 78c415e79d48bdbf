"""Offset budget of the comparator slice: the offset bench's decks with the kit's mismatch left on in one stage.

A stage's share is taken against the copy with no mismatch at all, so the latch and preamp 2 come out already
referred to the rail through the gain in front of them.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

STAGES = ["ladder", "sampler", "preamp_1", "preamp_2", "latch", "none"]
CELLS = ["ladder", "bias", "level_shifter", "well_selector", "clkgen", "sampler", "preamp_1", "preamp_2", "latch"]
DEVICE = re.compile(r"^X\S+ .*(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)")
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")


def block(text, name):
    start = text.index(f".subckt {name} ")
    return start, text.index(".ends", start)


def quiet(body):
    lines = []
    for line in body.split("\n"):
        if DEVICE.match(line) and "mm_ok" not in line:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def split_preamps(cells, run):
    # the two preamps of a slice become two cells, so that their mismatch can be switched apart
    start, end = block(cells, "preamp")
    body = cells[start:end]
    copies = "".join(body.replace(".subckt preamp ", f".subckt preamp_{k} ") + ".ends\n" for k in (1, 2))
    cells = cells[:start] + copies + cells[cells.index("\n", end) + 1:]
    run, first = re.subn(r"^(xpre1 .*) preamp$", r"\1 preamp_1", run, flags=re.M)
    run, second = re.subn(r"^(xpre2 .*) preamp$", r"\1 preamp_2", run, flags=re.M)
    if first == 0 or first != second:
        sys.exit("offset_budget: the deck holds no pair of xpre1 and xpre2")
    return cells, run


def variant(cells, stage):
    for name in CELLS:
        if name == stage:
            continue
        start, end = block(cells, name)
        cells = cells[:start] + quiet(cells[start:end]) + cells[end:]
    return cells


def prepare(source, out, stage, seed):
    run = open(os.path.join(source, "run.sp")).read()
    cells = open(os.path.join(source, "cells.spice")).read()
    cells, run = split_preamps(cells, run)
    cells = variant(cells, stage)

    # bench drivers stay nominal
    for name in ["bench_driver", "bench_inverter"]:
        if f".subckt {name} " in run:
            start, end = block(run, name)
            run = run[:start] + quiet(run[start:end]) + run[end:]
    run, count = re.subn(r"\.option seed=\d+", f".option seed={seed}", run)
    if count != 1:
        sys.exit("offset_budget: the deck has no single seed option")

    folder = os.path.join(out, f"{stage}_{seed}")
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    open(os.path.join(folder, "run.sp"), "w").write(run)
    osdi = sorted(f for f in os.listdir(OSDI) if f.endswith(".osdi"))
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        init.writelines(f"osdi {os.path.join(OSDI, f)}\n" for f in osdi)
    return folder


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, timeout=1800)
    values = {}
    for line in open(os.path.join(folder, "run.log")):
        match = re.match(r"^c(\d)_mv\s*=\s*(\S+)", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(1, 8)):
        raise RuntimeError(f"{folder}: thresholds c1_mv to c7_mv missing from run.log")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="an offset run folder of `signoff sim` (holds run.sp and cells.spice)")
    parser.add_argument("out")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    jobs = {}
    for stage in STAGES:
        for seed in args.seeds if stage != "none" else args.seeds[:1]:
            jobs[(stage, seed)] = prepare(args.source, args.out, stage, seed)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(simulate, folder) for key, folder in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    base = results[("none", args.seeds[0])]
    lines = ["stage     rms_mv  max_mv  values"]
    total = 0.0
    for stage in STAGES[:-1]:
        deltas = [results[(stage, seed)][k] - base[k] for seed in args.seeds for k in range(1, 8)]
        rms = math.sqrt(sum(d * d for d in deltas) / len(deltas))
        total += rms * rms
        lines.append(f"{stage:9s} {rms:6.2f} {max(abs(d) for d in deltas):7.2f}  {len(deltas)}")
    lines.append(f"{'rss':9s} {math.sqrt(total):6.2f}")
    lines.append("no mismatch (systematic), mV: " + " ".join(f"{base[k]:+.2f}" for k in range(1, 8)))
    report = "\n".join(lines) + "\n"
    open(os.path.join(args.out, "offset_budget.txt"), "w").write(report)
    print(report, end="")


if __name__ == "__main__":
    main()
