#!/usr/bin/env python3
"""A drawn block's project netlist from Magic's flat extraction (layout/merged.mk).

Parallel MOS devices of one model, W and L on the same nets become one instance with m = mult = N
and their mean ad/as/pd/ps; with --dummies-only they stay apart, each its own mismatch draw.
Dummies (every terminal on one net) are dropped; every other line is kept.

usage: merge_parallel.py [--dummies-only] IN OUT
"""
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def num(text):
    """A SPICE number with an optional scale suffix."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def logical_lines(path):
    """Lines with SPICE '+' continuations joined."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def main():
    args = sys.argv[1:]
    merge = "--dummies-only" not in args
    args = [a for a in args if a != "--dummies-only"]
    if len(args) != 2:
        raise SystemExit("usage: merge_parallel.py [--dummies-only] IN OUT")
    src, dst = args
    head, tail, groups, order = [], [], {}, []
    n_in = n_dummy = 0
    for line in logical_lines(src):
        words = line.split()
        # a MOS instance: Xname d g s b model key=value ... (no m: Magic writes one per finger)
        if (len(words) >= 6 and words[0][0] in "Xx" and "fet" in words[5]
                and all("=" in w for w in words[6:])):
            n_in += 1
            d, g, s, b, model = words[1:6]
            if d == g == s == b:
                n_dummy += 1
                continue
            p = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:])}
            if "m" in p or "mult" in p:
                raise SystemExit(f"{src}: {words[0]} already has a multiplier")
            geo = {k: num(p.get(k, "0")) for k in ("ad", "as", "pd", "ps")}
            if s < d:   # drain and source as an unordered pair
                d, s = s, d
                geo = {"ad": geo["as"], "as": geo["ad"], "pd": geo["ps"], "ps": geo["pd"]}
            key = (model, d, g, s, b, num(p["w"]), num(p["l"])) + (() if merge else (words[0],))
            if key not in groups:
                groups[key] = {"name": words[0], "w": p["w"], "l": p["l"], "n": 0,
                               "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            grp = groups[key]
            grp["n"] += 1
            for k in geo:
                grp[k] += geo[k]
        elif line.lower().startswith(".ends"):
            tail.append(line)
        elif tail:
            tail.append(line)
        else:
            head.append(line)
    with open(dst, "w") as f:
        f.write(f"* generated from {src} by layout/merge_parallel.py: {n_in} MOS instances"
                f" -> {len(order)} ({n_dummy} dummies dropped), capacitors kept\n")
        for line in head:
            if line.startswith("X") or line.startswith("x"):
                continue
            f.write(line + "\n")
        for key in order:
            grp = groups[key]
            model, d, g, s, b = key[:5]
            n = grp["n"]
            mean = {k: grp[k] / n for k in ("ad", "as", "pd", "ps")}
            mult = f" m={n} mult={n}" if merge else ""
            f.write(f"{grp['name']} {d} {g} {s} {b} {model} ad={mean['ad']:.6g} "
                    f"pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
                    f"w={grp['w']} l={grp['l']}{mult}\n")
        # other subcircuit instances (the MIM) stay as written
        for line in head:
            if line.startswith("X") or line.startswith("x"):
                f.write(line + "\n")
        for line in tail:
            f.write(line + "\n")
    print(f"{dst}: {n_in} MOS instances, {n_dummy} dummies dropped, {len(order)} written")


if __name__ == "__main__":
    main()
