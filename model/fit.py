#!/usr/bin/env python3
"""Parameters of model/allur.va from block simulations at the run's corner."""
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.impedance import fundamental, parallel_rc  # noqa: E402

FREQ = 900e6

# Rectifier block points: pin amplitudes from near sensitivity up to the -8 dBm operating
# point at tt (0.70 to 0.74 V), each with the output held at two voltages.
AMPLITUDES = (0.63, 0.69, 0.75)
VOUTS = (1.0, 1.25)

# The source is stiff, so the pin amplitude hardly moves with the load.
SOURCE_OHM = 10

# Presets of the bias nodes above their own DC node, as the whole circuit settles at -8 dBm,
# tt, and of the auxiliary chain's top node above b5. The top node feeds only gates and
# charges over microseconds from its DC state, and until it is up b4 and b5 sag and the main
# chain delivers almost nothing. A preset off the mark costs settling time, not accuracy.
BIAS_ABOVE = (0.40, 0.55, 0.65, 0.71, 0.61)
TOP_ABOVE = 0.28

# settling of the block runs: the output current's first and last 0.1 us of a 0.4 us window
RECT_FIRST_US = 0.5
RECT_STEP_US = 0.2
# The cap is far past the design's own settling (about 1 us); with the even gates on the wrong
# bias node the 20u chain still moved 0.23 uA at 2.5 us, and the fit must give a figure there too.
RECT_CAP_US = 4.0
RECT_DRIFT_UA = 0.2

# the pin's admittance is read over this many of the last periods
PIN_PERIODS = 45

# shunt current at which the clamp level is read, and the decade either side for its slope
ISHUNT_REF = 10e-6

# The model's bistable node holds its state only if the two thresholds lie more than four of
# its 2 mV transition widths apart.
MIN_HYSTERESIS = 0.01

# The open-circuit voltage bends sharply between the block amplitudes. Its two segments meet
# in a corner rounded over 5 mV of amplitude, which puts it 3.5 mV per V/V of bend off the
# middle point.
VOC_ROUND = 0.005

PRESET_MV = 20.0
JOBS = 3


class FitError(Exception):
    pass


# plain fits

def line(xs, ys):
    """Least-squares (intercept, slope) of ys against xs."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.size < 2 or xs.size != ys.size:
        raise FitError(f"a line needs two or more points, got {xs.size} and {ys.size}")
    if np.ptp(xs) == 0:
        raise FitError("a line through points at one abscissa")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(intercept), float(slope)


def thevenin(vouts, iouts):
    """(voc, rout) of the straight line iout = (voc - vout) / rout through the points."""
    intercept, slope = line(vouts, iouts)
    if not slope < 0:
        raise FitError(f"output current does not fall as the output rises (slope {slope:.3g} A/V)")
    return -intercept / slope, -1 / slope


def crossing(xs, ys, level, rising=True):
    """First x where ys crosses level in the given direction, interpolated linearly."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    above = ys >= level if rising else ys <= level
    hits = np.flatnonzero(~above[:-1] & above[1:])
    if hits.size == 0:
        side = "rise through" if rising else "fall through"
        raise FitError(f"the sweep does not {side} {level:.4g}")
    k = hits[0]
    return float(xs[k] + (level - ys[k]) * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))


# chain, pin and clamp laws

def softplus(x):
    return float(np.logaddexp(0, x))


