"""Figures of a whole-converter bench, from the controller's conversions.txt and the deck's run.log.

Usage: conv_post.py [N:NAME ...] [--max NAME] [--delta A-B:NAME]
  N:NAME        the error of conversion N against the ideal code of its applied input (run.log: vin_convN = V)
  --max NAME    the largest |error| of the conversions named
  --delta A-B:NAME  |code of conversion A - code of conversion B|
It also prints, for every converted input: the coarse code k, the ideal coarse code and m = fine / 11175; and the
two stored offsets. Any missing file, line or conversion is an error (exit 1).
"""
import os
import re
import sys

LSB = 2.4 / 65536
DEN = 150 * 149 // 2


def ideal_code(v):
    return max(-32768, min(32767, int(round(v / LSB))))


def ideal_k(v):
    k = int((v + 1.2) // 0.075)
    return max(1, min(30, k))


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
            idx, t_ns, kind, k, fine, dout, off15, off16 = line.split()
            if "x" in line.lower():
                raise SystemExit(f"conv_post: unknown logic value in conversions.txt: {line.strip()}")
            conv[int(idx)] = dict(t_ns=int(t_ns), kind=int(kind), k=int(k), fine=int(fine), dout=int(dout),
                                  off15=int(off15), off16=int(off16))
    named, maxname, deltas = [], None, []
    i = 0
    while i < len(argv):
        a = argv[i]
        if a == "--max":
            maxname = argv[i + 1]
            i += 2
        elif a == "--delta":
            pair, name = argv[i + 1].split(":")
            a_, b_ = (int(x) for x in pair.split("-"))
            deltas.append((a_, b_, name))
            i += 2
        else:
            n, name = a.split(":")
            named.append((int(n), name))
            i += 1
    errs = []
    for n, name in named:
        if n not in conv or n not in vin:
            raise SystemExit(f"conv_post: conversion {n} or its input is missing")
        c = conv[n]
        if c["kind"] != 2:
            raise SystemExit(f"conv_post: conversion {n} is a calibration, not a conversion")
        err = c["dout"] - ideal_code(vin[n])
        errs.append(abs(err))
        print(f"{name} = {err}")
        print(f"code_conv{n} = {c['dout']}")
        print(f"k_conv{n} = {c['k']}")
        print(f"k_ideal_conv{n} = {ideal_k(vin[n])}")
        print(f"m_conv{n} = {c['fine'] / DEN:.4f}")
    if named:
        print(f"k_err_max = {max(abs(conv[n]['k'] - ideal_k(vin[n])) for n, _ in named)}")
        last = conv[max(conv)]
        print(f"off15_lsb = {last['off15'] / 4}")
        print(f"off16_lsb = {last['off16'] / 4}")
    if maxname:
        print(f"{maxname} = {max(errs)}")
    for a_, b_, name in deltas:
        print(f"{name} = {abs(conv[a_]['dout'] - conv[b_]['dout'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
