"""Records of the real-number model outside CI: a temperature ramp and a supply step, generator of
doc/model_temp.png and doc/model_step.png.

The model's parameters against temperature and supply come from the model bench's block simulations
(bench/model.py with MODEL_BLOCKS_ONLY=1: the vco and converter decks, no transistor loop), run by
`signoff sim CONFIG model --corner typical --at ...` at -40, 27 and 85 C on 1.2 V and at 27 C on 1.08 V, one
run at a time. Each converter parameter is the quadratic in temperature through its three values, with the
slope between 1.2 and 1.08 V as its supply coefficient; the ring's temperature terms are those of its point
at 0.50 V (next to lock), its supply slope the chord between 1.2 and 1.08 V at that point.
The model (model/rhotick.sv in bench/model_tb.sv, Icarus) then runs
  temp  from power-up at -40 C, 1.2 V; the temperature ramps to 85 C from 60 us to 20060 us;
  step  from power-up at 27 C, 1.2 V; the supply steps to 1.08 V at 40 us; 90 us in all;
and the model's locked frequency at -40, 27 and 85 C is printed beside the ramp's.

    python3 scripts/model_records.py [--config signoff/rhotick.toml] [--out build/model_records] [--doc doc]

The run folders and the traces stay in --out; the plots need matplotlib (without it they are skipped and
said so). Figures are from the model, with parameters from the netlists that the configuration names (in
signoff/rhotick.toml the core is its extracted netlist).
"""

from __future__ import annotations

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPS = (-40.0, 27.0, 85.0)
VDD = 1.2
VDD_LOW = 1.08
CONVERTER = ("conv_gain", "conv_offset", "step_ratio", "step_offset")
RING_POINT = 2          # vco_v2 = 0.50 V
RAMP = (60.0, 20060.0)  # us: from once the model has settled at -40 C; over 20 ms the loop lags the
                        # ring's temperature drift by 0.002%, over 2 ms it lagged by 0.02%
STEP_AT = 40.0          # us: the model is within 0.001% of lock by then
STEP_STOP = 90.0        # us


def extract(config: str, out: str, at: str) -> tuple[dict[str, float], float]:
    folder = os.path.join(out, "extract_" + at.replace("=-", "_m").replace("=", "_"))
    start = time.monotonic()
    run = subprocess.run(["signoff", "sim", config, "model", "--corner", "typical", "--at", at, "--out", folder],
                         cwd=ROOT, env={**os.environ, "MODEL_BLOCKS_ONLY": "1"}, capture_output=True, text=True)
    cost = time.monotonic() - start
    logs = glob.glob(os.path.join(folder, "spec", "model", "*", "command.log"))
    # without the transistor loop the bench prints no error_pct, so signoff reports the row unmeasured and
    # exits 1; any other failure stops the records
    unmeasured = "no line 'error_pct = number' was printed" in run.stdout + run.stderr
    if (run.returncode != 0 and not unmeasured) or len(logs) != 1:
        sys.exit(f"model_records: signoff sim at {at} failed:\n{run.stdout}{run.stderr}")
    with open(logs[0], encoding="utf-8") as handle:
        values = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)}
    params = os.path.join(os.path.dirname(logs[0]), "model", "params.txt")
    if "f_model_mhz" not in values or not os.path.exists(params):
        sys.exit(f"model_records: no model run in {os.path.dirname(logs[0])}")
    with open(params, encoding="ascii") as handle:            # the model's plusargs, as the bench passed them
        values.update({name: float(number) for name, number in re.findall(r"^\+(\w+)=(\S+)$", handle.read(), re.M)})
    return values, cost


def quadratic(p: list[float]) -> tuple[float, float, float]:
    """p at TEMPS -> (p(27), t1, t2) with p(T) = p(27) + t1 x + t2 x^2, x = T - 27."""
    x1, x2 = TEMPS[0] - TEMPS[1], TEMPS[2] - TEMPS[1]
    d1, d2 = p[0] - p[1], p[2] - p[1]
    t2 = (d1 / x1 - d2 / x2) / (x1 - x2)
    t1 = d1 / x1 - t2 * x1
    return p[1], t1, t2


