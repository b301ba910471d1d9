"""model bench: the real-number model's parameters from block simulations, the model's locked frequency against
the transistor loop's, at the corner.

A command bench. At the corner that signoff sets, it
  1. simulates the vco with div2 (bench/model_vco.sp): the ring frequency at six control voltages and the
     supply slope at 0.50 V;
  2. simulates the pulse generator and core at two clock periods with real clock edges through a kit buffer
     (bench/model_fvc.sp): V_C1 at the end of the charge phase against the half period (gain and offset),
     the integrator's step per cycle against V_C1 (step ratio and offset: the balance point, measured), and
     the pulse generator's edges;
  3. writes the parameters as plusargs to $SIGNOFF_DIR/model/params.txt, compiles model/rhotick.sv with
     bench/model_tb.sv in Icarus and runs the model from power-up to lock at the corner's supply and
     temperature;
  4. simulates the transistor loop near lock (the body of bench/mc.sp, as bench/drift.py does, at the corner's
     own temperature, with a 7 us record in place of its 20 periods and vctl written too; the mean of the last 4
     periods, from a settled window only);
and prints the parameters, f_model_mhz, f_transistor_mhz and error_pct = 100 |f_model/f_transistor - 1|, with
model_vctl_v and transistor_vctl_v (vctl at lock) and transistor_window_drift_pct (the second half of the
averaged periods against the first, as the mc bench prints it).
Each deck is the kit's corner header ($SIGNOFF_HEADER), the cells' netlist ($SIGNOFF_NETLIST) and the deck's
body, run in a folder of its own under $SIGNOFF_DIR, one ngspice at a time (signoff counts this command as one
job, one core). Nothing is shared with other benches or kept between runs. Any failed simulation or figure
that can't be read exits non-zero. cost_<run>_s is each run's wall time.

With MODEL_BLOCKS_ONLY=1 in the environment, step 4 and error_pct are left out: the records outside CI
(scripts/model_records.py) use it to extract the parameters at other temperatures and supplies.
"""

from __future__ import annotations

import bisect
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import clock  # noqa: E402

LAST = 4                # settled periods averaged for the transistor loop's locked frequency, as in the mc bench
LOOP_US = 7             # the transistor loop's record: the near-lock start is within 0.1% of lock
                        # (bench/near_lock.sp), the loop removes 0.34 to 0.38 of its error a cycle, so 5 cycles
                        # settle it to 0.05% and the averaged window follows; 14 periods at the slow corner
MODEL_LAST = 20         # periods averaged for the model's locked frequency
MODEL_TSTOP_US = 60     # the model's record from power-up
VREF = 0.4              # V, the bench's reference (bench/fixture.sp, bench/model_fvc.sp)
SETTLE = 2e-6           # settling after each step of the vco deck (its input filter, bench/model_vco.sp)
FIRST_WINDOW = 1.2e-6   # the vco deck's first window starts after the supply ramp and the ring's start
CYCLES = (1, 2, 3)      # converter cycles read (cycle 0 starts from the operating point)
SETTINGS = re.compile(r"vdd0|t0|vref|vco_v[0-9]")   # parameters that the corner and the decks set: in
                                                   # params.txt, not printed as figures
FATAL = re.compile(r"^(Error|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)", re.I | re.M)