def chain_law(points):
    """Voc and Rout against pin amplitude from the rectifier block points.

    points holds dicts with amp (the pin's fundamental, V), vout and iout. Points are grouped by
    the amplitude that was asked for (set), each group gives one Thevenin source, voc follows
    two straight segments through the three sources and ln(rout) a straight line in amplitude.
    """
    groups = {}
    for point in points:
        groups.setdefault(point["set"], []).append(point)
    if len(groups) != 3:
        raise FitError(f"the chain law takes three amplitudes, got {len(groups)}")
    amps, vocs, routs = [], [], []
    for key in sorted(groups):
        group = groups[key]
        voc, rout = thevenin([p["vout"] for p in group], [p["iout"] for p in group])
        amps.append(float(np.mean([p["amp"] for p in group])))
        vocs.append(voc)
        routs.append(rout)
    (amp1, amp2, amp3), (voc1, voc2, voc3) = amps, vocs
    slope1 = (voc2 - voc1) / (amp2 - amp1)
    slope2 = (voc3 - voc2) / (amp3 - amp2)
    if not (slope1 > 0 and slope2 > 0):
        raise FitError(f"open-circuit voltage does not rise with amplitude: {vocs}")
    amp_ref = float(np.mean(amps))
    log_ref, log_slope = line(np.subtract(amps, amp_ref), np.log(routs))
    if not log_slope < 0:
        raise FitError("output resistance does not fall with amplitude")
    return {
        "amp_ref": amp_ref,
        "voc_amp1": amp1,
        "voc_amp2": amp2,
        "voc1": voc1,
        "voc_slope1": slope1,
        "voc_slope2": slope2,
        "rout_ref": math.exp(log_ref),
        "rout_decay": -1 / log_slope,
        "table": list(zip(amps, vocs, routs)),
    }


def voc_at(chain, amp):
    """Two straight segments through the three points, with a corner rounded over VOC_ROUND."""
    bend = VOC_ROUND * softplus((amp - chain["voc_amp2"]) / VOC_ROUND)
    lower = chain["voc1"] + chain["voc_slope1"] * (amp - chain["voc_amp1"])
    return lower + (chain["voc_slope2"] - chain["voc_slope1"]) * bend


def rout_at(chain, amp):
    return chain["rout_ref"] * math.exp(-(amp - chain["amp_ref"]) / chain["rout_decay"])


def pin_law(points, chain):
    """The pin's conductance and capacitance against amplitude and output current.

    The conductance is the chain's own loss, a straight line in amplitude, plus the power that
    the output current takes from the pin, iout times nload times the amplitude, as if the
    current were lifted through nload stages of the pin's full swing. All three come from one
    least-squares fit; the capacitance is a straight line in amplitude.
    """
    amps = np.array([p["amp"] for p in points])
    offsets = amps - chain["amp_ref"]
    loads = np.array([2 * p["iout"] / p["amp"] for p in points])
    if np.ptp(loads) == 0:
        raise FitError("the points do not vary the output current")
    matrix = np.column_stack([np.ones_like(offsets), offsets, loads])
    (g0_ref, g0_slope, nload), *_ = np.linalg.lstsq(matrix, [p["g"] for p in points], rcond=None)
    cin_ref, cin_slope = line(offsets, [p["c"] for p in points])
    if not (g0_ref > 0 and cin_ref > 0 and nload > 0):
        raise FitError(f"the pin's own conductance {g0_ref:.3g} S, capacitance {cin_ref:.3g} F "
                       f"or stage count {nload:.3g} is not positive")
    return {"g0_ref": float(g0_ref), "g0_slope": float(g0_slope), "nload": float(nload),
            "cin_ref": cin_ref, "cin_slope": cin_slope}


def shunt_law(vout, ishunt, iref=ISHUNT_REF):
    """(level, slope): the output at iref and the volts per e-fold of shunt current there,
    from the decade below to the decade above."""
    vout, ishunt = np.asarray(vout, float), np.asarray(ishunt, float)
    if np.any(np.diff(vout) <= 0):
        raise FitError("the clamp sweep must rise in vout")
    if np.any(ishunt <= 0):
        ishunt = np.maximum(ishunt, 1e-15)
    log_i = np.log(ishunt)
    level = crossing(vout, log_i, math.log(iref))
    low = crossing(vout, log_i, math.log(iref / 10))
    high = crossing(vout, log_i, math.log(iref * 10))
    return level, (high - low) / math.log(100)


