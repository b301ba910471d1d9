"""The datasheet's tables of figures: generator of the parts of doc/datasheet.md and README.md between the
markers <!-- BEGIN generated ... --> and <!-- END generated -->.

Reads one sign-off run's figures (spec/values.csv of build/signoff/rhotick: row, corner, value, unit,
netlist), the rows' limits and descriptions from signoff/rhotick.toml and the limits file it includes, and
the jitter bench's printout (spec/jitter/CORNER/run.log of the run given by --jitter-run: signoff runs no
bench that no row uses, so the jitter figures come from `signoff sim ... jitter` runs). Writes a table of every row of the specification
and of the project's own block rows, with limit, typical, slow and fast and the netlist of each figure; a
row with no figure in the run says so ('no figure'), never a blank or a zero.

    python3 scripts/datasheet_table.py [RUN] --run-name "sign-off run of commit ..." \
        --jitter-run DIR --jitter-run-name "design runs of ..."
"""

from __future__ import annotations

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow", "fast")
# each document and the tables that it must hold
DOCS = {os.path.join(ROOT, "doc", "datasheet.md"): {"spec", "blocks", "jitter"},
        os.path.join(ROOT, "README.md"): {"spec"}}
BEGIN = re.compile(r"<!-- BEGIN generated (\w+) -->")
END = "<!-- END generated -->"


def rows_of(config: str) -> list[dict]:
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows: list[dict] = []
    if "include" in data:
        rows += rows_of(os.path.join(ROOT, data["include"]))
    return rows + data.get("spec", [])


