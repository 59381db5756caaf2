#!/usr/bin/env python3
"""CPU minutes of each signoff run folder, sampled from /proc while a command runs."""

import argparse
import os
import re
import signal
import subprocess
import sys
import time

RUN_FOLDER = re.compile(r"/signoff/([^/]+)/(spec|cells|faults)/([^/]+)(?:/([^/]+))?")


def ticks_per_second():
    return os.sysconf(os.sysconf_names["SC_CLK_TCK"])


def process_sample(pid):
    """(start ticks, own CPU ticks, folder) of one process, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/stat") as stat:
            text = stat.read()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    # the command name may hold spaces and parentheses, so split after its closing one
    fields = text[text.rindex(")") + 2:].split()
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return start, utime + stime, folder


def run_key(folder):
    """CONFIG BENCH RUN for a run folder, or None for a process outside the sign-off's runs."""
    match = RUN_FOLDER.search(folder)
    if not match:
        return None
    config, kind, bench, run = match.groups()
    if kind == "cells":
        return config, "extract " + bench, "-"
    if kind == "faults":
        return config, "fault " + bench, "-"
    return config, bench, run or "-"


def corner_of(run):
    return re.sub(r"_sample_\d+$", "", run)


def summary(seen, tick):
    """Lines of CONFIG BENCH CORNER RUNS CPU_MINUTES, and a total line a configuration."""
    runs = {}
    for key, ticks in seen.values():
        config, bench, run = key
        group = (config, bench, corner_of(run))
        count, total, names = runs.get(group, (0, 0, set()))
        names.add(run)
        runs[group] = (count, total + ticks, names)
    lines = []
    totals = {}
    for (config, bench, corner), (_, ticks, names) in sorted(runs.items()):
        minutes = ticks / tick / 60
        totals[config] = totals.get(config, 0) + minutes
        lines.append(f"{config} {bench} {corner} {len(names)} {minutes:.1f}")
    for config, minutes in sorted(totals.items()):
        lines.append(f"{config} total - - {minutes:.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="table written when the command ends")
    parser.add_argument("--every", type=float, default=1.0, help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    if not args.command:
        parser.error("no command to run")

    tick = ticks_per_second()
    child = subprocess.Popen(args.command)
    # a stopped CI run still gets its table, and its command gets the signal
    signal.signal(signal.SIGTERM, lambda number, frame: child.send_signal(number))
    seen = {}
    while True:
        done = child.poll() is not None
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            sample = process_sample(int(name))
            if sample is None:
                continue
            start, ticks, folder = sample
            key = run_key(folder)
            if key is not None:
                seen[(int(name), start)] = (key, ticks)
        if done:
            break
        time.sleep(args.every)

    with open(args.out, "w") as out:
        out.write("# config bench corner runs cpu_minutes; own CPU of each process, sampled every "
                  f"{args.every:g} s, so a process's last second can be missed\n")
        for line in summary(seen, tick):
            out.write(line + "\n")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