def switch_law(vout, vload, rload, at=(1.0, 1.25)):
    """(ron at 1 V, the vout at which the switch would turn off) from two points."""
    vout, vload = np.asarray(vout, float), np.asarray(vload, float)
    rons = []
    for v in at:
        k = int(np.argmin(abs(vout - v)))
        if abs(vout[k] - v) > 1e-6:
            raise FitError(f"the switch sweep has no point at {v} V")
        drop = vout[k] - vload[k]
        if not drop > 0:
            raise FitError(f"no drop across the switch at {v} V")
        rons.append(drop / (vload[k] / rload))
    # ron = k / (vout - vt) through both points
    (v1, v2), (r1, r2) = at, rons
    vt = (r1 * v1 - r2 * v2) / (r1 - r2)
    if not vt < min(at):
        raise FitError(f"switch resistance does not fall as vout rises ({r1:.4g} and {r2:.4g} ohm)")
    return r1 * (v1 - vt) / (1.0 - vt), vt


# decks

def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{n}.osdi\n" for n in names)


def wire_load(net):
    """The estimated wire load of a top-level net in cells/allur.sp, for the block runs."""
    text = (ROOT / "cells/allur.sp").read_text()
    found = re.findall(rf"^cw_{net}\s+{net}\s+gnd\s+(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise FitError(f"cells/allur.sp: {len(found)} wire loads on {net}, expected one")
    return found[0]


def rect_deck(amp, vout):
    n = [vout / 4, vout / 2, 3 * vout / 4]
    dc = [0.0] + n + [vout]
    bias = " ".join(f"v(b{k + 1})={dc[k] + above:.4f}" for k, above in enumerate(BIAS_ABOVE))
    bias += f" v(xaux.top)={vout + BIAS_ABOVE[4] + TOP_ABOVE:.4f}"
    return f"""ALLUR model fit: rectifier, auxiliary chain and limiter at {amp} V on the pin, vout held at {vout} V
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

bsrc s 0 v = {amp}*min(1, time/10n)*sin(2*pi*{FREQ}*time)
rsrc s rfs {SOURCE_OHM}
vsense rfs rf 0
xrect rf 0 vout b1 b2 b3 b4 b5 allur_rect
xaux rf 0 vout b1 b2 b3 b4 b5 allur_aux
xlim rf 0 vout vref nbias det allur_limit
* bias as after power-good
xbias vout ibias 0 nbias pbias vout allur_bias
cw_rf rf 0 {wire_load('rf')}
vforce vout 0 {vout}
vvref vref 0 {{vref}}
iibias 0 ibias {{ibias}}

* chain and bias presets, held during the operating point
.ic v(xrect.n2)={n[0]:.4f} v(xrect.n4)={n[1]:.4f} v(xrect.n6)={n[2]:.4f}
.ic {bias}
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(rf) i(vsense) i(vforce) v(xrect.n2) v(xrect.n4) v(xrect.n6)
let tend = {RECT_FIRST_US}u
let rounds = 0
stop when time > $&tend
tran 25p {RECT_CAP_US}u 0 25p
let busy = 1
while busy > 0
  let te0 = tend - 0.4u
  let te1 = tend - 0.3u
  let te9 = tend - 0.1u
  let first = 0
  let last = 1
  meas tran first avg i(vforce) from=$&te0 to=$&te1
  meas tran last avg i(vforce) from=$&te9 to=$&tend
  let busy = 1e6*abs(last - first) gt {RECT_DRIFT_UA} and tend lt {RECT_CAP_US - 0.05}u
  let rounds = rounds + 1
  let busy = busy and rounds lt 20
  if busy > 0
    let tend = min(tend + {RECT_STEP_US}u, {RECT_CAP_US}u)
    delete all
    if tend lt {RECT_CAP_US}u
      stop when time > $&tend
    end
    resume
  end
end
let settle_us = 1e6*tend
echo "settle_us = $&settle_us"
let drift_ua = 1e6*abs(last - first)
echo "drift_ua = $&drift_ua"
meas tran iforce avg i(vforce) from=$&te0 to=$&tend
let iout_ua = 1e6*iforce
echo "iout_ua = $&iout_ua"
meas tran n2_start find v(xrect.n2) at=1n
meas tran n4_start find v(xrect.n4) at=1n
meas tran n6_start find v(xrect.n6) at=1n
let preset_err = max(abs(n2_start - {n[0]:.4f}), abs(n4_start - {n[1]:.4f}))
let preset_err = max(preset_err, abs(n6_start - {n[2]:.4f}))
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"
let tpin = tend - {PIN_PERIODS / FREQ:.6e}
echo "tpin = $&tpin"
wrdata pin.txt v(rf) i(vsense)
rusage time
.endc
.end
"""


STATIC_RLOAD = 100e3


def static_deck():
    return f"""ALLUR model fit: clamp, detector, switch and bias on a swept output, no RF
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

vsup vout 0 1.0
xdiv vout 0 tap t12 t18 hys allur_divider
xclamp vout 0 gnds t12 t18 range18 vref nbias pbias hys det allur_clamp
xpgdet vout 0 tap vref nbias pg allur_pgdet
xsw vout 0 pg vload hys allur_switch
xbias vout ibias 0 nbias pbias pg allur_bias
* the limiter with rf on gnd, as its detector and driver hang on vout
xlim 0 0 vout vref nbias det allur_limit
vgnds gnds 0 0
vvref vref 0 {{vref}}
iibias 0 ibias {{ibias}}
* the range strap follows vout once er18's gain is 1
er18 range18 0 vout 0 0
rload vload 0 {STATIC_RLOAD:g}

.options method=gear reltol=1e-4
.control
* each sweep starts from its own operating point and follows its last solution, so the
* detector's up and down sweeps show its two thresholds
dc vsup 0.75 1.05 0.5m
wrdata up.txt v(pg) v(vload) i(vsup) i(vgnds)
dc vsup 1.05 0.75 -0.5m
wrdata down.txt v(pg) v(vload) i(vsup) i(vgnds)
dc vsup 0.95 1.33 0.1m
wrdata range12.txt v(pg) v(vload) i(vsup) i(vgnds)
alter er18 gain=1
dc vsup 1.70 1.86 0.1m
wrdata range18.txt v(pg) v(vload) i(vsup) i(vgnds)
rusage time
.endc
.end
"""


# runs

RUNNING = set()
LOCK = threading.Lock()


def simulate(folder, name, deck, init):
    """Run one deck in its own folder; a failed run or a failed measure is an error."""
    folder.mkdir(parents=True, exist_ok=False)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with LOCK:
        RUNNING.add(process)
    try:
        log, _ = process.communicate()
    finally:
        with LOCK:
            RUNNING.discard(process)
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise FitError(f"ngspice failed in {folder}, see {name}.log")
    if re.search(r"^\s*error", log, re.M | re.I) or "failed!" in log:
        raise FitError(f"an error or a failed measure in {folder / (name + '.log')}")
    return log


def stop_all():
    """End every run still going, so that an error need not wait for the longest run."""
    with LOCK:
        for process in RUNNING:
            process.kill()


def run_deck(folder, name, deck):
    return simulate(folder, name, deck, spiceinit())


def figure(log, name):
    """The one number that a log prints as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise FitError(f"{len(found)} lines of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{name} is '{found[0]}', not a number")
    if not math.isfinite(value):
        raise FitError(f"{name} is {found[0]}")
    return value


def read_columns(path, count):
    """A wrdata file as columns: x, then count vectors (wrdata repeats x before each)."""
    try:
        if not Path(path).read_text().strip():
            raise FitError(f"{path}: no data")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise FitError(f"{path}: {err}")
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise FitError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: not every value is a number")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def rect_point(folder, amp, vout):
    log = run_deck(folder, "rect", rect_deck(amp, vout))
    if figure(log, "preset_err_mv") > PRESET_MV:
        raise FitError(f"{folder}: the presets did not hold, so the operating point failed")
    drift = figure(log, "drift_ua")
    if drift > RECT_DRIFT_UA:
        raise FitError(f"{folder}: output current still moves {drift:.3f} uA at the cap")
    t, (v, i) = read_columns(folder / "pin.txt", 2)
    keep = t >= figure(log, "tpin")
    rp, cp = parallel_rc(t[keep], v[keep], i[keep], FREQ)
    return {
        "set": amp,
        "vout": vout,
        "amp": float(abs(fundamental(t[keep], v[keep], FREQ))),
        "iout": figure(log, "iout_ua") * 1e-6,
        "g": 1 / rp,
        "c": cp,
        "settle_us": figure(log, "settle_us"),
        "drift_ua": drift,
    }


def static_laws(folder, vref):
    run_deck(folder, "static", static_deck())
    return read_static(folder, vref)


def read_static(folder, vref):
    """Detector thresholds, clamp levels and slopes, quiescent conductance and switch, each
    as the model takes it, from the static block's sweeps in folder."""
    laws = {}

    up_v, (up_pg, _, _, _) = read_columns(folder / "up.txt", 4)
    down_v, (down_pg, _, _, _) = read_columns(folder / "down.txt", 4)
    rise = crossing(up_v, up_pg / up_v, 0.5)
    fall = crossing(down_v[::-1], down_pg[::-1] / down_v[::-1], 0.5)
    if not fall < rise - MIN_HYSTERESIS:
        raise FitError(f"power-good falls at {fall:.4f} V, not under its rise at {rise:.4f} V "
                       f"by {MIN_HYSTERESIS * 1000:.0f} mV")
    laws["rise"], laws["fall"] = rise / vref, fall / vref

    v, (pg, vload, isup, ishunt) = read_columns(folder / "range12.txt", 4)
    level, slope = shunt_law(v, ishunt)
    laws["clamp12"], laws["vslope12"] = level / vref, slope
    laws["ron"], laws["von"] = switch_law(v, vload, STATIC_RLOAD)
    quiet = (v > 0.95) & (v < level - 0.01)
    iq = -isup[quiet] - ishunt[quiet] - vload[quiet] / STATIC_RLOAD
    laws["gq"] = float(np.sum(iq * v[quiet]) / np.sum(v[quiet] ** 2))

    v, (_, _, _, ishunt) = read_columns(folder / "range18.txt", 4)
    level, slope = shunt_law(v, ishunt)
    laws["clamp18"], laws["vslope18"] = level / vref, slope
    return laws


def fit(workdir, pool=None):
    """Every model parameter, with the block points behind them, from runs under workdir."""
    vref = float(os.environ["SIGNOFF_VREF"])
    cases = [(amp, vout) for amp in AMPLITUDES for vout in VOUTS]

    def rect(case):
        amp, vout = case
        return rect_point(workdir / f"rect_{amp:.2f}_{vout:.2f}", amp, vout)

    own_pool = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=JOBS)
    try:
        static = pool.submit(static_laws, workdir / "static", vref)
        points = list(pool.map(rect, cases))
        laws = static.result()
    finally:
        if own_pool:
            pool.shutdown()

    chain = chain_law(points)
    pin = pin_law(points, chain)
    params = {key: chain[key] for key in ("amp_ref", "voc_amp1", "voc_amp2", "voc1", "voc_slope1", "voc_slope2",
                                          "rout_ref", "rout_decay")}
    params["voc_round"] = VOC_ROUND
    params.update(pin)
    params.update(laws)
    params["freq"] = FREQ
    return params, points, chain


def model_card(name, params):
    """A .model line for the compiled module."""
    body = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} allur {body}"


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "fit"
    try:
        params, points, chain = fit(workdir)
    except FitError as err:
        sys.exit(f"fit: {err}")
    for point in points:
        print(f"{point['set']:.2f} V set, {point['amp']:.4f} V on the pin, vout {point['vout']:.2f} V: "
              f"{point['iout'] * 1e6:.3f} uA, {1 / point['g']:.0f} ohm, {point['c'] * 1e12:.4f} pF, "
              f"settled at {point['settle_us']:.1f} us")
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(model_card("allur_fit", params))


if __name__ == "__main__":
    main()