def limit(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    text = ", ".join(parts)
    if "statistic" in row:
        text = f"{row['statistic']} {text} ({row.get('samples', '?')} samples)"
    return text


def fmt(value: str) -> str:
    number = float(value)
    return f"{number:.4g}"


def spec_table(rows: list[dict], values: dict, locked: set[str]) -> list[str]:
    out = ["| row | what | limit | typical | slow | fast | unit | netlist |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["name"] not in locked:
            continue
        out.append(table_line(row, values))
    return out


RUN = ""   # the run folder, set by main


def printed(row: dict, corner: str) -> str | None:
    """A figure that the bench printed at a corner where signoff recorded none: signoff leaves a row's every
    figure out of values.csv when one of its corners gave no value, so the bench's own printout is read."""
    bench, _, name = row.get("figure", "").partition(".")
    for log in ("post.log", "run.log", "command.log"):
        try:
            with open(os.path.join(RUN, "spec", bench, corner, log), encoding="utf-8", errors="replace") as handle:
                match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", handle.read(), re.M)
        except OSError:
            continue
        if match:
            return match.group(1)
    return None


EXTRACTED: dict[str, set[str]] = {}   # bench -> the cells it simulates from their extracted netlist, set by main


def extracted_cells(config: str) -> dict[str, set[str]]:
    """For each bench of the configuration, which of the cells that the configuration gives an extracted netlist
    ([[cell]] with `extracted` or `layout`) it simulates: a command bench's `cell` list, or a deck that includes
    circuit/rhotick.sp (every block) or instantiates the cell by name. signoff's values.csv names the netlist
    'schematic' for a bench where only some cells are extracted (its notes list the ones simulated without
    layout), so the tables name the extracted cells from the configuration."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    drawn = {c["name"] for c in data.get("cell", []) if c.get("extracted") or c.get("layout")}
    out: dict[str, set[str]] = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            with open(os.path.join(ROOT, bench["deck"]), encoding="utf-8") as handle:
                text = handle.read()
            whole = re.search(r"^\.include\s+circuit/rhotick\.sp\s*$", text, re.M | re.I)
            used = {c for c in drawn if whole or re.search(rf"^x\S*\s.*\s{c}(\s|$)", text, re.M | re.I)}
        else:
            used = drawn & set(bench.get("cell", []))
        out[bench["name"]] = used
    return out


def netlist_of(row: dict, net: str) -> str:
    cells = EXTRACTED.get(row.get("figure", "").partition(".")[0], set())
    if net == "schematic" and cells:
        return f"extracted {', '.join(sorted(cells))}, other blocks schematic"
    return net


def table_line(row: dict, values: dict) -> str:
    cells, nets = [], set()
    corners = row.get("corners", ["typical"] if "samples" in row else list(CORNERS))   # mismatch: at typical
    for corner in CORNERS:
        if corner not in corners:
            cells.append("-")
        elif (row["name"], corner) in values:
            value, net = values[(row["name"], corner)]
            cells.append(fmt(value))
            nets.add(netlist_of(row, net))
        elif printed(row, corner):
            cells.append(f"{fmt(printed(row, corner))} (not judged)")
        else:
            cells.append("no figure")
    name = row["name"] + (" (stretch)" if row.get("stretch") else "")
    about = row.get("about", "").replace("|", "\\|")
    return (f"| {name} | {about} | {limit(row)} | " + " | ".join(cells) +
            f" | {row.get('unit', '')} | {', '.join(sorted(nets)) or '-'} |")


def block_table(rows: list[dict], values: dict, locked: set[str]) -> list[str]:
    out = ["| row | what | limit | typical | slow | fast | unit | netlist |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["name"] in locked:
            continue
        out.append(table_line(row, values))
    return out


def jitter_table(run: str) -> list[str]:
    out = ["| figure | typical | slow | fast | unit |", "|---|---|---|---|---|"]
    figures = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "jitter", corner, "run.log")
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                text = handle.read()
        except OSError:
            text = ""
        for name in ("i_starve_ua", "sy_white", "jitter_ps", "jitter_ppm"):
            match = re.search(rf"^{name} = (\S+)", text, re.M)
            figures[(name, corner)] = fmt(match.group(1)) if match else "no figure"
    units = {"i_starve_ua": "uA", "sy_white": "1/Hz", "jitter_ps": "ps", "jitter_ppm": "ppm of T"}
    for name, unit in units.items():
        out.append(f"| {name} | " + " | ".join(figures[(name, c)] for c in CORNERS) + f" | {unit} |")
    return out


def fill(doc: str, needed: set[str], parts: dict[str, list[str]]) -> None:
    with open(doc, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    out, skip, done = [], False, set()
    for line in lines:
        match = BEGIN.match(line.strip())
        if match:
            out.append(line)
            out += parts[match.group(1)]
            done.add(match.group(1))
            skip = True
        elif line.strip() == END:
            skip = False
            out.append(line)
        elif not skip:
            out.append(line)
    if not needed <= done:
        sys.exit(f"datasheet_table: markers missing in {doc} for {sorted(needed - done)}")
    with open(doc, "w", encoding="utf-8") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"wrote the tables {', '.join(sorted(done))} in {doc}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "rhotick"))
    parser.add_argument("--run-name", required=True, help="the run that made the figures")
    parser.add_argument("--jitter-run", required=True, help="a folder with spec/jitter/CORNER of the jitter bench")
    parser.add_argument("--jitter-run-name", required=True, help="the runs that made the jitter figures")
    args = parser.parse_args()
    global RUN
    RUN = args.run
    EXTRACTED.update(extracted_cells(os.path.join(ROOT, "signoff", "rhotick.toml")))

    values = {}
    with open(os.path.join(args.run, "spec", "values.csv"), newline="", encoding="utf-8") as handle:
        for item in csv.DictReader(handle):
            where = item["where"].split(",")[0]         # 'typical, sigma/mean of 30 samples' for a statistic
            values[(item["row"], where)] = (item["value"], item["netlist"])
    locked = {row["name"] for row in rows_of(os.path.join(ROOT, "signoff", "rhotick.limits.toml"))}
    rows = rows_of(os.path.join(ROOT, "signoff", "rhotick.toml"))
    note = (f"Figures of the {args.run_name} (generated by scripts/datasheet_table.py from its spec/values.csv; "
            "'not judged': printed by the bench at a corner that the row left unjudged because another corner "
            "gave no value).")
    parts = {
        "spec": [note, ""] + spec_table(rows, values, locked),
        "blocks": [note, ""] + block_table(rows, values, locked),
        "jitter": [f"Printout of the jitter bench in the {args.jitter_run_name}, schematic vco (generated by "
                   "scripts/datasheet_table.py).", ""] + jitter_table(args.jitter_run),
    }
    for doc, needed in DOCS.items():
        fill(doc, needed, parts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