class BenchError(Exception):
    """A simulation failed or a figure can't be read."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: ${name} is not set (this bench runs under signoff)")
    return value


def deck(title: str, header: str, netlist: str, body: list[str]) -> str:
    lines = [f"* {title}", *header.splitlines(), f".include {netlist}"]
    for line in body:                                   # the deck runs in a folder of its own
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def body_of(name: str) -> list[str]:
    with open(os.path.join(ROOT, "bench", name), encoding="ascii") as handle:
        return handle.read().splitlines()[1:]          # without its title line


def ngspice(folder: str, text: str, costs: dict[str, float], name: str) -> None:
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    costs[name] = time.monotonic() - start
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {result.returncode}")
    fatal = FATAL.search(log)
    if fatal:
        raise BenchError(f"{name}: ngspice: {fatal.group(0).strip()}")


def params_of(lines: list[str]) -> dict[str, float]:
    """Numeric .param values of a deck (plain numbers with an optional u or n)."""
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9}
    out = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)=([0-9.]+(?:e-?[0-9]+)?)([un]?)(?=\s|$)", line):
                out[name] = float(number) * scale[unit]
    return out


def value_at(time_: list[float], value: list[float], t: float) -> float:
    i = bisect.bisect_left(time_, t)
    if i <= 0 or i >= len(time_):
        raise BenchError(f"time {t:.4g} s lies outside the record")
    t0, t1 = time_[i - 1], time_[i]
    return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0)


def first_after(edges: list[float], t: float, what: str) -> float:
    i = bisect.bisect_right(edges, t)
    if i >= len(edges):
        raise BenchError(f"no {what} after {t * 1e9:.1f} ns")
    return edges[i]


# --- 1. ring ----------------------------------------------------------------------------------------------------
def ring(folder: str, vdd: float, body: list[str]) -> dict[str, float]:
    """Ring (ck4) frequency at each vctl point, MHz, and the supply slope dln f/dvdd at the point v3."""
    par = params_of(body)
    try:
        points = [par["v1"], par["v2"], par["v3"], par["v4"], par["v5"], vdd - par["vfloor"]]
        ends = [par[f"w{k}"] for k in range(1, 8)]
    except KeyError as missing:
        raise BenchError(f"bench/model_vco.sp has no .param {missing}") from None
    record = clock.read_record(os.path.join(folder, "model_vco.txt"))
    edges = clock.crossings(record.time, record.column("v(ck4)"), vdd / 2)
    bounds = list(zip([FIRST_WINDOW] + [e + SETTLE for e in ends], ends + [record.time[-1]]))
    freq = []
    for start, stop in bounds:
        inside = [e for e in edges if start <= e <= stop]
        if len(inside) < 4:
            raise BenchError(f"vco: {max(len(inside) - 1, 0)} ring periods in {start * 1e6:.2f} to "
                             f"{stop * 1e6:.2f} us, 3 needed")
        freq.append((len(inside) - 1) / (inside[-1] - inside[0]))
    out = {}
    for k, (v, f) in enumerate(zip(points, freq[:6])):
        out[f"vco_v{k}"] = v
        out[f"vco_f{k}"] = f * 1e-6
    out["vco_ks"] = math.log(freq[6] / freq[7]) / (0.04 * vdd)
    return out


# --- 2. converter and pulse generator ---------------------------------------------------------------------------
def converter(folder: str, vdd: float) -> dict[str, float]:
    record = clock.read_record(os.path.join(folder, "model_fvc.txt"))
    t = record.time
    per_copy = {}
    for copy in "ab":
        col = lambda name: record.column(f"v({name})")           # noqa: E731
        ck = col(f"ck_{copy}")
        falls = clock.crossings(t, ck, vdd / 2, rising=False)
        rises = clock.crossings(t, ck, vdd / 2, rising=True)
        phc_r = clock.crossings(t, col(f"phc_{copy}"), vdd / 2, rising=True)
        phc_f = clock.crossings(t, col(f"phc_{copy}"), vdd / 2, rising=False)
        pht_r = clock.crossings(t, col(f"pht_{copy}"), vdd / 2, rising=True)
        pht_f = clock.crossings(t, col(f"pht_{copy}"), vdd / 2, rising=False)
        phr_r = clock.crossings(t, col(f"phr_{copy}"), vdd / 2, rising=True)
        c1 = col(f"xc{copy}.xfvc_c1")                 # the extracted core's name of C1's node
        vctl = col(f"vctl_{copy}")
        if len(falls) < CYCLES[-1] + 2:
            raise BenchError(f"converter copy {copy}: {len(falls)} clock falls, {CYCLES[-1] + 2} needed")
        rows = []
        for k in CYCLES:
            tf, tf_next = falls[k], falls[k + 1]
            tr = first_after(rises, tf, "ck rise")
            pcr = first_after(phc_r, tf, "phc rise")
            pcf = first_after(phc_f, tr, "phc fall")
            ptr = first_after(pht_r, pcf, "pht rise")
            ptf = first_after(pht_f, ptr, "pht fall")
            prr = first_after(phr_r, ptf, "phr rise")
            if not tf < pcr < tr < pcf < ptr < ptf < prr < tf_next:
                raise BenchError(f"converter copy {copy}, cycle {k}: phases out of order")
            rows.append({
                "t_low": tr - tf,
                "vc1": value_at(t, c1, 0.5 * (pcf + ptr)),       # C1 held between S1 opening and S2 closing
                "step": value_at(t, vctl, tf_next - 2e-9) - value_at(t, vctl, tf - 2e-9),
                "d_fall": pcr - tf, "d_rise": pcf - tr, "gap1": ptr - pcf, "pht": ptf - ptr, "gap2": prr - ptf,
            })
        per_copy[copy] = {key: sum(r[key] for r in rows) / len(rows) for key in rows[0]}
    a, b = per_copy["a"], per_copy["b"]
    if not (b["t_low"] > a["t_low"] and b["vc1"] > a["vc1"] and a["step"] > b["step"]):
        raise BenchError("converter: V_C1 does not rise, or the step does not fall, with the half period "
                         f"(V_C1 {a['vc1']:.4f} / {b['vc1']:.4f} V, step {a['step']:.5f} / {b['step']:.5f} V)")
    gain = (b["vc1"] - a["vc1"]) / (b["t_low"] - a["t_low"])             # V/s
    offset = a["vc1"] - gain * a["t_low"]
    ratio = (a["step"] - b["step"]) / (b["vc1"] - a["vc1"])
    v_os = a["vc1"] - VREF + a["step"] / ratio
    out = {
        "conv_gain": gain * 1e-6, "conv_offset": offset, "step_ratio": ratio, "step_offset": v_os,
        "vref": VREF,
    }
    for key in ("d_fall", "d_rise", "gap1", "pht", "gap2"):
        out[f"pg_{key}"] = 0.5e9 * (a[key] + b[key])
    return out


# --- 3. the model in Icarus -------------------------------------------------------------------------------------
def model(folder: str, params: dict[str, float], vdd: float, temp: float, costs: dict[str, float]) -> dict[str, float]:
    os.makedirs(folder, exist_ok=True)
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()]
    with open(os.path.join(folder, "params.txt"), "w", encoding="ascii") as handle:
        handle.write("\n".join(plusargs) + "\n")
    binary = os.path.join(folder, "model_tb")
    start = time.monotonic()
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "rhotick.sv"),
                            os.path.join(ROOT, "bench", "model_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {(build.stdout + build.stderr).strip()}")
    run = subprocess.run(["vvp", "-n", binary, f"+vdd={vdd}", f"+temp={temp}", f"+tstop_us={MODEL_TSTOP_US}",
                          f"+last={MODEL_LAST}", *plusargs], cwd=folder, capture_output=True, text=True)
    costs["model"] = time.monotonic() - start
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^(error|.*fatal)", log, re.I | re.M):
        raise BenchError(f"model: {log.strip()}")
    got = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    try:
        return {"f_model_mhz": float(got["f_lock_mhz"]), "model_lock_us": float(got["lock_us"]),
                "model_vctl_v": float(got["vctl_lock_v"])}
    except (KeyError, ValueError):
        raise BenchError(f"model: no locked frequency in its printout: {log.strip()}") from None


# --- 4. the transistor loop near lock ---------------------------------------------------------------------------
def loop_body() -> list[str]:
    """bench/mc.sp's body, LOOP_US in place of its nper periods, with vctl written beside the clock."""
    edits = {"tran 0.25n $&tstop 0 0.25n": f"tran 0.25n {LOOP_US}u 0 0.25n",
             "save v(clk) i(vsup)": "save v(clk) i(vsup) v(xdut.vctl)",
             "wrdata clk.txt v(clk) i(vsup)": "wrdata clk.txt v(clk) i(vsup) v(xdut.vctl)"}
    body, done = [], set()
    for line in body_of("mc.sp"):
        if line.strip() in edits:
            done.add(line.strip())
            line = edits[line.strip()]
        body.append(line)
    if done != set(edits):
        raise BenchError(f"bench/mc.sp has no line {sorted(set(edits) - done)[0]!r} to lengthen the record")
    return body


