"""The clock's untrimmed frequency spread under mismatch, split by device group, outside CI.

At lock f = I_charge / (2 C1 (Vref + Vos)). bench/mismatch_split.sp reads, at the operating point, each
converter device's d ln(I_charge)/d delvto and d ln(I_charge)/d ln(factuo), and each op-amp device's dVos/d
delvto and dVos/d ln(factuo); this script multiplies them by the kit's local sigmas and sums the squares by
group. The kit's numbers are read from its own files, the ones that the mismatch runs of `signoff sim
--samples` load (cornerMOSlv.lib mos_tt_mismatch, cornerCAP.lib cap_typ_mismatch):
  sg13g2_moslv_mismatch.lib   sigma delvto = *_delvto_mm / sqrt(w l m / um2), sigma factuo = *_factuo_mm /
                              sqrt(w l m / um2), and absolute sigmas of w and l, *_dw_mm and *_dl_mm
                              (sg13g2_moslv_mod_mismatch.lib applies them to every sg13_lv_nmos / pmos)
  capacitors_mod_mismatch.lib each cap_cmim's capacitance scaled by 1 + (agauss(1, 0.01) - 1) / sqrt(w l / um2)
A change of w or l is taken as a change of the current factor (I in proportion to w / l), beside factuo.
Devices are independent, so the sigmas add in squares. The groups' sum leaves out what a DC operating point
cannot see: the pulse generator's phc width, the switches' charge and the resistors (see the printout).

    python3 scripts/mismatch_split.py [--config signoff/rhotick.toml] [--out build/mismatch_split]
                                      [--log RUN.LOG]

The bench has no [[bench]] entry in the configuration, so the script writes a scratch configuration beside
--out (the configuration's include line and its [library] and [spice] tables, and one [[bench]] for the deck)
and runs `signoff sim SCRATCH mismatch_split --corner typical --schematic --out OUT` on it: one ngspice, about
a minute. --log reads a run's log again instead of running. The table is printed and written to
OUT/split.md. Exits non-zero if the run fails or a figure is missing.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "mismatch_split"
DECK = "bench/mismatch_split.sp"
CORNER = "typical"
C1_NODE_PF = 1.000   # C1's node at typical, the two units with the drawn node's parasitics (circuit/fvc.sp,
                     # bench fvc's c1_node_pf); only the units' share of it varies with their mismatch

# Converter groups, in the table's order; every other device of circuit/fvc.sp falls in "others".
GROUPS = (
    ("NMOS mirror MN0/MN1", ("xmn0", "xmn1")),
    ("regulated cascode MNr/MN1c", ("xmnr", "xmn1c")),
    ("PMOS mirror MP0/MP1", ("xmp0", "xmp1")),
    ("MP5 (MNr's load)", ("xmp5",)),
    ("PMOS cascodes MP0c/MP1c/MP5c", ("xmp0c", "xmp1c", "xmp5c")),
)
OTHERS = "others (cascode bias, start-up, power-up bypass, switches, vrb buffer, current outputs)"


def fail(message: str) -> None:
    sys.exit(f"mismatch_split: {message}")


def kit_file(name: str) -> str:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models", name)
    if not os.path.exists(path):
        fail(f"kit file {path} not found")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def kit_numbers() -> dict[str, float]:
    """The kit's local mismatch sigmas, by name as the kit spells them, and the MIM's."""
    text = kit_file("sg13g2_moslv_mismatch.lib")
    numbers = {}
    for kind in ("nmos", "pmos"):
        for what in ("delvto", "factuo", "dw", "dl"):
            name = f"sg13g2_lv_{kind}_{what}_mm"
            found = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
            if not found:
                fail(f"{name} not found in the kit's sg13g2_moslv_mismatch.lib")
            numbers[name] = float(found.group(1))
    text = kit_file("capacitors_mod_mismatch.lib")
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not found:
        fail("cap_carea_mm not found in the kit's capacitors_mod_mismatch.lib")
    numbers["cap_carea_mm"] = float(found.group(1))
    # the MIM unit's capacitance: area term CJ = cap_carea (cornerCAP.lib, cap_typ) and perimeter term CJSW
    found = re.search(r"\.LIB\s+cap_typ\s.*?\.param\s+cap_carea\s*=\s*(\S+)", kit_file("cornerCAP.lib"), re.S | re.I)
    jsw = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*(\S+?)\)", kit_file("capacitors_mod.lib"), re.I)
    if not found or not jsw:
        fail("the MIM's area and perimeter capacitance not found in the kit's cornerCAP.lib / capacitors_mod.lib")
    numbers["cap_carea"] = float(found.group(1))
    numbers["cmim_cjsw"] = float(jsw.group(1))
    return numbers


def value(text: str) -> float:
    """A SPICE number with its scale suffix (8u, 17.785u, 1.5e-15)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        fail(f"cannot read the number {text!r}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def devices(path: str, subckt: str) -> dict[str, str]:
    """Every sg13_lv MOS device of the subcircuit, by ngspice's lower-case instance name: its type."""
    found, inside = {}, False
    with open(os.path.join(ROOT, path), encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
                inside = True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX" and len(words) > 5 and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
                found[words[0].lower()] = words[5].lower()[-4:]
    if not found:
        fail(f"no MOS device of subcircuit {subckt} found in {path}")
    return found


def c1_units(path: str) -> list[tuple[float, float]]:
    """C1's cap_cmim units (w, l in um) from the converter's netlist."""
    units = []
    with open(os.path.join(ROOT, path), encoding="utf-8") as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if len(words) > 3 and words[0].lower().startswith("xc1") and words[1].lower() == "c1" and words[3] == "cap_cmim":
                size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                units.append((value(size["w"]) * 1e6, value(size["l"]) * 1e6))
    if not units:
        fail(f"no C1 unit (XC1*, cap_cmim on c1) found in {path}")
    return units


def scratch_config(config: str, path: str) -> None:
    """The configuration's include line and its [library] and [spice] tables, and one [[bench]] for the deck."""
    with open(os.path.join(ROOT, config), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    keep, table = [], None
    for line in lines:
        header = re.match(r"^\s*(\[\[?)\s*([^\]]+?)\s*\]\]?\s*(#.*)?$", line)
        if header:
            table = header.group(1) + header.group(2)
        if table is None and re.match(r"^\s*include\s*=", line):
            keep.append(line)
        elif table in ("[library", "[spice") and not line.lstrip().startswith("#"):
            keep.append(line)
    keep += ["", "[[bench]]", f'name = "{BENCH}"', f'deck = "{DECK}"', "minutes = 20", ""]
    text = "\n".join(keep)
    parsed = tomllib.loads(text)
    if "include" not in parsed or "library" not in parsed or "spice" not in parsed:
        fail(f"the scratch configuration lacks the include line, [library] or [spice] of {config}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# Scratch configuration written by scripts/mismatch_split.py from {config}: its include line,\n"
                     f"# [library] and [spice], and the bench {DECK}. Not a sign-off configuration.\n" + text)


def run(config: str, out: str) -> str:
    scratch = out.rstrip("/") + ".toml"
    os.makedirs(os.path.dirname(os.path.join(ROOT, scratch)) or ".", exist_ok=True)
    scratch_config(config, os.path.join(ROOT, scratch))
    command = ["signoff", "sim", scratch, BENCH, "--corner", CORNER, "--schematic", "--out", out]
    print("== " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout[-2000:])
    sys.stderr.write(done.stderr[-2000:])
    log = os.path.join(ROOT, out, "spec", BENCH, CORNER, "run.log")
    if done.returncode != 0:
        fail(f"signoff sim exited {done.returncode}; see {log}")
    return log


def figures(log: str) -> dict[str, float]:
    if not os.path.exists(log):
        fail(f"{log} not found")
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.I)]
    if errors:
        fail(f"the run printed errors ({log}):\n  " + "\n  ".join(errors[:10]))
    found = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[name] = float(number)
        except ValueError:
            fail(f"figure {name} is not a number: {number!r} ({log})")
    return found


def need(found: dict[str, float], name: str) -> float:
    if name not in found or not math.isfinite(found[name]):
        fail(f"figure {name} missing from the run")
    return found[name]


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/rhotick.toml")
    parser.add_argument("--out", default="build/mismatch_split")
    parser.add_argument("--log", help="read this run.log of bench mismatch_split instead of running it")
    args = parser.parse_args()

    kit = kit_numbers()
    fvc = devices("circuit/fvc.sp", "fvc")
    opamp = devices("circuit/opamp.sp", "opamp")
    units = c1_units("circuit/fvc.sp")
    log = args.log or run(args.config, args.out)
    found = figures(log)

    def sigmas(kind: str, w_um: float, l_um: float, area: float) -> tuple[float, float]:
        """The kit's sigma of delvto (V) and of ln(current factor): factuo with w and l."""
        root = math.sqrt(area)
        s_vt = kit[f"sg13g2_lv_{kind}_delvto_mm"] / root
        s_b = math.hypot(kit[f"sg13g2_lv_{kind}_factuo_mm"] / root,
                         kit[f"sg13g2_lv_{kind}_dw_mm"] / (w_um * 1e-6), kit[f"sg13g2_lv_{kind}_dl_mm"] / (l_um * 1e-6))
        return s_vt, s_b

    vref = need(found, "vref_v")
    rows = []   # device, kind, w, l, area, sens_vt, sigma_vt (mV), part of f from Vt (%), from the current factor (%)
    for name, kind in fvc.items():
        w, l, area = (need(found, f"{q}_{name}") for q in ("w_um", "l_um", "area_um2"))
        s_vt, s_b = sigmas(kind, w, l, area)
        sens = need(found, f"dlni_dvt_{name}")
        rows.append((name, kind, w, l, area, sens, 1e3 * s_vt, 100 * abs(sens) * s_vt,
                     100 * abs(need(found, f"dlni_dlnb_{name}")) * s_b))
    oa_rows, vos_vt2, vos_b2 = [], 0.0, 0.0
    for name, kind in opamp.items():
        w, l, area = (need(found, f"{q}_oa_{name}") for q in ("w_um", "l_um", "area_um2"))
        s_vt, s_b = sigmas(kind, w, l, area)
        sens = need(found, f"dvos_dvt_{name}")
        v_vt, v_b = abs(sens) * s_vt, abs(need(found, f"dvos_dlnb_{name}")) * s_b
        vos_vt2 += v_vt ** 2
        vos_b2 += v_b ** 2
        oa_rows.append((name, kind, w, l, area, sens, 1e3 * s_vt, 1e3 * v_vt, 1e3 * v_b))

    # C1: each unit's whole capacitance scaled by its own draw; the kit's cmim_core takes w and l in um, so
    # its CJ is F/um2 and CJSW F/um
    c_units = [kit["cap_carea"] * w * l + kit["cmim_cjsw"] * 2 * (w + l) for w, l in units]
    c_sigma = math.sqrt(sum((c * kit["cap_carea_mm"] / math.sqrt(w * l)) ** 2 for c, (w, l) in zip(c_units, units)))
    c1_pct = 100 * c_sigma / (C1_NODE_PF * 1e-12)

    table = []
    grouped = set()
    for title, names in GROUPS:
        members = [row for row in rows if row[0] in names]
        if len(members) != len(names):
            fail(f"group {title}: devices {names} not all in circuit/fvc.sp")
        grouped.update(names)
        table.append((title, math.sqrt(sum(r[7] ** 2 for r in members)), math.sqrt(sum(r[8] ** 2 for r in members))))
    others = [row for row in rows if row[0] not in grouped]
    table.append((OTHERS, math.sqrt(sum(r[7] ** 2 for r in others)), math.sqrt(sum(r[8] ** 2 for r in others))))
    vos_vt, vos_b = math.sqrt(vos_vt2), math.sqrt(vos_b2)
    table.append((f"op-amp offset, sigma Vos {1e3 * math.hypot(vos_vt, vos_b):.2f} mV over Vref {vref:.2f} V",
                  100 * vos_vt / vref, 100 * vos_b / vref))
    table.append((f"C1, {len(units)} MIM units of {units[0][0]:.3g} x {units[0][1]:.3g} um", 0.0, c1_pct))
    rss_vt = math.sqrt(sum(t[1] ** 2 for t in table))
    rss_b = math.sqrt(sum(t[2] ** 2 for t in table))
    rss = math.hypot(rss_vt, rss_b)

    out = []
    out.append(f"Mismatch split at {CORNER}, schematic: bench {DECK} ({log}); charge current "
               f"{need(found, 'i_charge_ua'):.4f} uA at V_C1 = 0.2 V, op-amp systematic offset {need(found, 'vos_mv'):.3f} mV")
    out.append("Kit (sg13g2_moslv_mismatch.lib, capacitors_mod_mismatch.lib): sigma Vt "
               f"{1e3 * kit['sg13g2_lv_nmos_delvto_mm']:.2f} mV.um (NMOS), {1e3 * kit['sg13g2_lv_pmos_delvto_mm']:.2f} mV.um (PMOS); "
               f"factuo {100 * kit['sg13g2_lv_nmos_factuo_mm']:.2f} / {100 * kit['sg13g2_lv_pmos_factuo_mm']:.2f} %.um; "
               f"w {1e9 * kit['sg13g2_lv_nmos_dw_mm']:.0f} nm, l {1e9 * kit['sg13g2_lv_nmos_dl_mm']:.0f} nm; MIM {100 * kit['cap_carea_mm']:.0f} %.um")
    out.append("")
    out.append("| group | sigma f from Vt (%) | from current factor (factuo, w, l) or MIM (%) | both (%) |")
    out.append("|---|---|---|---|")
    for title, vt, b in table:
        out.append(f"| {title} | {vt:.3f} | {b:.3f} | {math.hypot(vt, b):.3f} |")
    out.append(f"| root sum of squares | {rss_vt:.3f} | {rss_b:.3f} | {rss:.3f} |")
    out.append("")
    out.append("Not in this split (no DC operating point sees them): phc's width from the pulse generator's delay copies "
               "(plan 0.2%), the switches' charge (plan 0.1%), the resistors' mismatch (rppd: the cascode bias and the "
               "gate-line filters, no DC current ratio).")
    out.append("")
    out.append("Converter devices, largest first: d ln(I_charge)/d Vt (1/V), sigma Vt (mV), sigma f from Vt and from the current factor (%)")
    out.append("| device | type | W/L (um) | area (um2) | dlnI/dVt | sigma Vt | Vt part | beta part |")
    out.append("|---|---|---|---|---|---|---|---|")
    for r in sorted(rows, key=lambda r: -math.hypot(r[7], r[8])):
        if math.hypot(r[7], r[8]) >= 0.001:
            out.append(f"| {r[0][1:].upper()} | {r[1]} | {r[2]:g}/{r[3]:g} | {r[4]:.3g} | {r[5]:.3f} | {r[6]:.3f} | {r[7]:.3f} | {r[8]:.3f} |")
    small = [r[0][1:].upper() for r in rows if math.hypot(r[7], r[8]) < 0.001]
    out.append(f"Under 0.001% each: {', '.join(small)}")
    out.append("")
    out.append("Op-amp devices, largest first: dVos/dVt (V/V), sigma Vt (mV), sigma Vos from Vt and from the current factor (mV)")
    out.append("| device | type | W/L (um) | area (um2) | dVos/dVt | sigma Vt | Vt part | beta part |")
    out.append("|---|---|---|---|---|---|---|---|")
    for r in sorted(oa_rows, key=lambda r: -math.hypot(r[7], r[8])):
        out.append(f"| {r[0][1:].upper()} | {r[1]} | {r[2]:g}/{r[3]:g} | {r[4]:.3g} | {r[5]:.3f} | {r[6]:.3f} | {r[7]:.3f} | {r[8]:.3f} |")
    text = "\n".join(out)
    print(text)
    folder = os.path.dirname(os.path.abspath(log)) if args.log else os.path.join(ROOT, args.out)
    with open(os.path.join(folder, "split.md"), "w", encoding="utf-8") as handle:
        handle.write(text + "\n")


if __name__ == "__main__":
    main()