def model_run(folder: str, plusargs: list[str], extra: list[str]) -> dict[str, float]:
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model_tb")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "rhotick.sv"),
                            os.path.join(ROOT, "bench", "model_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"model_records: iverilog: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", binary, *extra, *plusargs], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"model_records: model run failed: {run.stdout}{run.stderr}")
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def read_trace(path: str) -> list[list[float]]:
    with open(path, encoding="ascii") as handle:
        return [[float(v) for v in line.split()] for line in list(handle)[1:] if line.strip()]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/rhotick.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_records"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)

    runs = {}
    for temp in TEMPS:
        runs[temp], cost = extract(args.config, out, f"temp={temp:g}")
        print(f"extraction at {temp:g} C, {VDD} V: f_model_mhz = {runs[temp]['f_model_mhz']:.6g}, {cost:.0f} s")
    low, cost = extract(args.config, out, f"vdd={VDD_LOW}")
    print(f"extraction at 27 C, {VDD_LOW} V: f_model_mhz = {low['f_model_mhz']:.6g}, {cost:.0f} s")
    mid = runs[27.0]

    # the typical corner's parameters at 27 C, 1.2 V, with temperature and supply terms
    params = {name: value for name, value in mid.items()
              if re.fullmatch(r"vdd0|t0|vref|vco_[vf][0-9]|conv_\w+|step_\w+|pg_\w+", name)}
    for name in CONVERTER:
        _, params[f"{name}_t1"], params[f"{name}_t2"] = quadratic([runs[t][name] for t in TEMPS])
        params[f"{name}_v1"] = (low[name] - mid[name]) / (VDD_LOW - VDD)
    lnf = [math.log(runs[t][f"vco_f{RING_POINT}"]) for t in TEMPS]
    _, params["vco_kt1"], params["vco_kt2"] = quadratic(lnf)
    params["vco_ks"] = math.log(low[f"vco_f{RING_POINT}"] / mid[f"vco_f{RING_POINT}"]) / (VDD_LOW - VDD)
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()]
    with open(os.path.join(out, "params.txt"), "w", encoding="ascii") as handle:
        handle.write("\n".join(plusargs) + "\n")
    for name in sorted(params):
        print(f"{name} = {params[name]:.6g}")

    # locked frequency at each temperature, then the ramp
    fixed = {t: model_run(os.path.join(out, "model_fixed"), plusargs, [f"+vdd={VDD}", f"+temp={t:g}"])["f_lock_mhz"]
             for t in TEMPS}
    for t in TEMPS:
        print(f"model at {t:g} C, {VDD} V, locked: {fixed[t]:.6g} MHz (extraction's own: "
              f"{runs[t]['f_model_mhz']:.6g} MHz)")
    ramp_trace = os.path.join(out, "temp_trace.txt")
    model_run(os.path.join(out, "model_temp"), plusargs,
              [f"+vdd={VDD}", f"+temp={TEMPS[0]:g}", f"+temp_end={TEMPS[2]:g}", f"+t_ramp_us={RAMP[0]:g},{RAMP[1]:g}",
               f"+tstop_us={RAMP[1] + 20:g}", f"+trace={ramp_trace}"])
    ramp = [row for row in read_trace(ramp_trace) if RAMP[0] <= row[0] <= RAMP[1]]
    f27 = fixed[27.0]
    drift = max(abs(row[1] / f27 - 1) for row in ramp)
    print(f"temperature ramp -40 to 85 C over {RAMP[1] - RAMP[0]:g} us: f {min(r[1] for r in ramp):.6g} to "
          f"{max(r[1] for r in ramp):.6g} MHz, drift_pct = {100 * drift:.4g} against the 27 C lock")

    step_trace = os.path.join(out, "step_trace.txt")
    model_run(os.path.join(out, "model_step"), plusargs,
              [f"+vdd={VDD}", "+temp=27", f"+vdd_step={VDD_LOW}", f"+t_step_us={STEP_AT:g}",
               f"+tstop_us={STEP_STOP:g}", f"+trace={step_trace}"])
    step = read_trace(step_trace)
    before = [r[1] for r in step if STEP_AT - 10 <= r[0] < STEP_AT]
    after = [r for r in step if r[0] >= STEP_AT]
    f_before = sum(before) / len(before)
    f_after = sum(r[1] for r in after[-20:]) / 20
    peak = max(after, key=lambda r: abs(r[1] / f_before - 1))
    settled = next((r[0] for i, r in enumerate(after) if all(abs(q[1] / f_after - 1) <= 0.001 for q in after[i:])),
                   None)
    print(f"supply step {VDD} to {VDD_LOW} V at {STEP_AT:g} us: f {f_before:.6g} -> {f_after:.6g} MHz "
          f"({100 * (f_after / f_before - 1):+.4g}%), peak {100 * (peak[1] / f_before - 1):+.4g}% at "
          f"{peak[0] - STEP_AT:.3g} us after the step, within 0.1% of final "
          + (f"{settled - STEP_AT:.3g} us after it" if settled is not None else "never"))

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("model_records: matplotlib is not installed; plots skipped")
        return 0
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot([r[4] for r in ramp], [r[1] for r in ramp], lw=1, label=f"ramp, {RAMP[1] - RAMP[0]:g} us")
    ax.plot(list(TEMPS), [fixed[t] for t in TEMPS], "o", label="locked at each extraction")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"rhotick model, typical, {VDD} V: temperature ramp", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(args.doc, "model_temp.png"))
    shown = [r for r in step if r[0] >= STEP_AT - 10]
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot([r[0] for r in shown], [r[1] for r in shown], lw=1, color="C0")
    ax.set_xlabel("time from power-up (us)")
    ax.set_ylabel("frequency of each period (MHz)", color="C0")
    ax.set_ylim(0.9 * min(f_before, f_after), 1.1 * max(f_before, f_after))
    ax2 = ax.twinx()
    ax2.plot([r[0] for r in shown], [r[3] for r in shown], lw=1, color="C1")
    ax2.set_ylabel("vdd (V)", color="C1")
    ax.set_title(f"rhotick model, typical, 27 C: supply step {VDD} to {VDD_LOW} V", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.doc, "model_step.png"))
    print(f"plots: {os.path.join(args.doc, 'model_temp.png')}, {os.path.join(args.doc, 'model_step.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
