import math
import os
import re
import sys

LSB = 2.4 / 65536
DEN = 150 * 149 // 2
MOSFET = re.compile(r"^x\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.I)


def ideal_code(v):
    return max(-32768, min(32767, int(round(v / LSB))))


def ideal_k(v):
    # the cdac's half-unit shift makes k the nearest coarse level, clamped as the controller does
    return max(1, min(30, math.floor((v + 1.2) / 0.075 + 0.5)))


def mosfets(cells):
    # devices of zoom_adc, counted through the subcircuit hierarchy
    subckts, cur = {}, None
    for line in re.sub(r"\n\+", " ", cells).splitlines():
        word = line.split()
        if not word:
            continue
        if word[0].lower() == ".subckt":
            cur = word[1].lower()
            subckts[cur] = []
        elif word[0].lower() == ".ends":
            cur = None
        elif cur and word[0][0] in "xX":
            subckts[cur].append(line)

    def count(name, seen=()):
        total = 0
        for line in subckts.get(name, []):
            if MOSFET.match(line):
                total += 1
                continue
            ref = [w.lower() for w in line.split()[1:] if "=" not in w]
            child = next((w for w in reversed(ref) if w in subckts), None)
            if child and child not in seen:
                total += count(child, seen + (name,))
        return total

    return count("zoom_adc")


def run_counts(log, run_dir, t_end_us):
    # ngspice's own counts of the whole transient, per microsecond of converter time
    fields = {"iters": r"^Transient iterations\s*=\s*(\d+)", "points": r"^Accepted timepoints\s*=\s*(\d+)",
              "rejected": r"^Rejected timepoints\s*=\s*(\d+)", "seconds": r"^Transient analysis time\s*=\s*(\S+)"}
    got = {}
    for key, pat in fields.items():
        m = re.search(pat, log, re.M)
        if not m:
            raise SystemExit(f"conv_post: run.log has no '{pat}' (rusage missing)")
        got[key] = float(m.group(1))
    # zoom_adc is defined in the deck (run.sp), its cells in cells.spice
    with open(os.path.join(run_dir, "cells.spice")) as f, open(os.path.join(run_dir, "run.sp")) as g:
        n = mosfets(f.read() + g.read())
    if n == 0:
        raise SystemExit("conv_post: no MOSFET found under zoom_adc in cells.spice")
    print(f"mosfets = {n}")
    print(f"sim_s_per_us = {got['seconds'] / t_end_us:.3f}")
    print(f"iters_per_us = {got['iters'] / t_end_us:.0f}")
    print(f"points_per_us = {got['points'] / t_end_us:.0f}")
    print(f"rejected_per_us = {got['rejected'] / t_end_us:.0f}")
    print(f"mosfet_evals_per_us = {n * got['iters'] / t_end_us:.3g}")


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(run_dir, "run.log")) as f:
        log = f.read()
    vin = {int(n): float(v) for n, v in re.findall(r"^vin_conv(\d+)\s*=\s*(\S+)", log, re.M)}
    conv = {}
    with open(os.path.join(run_dir, "conversions.txt")) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            if "x" in line.lower():
                raise SystemExit(f"conv_post: unknown logic value in conversions.txt: {line.strip()}")
            idx, t_ns, kind, k, fine, dout, offset = line.split()
            conv[int(idx)] = dict(t_ns=int(t_ns), kind=int(kind), k=int(k), fine=int(fine), dout=int(dout),
                                  offset=int(offset))
    named, maxname, deltas, t_end = [], None, [], None
    i = 0
    while i < len(argv):
        a = argv[i]
        if a == "--max":
            maxname = argv[i + 1]
            i += 2
        elif a == "--delta":
            pair, name = argv[i + 1].split(":")
            deltas.append((*(int(x) for x in pair.split("-")), name))
            i += 2
        elif a == "--until":
            t_end = float(argv[i + 1])
            i += 2
        else:
            n, name = a.split(":")
            named.append((int(n), name))
            i += 1
    if t_end is None:
        raise SystemExit("conv_post: --until (the transient's length in us) is missing")
    errs = []
    for n, name in named:
        if n not in conv or n not in vin:
            raise SystemExit(f"conv_post: conversion {n} or its input is missing")
        c = conv[n]
        if c["kind"] != 1:
            raise SystemExit(f"conv_post: conversion {n} is the calibration, not a conversion")
        err = c["dout"] - ideal_code(vin[n])
        errs.append(abs(err))
        print(f"{name} = {err}")
        print(f"code_conv{n} = {c['dout']}")
        print(f"k_conv{n} = {c['k']}")
        print(f"k_ideal_conv{n} = {ideal_k(vin[n])}")
        print(f"m_conv{n} = {c['fine'] / DEN:.4f}")
    if named:
        print(f"k_err_max = {max(abs(conv[n]['k'] - ideal_k(vin[n])) for n, _ in named)}")
    cal = [conv[n] for n in sorted(conv) if conv[n]["kind"] == 0]
    if not cal:
        raise SystemExit("conv_post: the run has no calibration")
    # the stored offset in quarter LSB, the designed half-unit shift included
    print(f"offset_lsb = {cal[-1]['offset'] / 4}")
    if maxname:
        print(f"{maxname} = {max(errs)}")
    for a_, b_, name in deltas:
        if a_ not in conv or b_ not in conv:
            raise SystemExit(f"conv_post: conversion {a_} or {b_} is missing")
        print(f"{name} = {abs(conv[a_]['dout'] - conv[b_]['dout'])}")
    run_counts(log, run_dir, t_end)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
