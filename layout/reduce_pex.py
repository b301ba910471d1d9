#!/usr/bin/env python3
"""Reduce the drawn core's extracted netlist for the loop's benches: fewer elements, the same devices and wiring.

Magic writes the core (build/extracted/core.spice, from `signoff extract signoff/core.toml core`) finger
by finger and segment by segment: 111 MOS where the schematic has 47 devices, 58 rppd segments where it
has 8 resistors, and 821 wiring capacitors. In the loop that costs 46 to 64 s of one core a microsecond
(doc/notes.md, "Extracted core in the loop"). This script writes the same circuit with fewer elements:

- MOS fingers in parallel (same model, gate, bulk and length, the same pair of drain and source) become one
  device with the widths, finger counts and junction areas and perimeters added;
- rppd segments in series, joined by a node that nothing else touches but wiring capacitance, become one
  rppd of their summed drawn length, the geometry that LVS compares. The kit's rppd gives each device two
  contact ends of rzspec / w (70 ohm at w = 0.5 um), so a merged chain loses the 140 ohm of each joint:
  0.6% of the longest resistors (24 and 6 segments) and 1.3% of the op-amp's 2-segment nulling resistor.
  What that does to the loop is measured in doc/notes.md ("Extracted core in the loop");
  a capacitor on a removed joint goes half to each end of the merged resistor (a half that would join an end
  to itself is left out: 1.9 fF of Magic's 1259.6 fF in the drawn core);
- capacitors between the same two nodes are added; a capacitor with both ends on one node is left out,
  and so is a cap_cmim with both plates on one node (the array's shorted dummies).

Every net that remains keeps Magic's name. The result is
build/extracted/core_reduced.spice, which signoff/rhotick.toml names as core's extracted netlist (signoff
matches it against the schematic and against Magic's capacitance). Generated, not committed.

Usage: python3 layout/reduce_pex.py [IN] [OUT]
"""
import re
import sys
from collections import OrderedDict, defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def si(text):
    """A SPICE number with an optional scale suffix."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m[1]) * scale[m[2].lower()]


def fmt(value, unit=""):
    return f"{value / {'u': 1e-6, 'p': 1e-12, '': 1}[unit]:.6g}{unit}"


def read(path):
    lines = open(path).read().split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    head = next(i for i, line in enumerate(joined) if line.lower().startswith(".subckt"))
    tail = next(i for i, line in enumerate(joined) if line.lower().startswith(".ends"))
    return joined[:head + 1], joined[head + 1:tail], joined[tail:], joined[head].split()[2:]


def params(words):
    return OrderedDict((k.lower(), v) for k, v in (w.split("=", 1) for w in words if "=" in w))


def reduce(body, ports):
    mos, res, cmim, caps, other = [], [], [], defaultdict(float), []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            mos.append((words[1:5], words[5], params(words[6:])))
        elif words[0][0] in "Xx" and len(words) > 4 and words[4] == "rppd":
            res.append([words[1], words[2], words[3], params(words[5:])])
        elif words[0][0] in "Xx" and len(words) > 3 and words[3] == "cap_cmim":
            if words[1] != words[2]:
                cmim.append((words[1:3], params(words[4:])))
        elif words[0][0] in "Cc" and len(words) == 4:
            a, b = words[1], words[2]
            if a != b:
                caps[tuple(sorted((a, b)))] += si(words[3])
        else:
            other.append(line)

    # --- series rppd segments ---
    touched = defaultdict(int)          # terminals on each net, of everything but wiring capacitors
    for (d, g, s, b), _, _ in mos:
        for n in (d, g, s, b):
            touched[n] += 1
    for a, b, bn, _ in res:
        touched[a] += 1
        touched[b] += 1
        touched[bn] += 1
    for (a, b), _ in cmim:
        touched[a] += 1
        touched[b] += 1
    for line in other:
        for n in line.split()[1:3]:
            touched[n] += 1
    joints = 0
    while True:
        ends = defaultdict(list)
        for i, (a, b, bn, p) in enumerate(res):
            ends[a].append(i)
            ends[b].append(i)
        node = next((n for n, idx in ends.items() if len(idx) == 2 and touched[n] == 2 and n not in ports
                     and res[idx[0]][2] == res[idx[1]][2] and res[idx[0]][3]["w"] == res[idx[1]][3]["w"]), None)
        if node is None:
            break
        i, j = ends[node]
        ri, rj = res[i], res[j]
        far_i = ri[1] if ri[0] == node else ri[0]
        far_j = rj[1] if rj[0] == node else rj[0]
        length = si(ri[3]["l"]) + si(rj[3]["l"])
        merged = [far_i, far_j, ri[2], OrderedDict(ri[3])]
        merged[3]["l"] = fmt(length, "u")
        res = [r for k, r in enumerate(res) if k not in (i, j)] + [merged]
        for (a, b) in [k for k in caps if node in k]:
            value = caps.pop((a, b))
            other_end = b if a == node else a
            for end in (far_i, far_j):
                if end != other_end:
                    caps[tuple(sorted((end, other_end)))] += value / 2
        joints += 1

    # --- parallel MOS fingers ---
    groups = OrderedDict()
    for (d, g, s, b), model, p in mos:
        key = (model, frozenset((d, s)), g, b, p["l"])
        if key in groups:
            first = groups[key]
            swap = first[0][0] != d
            for k in ("w", "ad", "as", "pd", "ps"):
                src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(k, k) if swap else k
                if k in first[2] and src in p:
                    first[2][k] = first[2][k] + si(p[src])
            first[3] += int(p.get("ng", "1"))
        else:
            q = OrderedDict((k, si(v)) if k in ("w", "ad", "as", "pd", "ps") else (k, v) for k, v in p.items())
            groups[key] = [(d, g, s, b), model, q, int(p.get("ng", "1"))]

    out = []
    for n, ((d, g, s, b), model, p, ng) in enumerate(groups.values()):
        text = " ".join(f"{k}={fmt(v, 'p' if k in ('ad', 'as') else 'u') if k in ('w', 'ad', 'as', 'pd', 'ps') else v}"
                        for k, v in p.items() if k != "ng")
        out.append(f"XM{n} {d} {g} {s} {b} {model} {text} ng={ng}")
    for n, (a, b, bn, p) in enumerate(res):
        out.append(f"XR{n} {a} {b} {bn} rppd " + " ".join(f"{k}={v}" for k, v in p.items()))
    for n, ((a, b), p) in enumerate(cmim):
        out.append(f"XC{n} {a} {b} cap_cmim " + " ".join(f"{k}={v}" for k, v in p.items()))
    for n, ((a, b), value) in enumerate(caps.items()):
        out.append(f"Cw{n} {a} {b} {value:.6g}")
    out += other
    counts = (len(mos), len(groups), len(res) + joints, len(res), len(caps), sum(caps.values()))
    return out, counts


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice"
    dst = sys.argv[2] if len(sys.argv) > 2 else "build/extracted/core_reduced.spice"
    head, body, tail, ports = read(src)
    out, (m0, m1, r0, r1, c1, ctot) = reduce(body, set(ports))
    note = [f"* Written by layout/reduce_pex.py from {src}: {m0} MOS fingers as {m1} devices, {r0} rppd segments",
            f"* as {r1} resistors, {c1} wiring capacitors of {ctot * 1e15:.2f} fF in all. Generated; not committed."]
    open(dst, "w").write("\n".join(note + head + out + tail) + "\n")
    print(f"{dst}: MOS {m0} -> {m1}, rppd {r0} -> {r1}, wiring C {c1} ({ctot * 1e15:.2f} fF)")


if __name__ == "__main__":
    main()