def transistors(folder: str, vdd: float) -> dict[str, float]:
    record = clock.read_record(os.path.join(folder, "clk.txt"))
    pers = clock.periods(clock.crossings(record.time, record.column("v(clk)"), vdd / 2))
    freq = clock.settled_frequency(pers, LAST)
    drift = clock.window_drift(pers, LAST)
    start, stop = pers[-LAST][0] - pers[-LAST][1], pers[-1][0]
    vctl = clock.mean_over(record.time, record.column("v(xdut.vctl)"), start, stop)
    return {"f_transistor_mhz": freq * 1e-6, "transistor_window_drift_pct": 100 * abs(drift),
            "transistor_vctl_v": vctl}


def main() -> int:
    header = open(env("SIGNOFF_HEADER"), encoding="utf-8").read()
    netlist = env("SIGNOFF_NETLIST")
    out = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    blocks_only = os.environ.get("MODEL_BLOCKS_ONLY") == "1"
    costs: dict[str, float] = {}
    figures: dict[str, float] = {}
    try:
        vco_body = body_of("model_vco.sp")
        ngspice(os.path.join(out, "vco"), deck("rhotick model bench: vco", header, netlist, vco_body), costs, "vco")
        params = {"vdd0": vdd, "t0": temp}
        params.update(ring(os.path.join(out, "vco"), vdd, vco_body))
        ngspice(os.path.join(out, "fvc"), deck("rhotick model bench: converter", header, netlist,
                                               body_of("model_fvc.sp")), costs, "fvc")
        params.update(converter(os.path.join(out, "fvc"), vdd))
        figures.update({k: v for k, v in params.items() if not SETTINGS.fullmatch(k)})
        gain, offset = params["conv_gain"], params["conv_offset"]
        figures["f_balance_mhz"] = gain / (2 * (VREF + params["step_offset"] - offset))
        figures.update(model(os.path.join(out, "model"), params, vdd, temp, costs))
        if not blocks_only:
            ngspice(os.path.join(out, "loop"), deck("rhotick model bench: transistor loop near lock", header,
                                                    netlist, loop_body()), costs, "loop")
            figures.update(transistors(os.path.join(out, "loop"), vdd))
            figures["error_pct"] = 100 * abs(figures["f_model_mhz"] / figures["f_transistor_mhz"] - 1)
    except (BenchError, clock.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in costs.items():
        print(f"cost_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
