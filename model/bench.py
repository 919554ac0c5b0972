#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model at the run's corner and compare it with the transistors."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402
from tools.sens import Point, verdict  # noqa: E402

POWERS = (-8, -6, -4, -2, 0)
ILOAD = 10e-6

# Points below the clamp level, where the comparison follows the rectifier's own curve rather
# than the clamp: 0.5 dB above the transistors' sensitivity into 10 uA, and the power that gives
# about 1.1 V into 20 uA. Both move with the design, so set them again when its output does.
LOW_10UA_DBM = -10.75
LOW_20UA_DBM = -8.25
LOW_POINTS = ((LOW_10UA_DBM, 10e-6), (LOW_20UA_DBM, 20e-6))

# Each low point is its own transistor run from presets at about its settled state. As a first
# level of the stepped run, the 10 uA point left the -8 dBm level overshooting the clamp level
# by 10 mV and still falling 38 mV over 0.4 us at its 2 us cap.
LOW_VSET = 1.10
LOW_CAP_US = 4.0

# the model's sensitivity sweep
SENS_TOP = -4.0
SENS_BOTTOM = -14.0
SENS_STEP_DB = 0.25

# Presets: the store just under the 1.275 V clamp level, so that the clamp amplifier holds the
# shunt gate off at the operating point, the chain's DC nodes at its quarters, and the bias and
# top nodes as in the rectifier block runs.
VSET = 1.27

# Settling, as in the steady bench: a level ends once vload moves less than SETTLED_MV over the
# last 0.4 us (the transistors' clamp gate less than GATE_MV), and its figure is the mean of
# that window. Run lengths are in microseconds of simulated time.
SETTLED_MV = 3.0
GATE_MV = 10.0
FIRST_US = 1.2
LEVEL_US = 0.6
STEP_US = 0.2
FIRST_CAP_US = 4.0
LEVEL_CAP_US = 2.0
MODEL_SETTLED_MV = 0.5
MODEL_FIRST_US = 1.0
MODEL_CAP_US = 6.0

PRESET_MV = 20.0

# the store, n2, n4 and n6 come first among the transistor presets
CHAIN_PRESETS = 4

# output at which the fitted chain's current at -8 dBm is printed, just under the clamp level
VCHECK = 1.25


class BenchError(Exception):
    pass


def amplitude(power_dbm):
    """Open-circuit amplitude of the 50 ohm source, as benches/rf_source.sp sets it."""
    return math.sqrt(400 * 1e-3 * 10 ** (power_dbm / 10))


def stepped_source():
    """benches/rf_source.sp with its sine's amplitude taken from the node actl."""
    text = (ROOT / "benches/rf_source.sp").read_text()
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt rf_source rf gnd")]
    source = [k for k, line in enumerate(lines) if line.lower().startswith("bsrc open gnd")]
    if len(header) != 1 or len(source) != 1:
        raise BenchError("benches/rf_source.sp: expected one rf_source subcircuit with one bsrc")
    lines[header[0]] = re.sub(r"^\.subckt rf_source rf gnd", ".subckt stepped_source rf gnd actl", lines[header[0]], flags=re.I)
    end = source[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines[source[0]:end] = ["bsrc open gnd v = v(actl)*min(1, time/{tedge})*sin(2*pi*{freq}*time)"]
    return "\n".join(lines)


def settle_level(index, first_us, cap_us, settled_mv, gate):
    """Control lines that run one power level until vload has settled, then print its figures."""
    test = f"1000*abs(sb - sa) gt {settled_mv}"
    gate_meas = ""
    if gate:
        test = f"({test} or 1000*abs(sd - sc) gt {GATE_MV})"
        gate_meas = ("  meas tran sc avg v(xdut.xclamp.gate) from=$&te0 to=$&te1\n"
                     "  meas tran sd avg v(xdut.xclamp.gate) from=$&te9 to=$&tend\n")
    return f"""
* level {index}
let tend = tlevel + {first_us}u
let tcap = tlevel + {cap_us}u
let rounds = 0
delete all
stop when time > $&tend
resume
let busy = 1
while busy > 0
  let te0 = tend - 0.4u
  let te1 = tend - 0.3u
  let te9 = tend - 0.1u
  let sa = 0
  let sb = 1
  let sc = 0
  let sd = 1
  meas tran sa avg v(vload) from=$&te0 to=$&te1
  meas tran sb avg v(vload) from=$&te9 to=$&tend
{gate_meas}  let busy = {test} and tend lt tcap - 0.05u
  let rounds = rounds + 1
  let busy = busy and rounds lt 40
  if busy > 0
    let tend = min(tend + {STEP_US}u, tcap)
    delete all
    stop when time > $&tend
    resume
  end
end
meas tran vload_{index} avg v(vload) from=$&te0 to=$&tend
let drift_{index} = 1000*abs(sb - sa)
let settle_{index} = 1e6*(tend - tlevel)
let tpin = tend - 22n
meas tran pinhi_{index} max v(rf) from=$&tpin to=$&tend
meas tran pinlo_{index} min v(rf) from=$&tpin to=$&tend
let pin_{index} = (pinhi_{index} - pinlo_{index})/2
echo "level {index}: vload = $&vload_{index} drift = $&drift_{index} settle = $&settle_{index} pin = $&pin_{index}"
let tlevel = tend
"""


def stepped_deck(title, dut, powers, presets, first_us, level_us, cap_first, cap_level, settled_mv, gate,
                 iload=ILOAD):
    amps = [amplitude(p) for p in powers]
    total = cap_first + cap_level * (len(powers) - 1) + 1
    control = ["let tlevel = 0", f"let tend = {first_us}u", "stop when time > $&tend",
               f"tran 25p {total}u 0 25p"]
    body = settle_level(0, first_us, cap_first, settled_mv, gate)
    # the first level's run is started by tran, not resumed
    body = body.replace("delete all\nstop when time > $&tend\nresume\nlet busy", "let busy", 1)
    body = body.replace(f"let tend = tlevel + {first_us}u\n", "", 1)
    control.append(body)
    for index, amp in enumerate(amps[1:], 1):
        control.append(f"alter vamp dc = {amp:.6g}")
        control.append(settle_level(index, level_us, cap_level, settled_mv, gate))
    ic = " ".join(f"v({node})={value:.4f}" for node, value in presets)
    starts = ""
    saved = ""
    if gate:
        saved = " ".join(["v(xdut.xclamp.gate)"] + [f"v({node})" for node, _ in presets if node != "vout"])
        starts = "\n".join(f"meas tran v0_{k} find v({node}) at=1n\necho \"start_{k} = $&v0_{k}\""
                           for k, (node, _) in enumerate(presets))
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'cells/allur.sp'}
{stepped_source()}

* source amplitude, stepped by the control lines; the RC softens each step over a few ns
vamp actl 0 dc {amps[0]:.6g}
ramp actl actf 1k
camp actf 0 3p
xsrc rfm 0 actf stepped_source
vsense rfm rf 0
{dut}
vgnds gnds 0 0
vvref vref 0 {{vref}}
iibias 0 ibias {{ibias}}
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vload 0 rload iload={iload:g}

* presets held during the operating point
.ic {ic}
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(vout) v(vload) v(rf) {saved}
{chr(10).join(control)}
{starts}
rusage time
.endc
.end
"""


LEVEL = re.compile(r"^level (\d+): vload = (\S+) drift = (\S+) settle = (\S+) pin = (\S+)\s*$", re.M)


def read_levels(log, count):
    """(vload, drift_mv, settle_us, pin amplitude) of each level, in order; all must be there."""
    found = LEVEL.findall(log)
    indices = [int(k) for k, *_ in found]
    if indices != list(range(count)):
        raise BenchError(f"levels {indices} printed, expected 0 to {count - 1}")
    levels = []
    for index, *values in found:
        try:
            numbers = [float(v) for v in values]
        except ValueError:
            raise BenchError(f"level {index}: not a number in {values}")
        if not all(math.isfinite(v) for v in numbers):
            raise BenchError(f"level {index}: {values}")
        levels.append(tuple(numbers))
    return levels


def worst_error(transistors, model):
    """Largest |model - transistors| over the points, in mV."""
    if len(transistors) != len(model) or not transistors:
        raise BenchError(f"{len(transistors)} transistor points against {len(model)} model points")
    return max(1000 * abs(m - t) for t, m in zip(transistors, model))


def run(folder, name, deck, osdi=None):
    init = fit.spiceinit() + (f"osdi {osdi}\n" if osdi else "")
    return fit.simulate(folder, name, deck, init)


def transistor_presets(vset=VSET):
    n = [vset / 4, vset / 2, 3 * vset / 4]
    dc = [0.0] + n + [vset]
    presets = [("vout", vset), ("xdut.xrect.n2", n[0]), ("xdut.xrect.n4", n[1]), ("xdut.xrect.n6", n[2])]
    presets += [(f"xdut.b{k + 1}", dc[k] + above) for k, above in enumerate(fit.BIAS_ABOVE)]
    presets.append(("xdut.xaux.top", vset + fit.BIAS_ABOVE[4] + fit.TOP_ABOVE))
    return presets


def preset_error(log, presets, nodes=None):
    """Largest distance in mV of a preset node (of the indices in nodes, or any) from its preset,
    1 ns into a transistor run."""
    nodes = range(len(presets)) if nodes is None else nodes
    if not presets or not nodes:
        raise BenchError("no presets to check")
    try:
        return max(1000 * abs(fit.figure(log, f"start_{k}") - presets[k][1]) for k in nodes)
    except FitError as err:
        raise BenchError(f"presets: {err}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    osdi = workdir / "allur.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model/allur.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        sys.exit(f"model: openvaf failed\n{compiled.stdout}{compiled.stderr}")

    transistors_deck = stepped_deck(
        "ALLUR model bench: the whole circuit on transistors, stepped in power",
        "xdut rf 0 gnds vout vload pg 0 vref ibias allur", POWERS, transistor_presets(),
        FIRST_US, LEVEL_US, FIRST_CAP_US, LEVEL_CAP_US, SETTLED_MV, gate=True)

    low_presets = transistor_presets(LOW_VSET)
    low_decks = [stepped_deck(
        f"ALLUR model bench: the whole circuit on transistors at {power:g} dBm into {iload * 1e6:g} uA",
        "xdut rf 0 gnds vout vload pg 0 vref ibias allur", [power], low_presets,
        FIRST_US, LEVEL_US, LOW_CAP_US, LOW_CAP_US, SETTLED_MV, gate=True, iload=iload)
        for power, iload in LOW_POINTS]

    with ThreadPoolExecutor(max_workers=fit.JOBS) as pool:
        try:
            reference = pool.submit(run, workdir / "transistors", "transistors", transistors_deck)
            low_runs = [pool.submit(run, workdir / f"low_{k}", "transistors", deck) for k, deck in enumerate(low_decks)]
            params, points, chain = fit.fit(workdir / "fit", pool)
            card = fit.model_card("allur_fit", params)
            dut = "\n".join([
                "xdut rf 0 gnds vout vload pg 0 vref ibias allur_model",
                ".subckt allur_model rf gnd gnds vout vload pg range18 vref ibias",
                "ndut rf gnd gnds vout vload pg range18 vref ibias allur_fit",
                card,
                ".ends allur_model"])
            model_deck = stepped_deck(
                "ALLUR model bench: the model, stepped in power", dut, POWERS, [("vout", VSET)],
                MODEL_FIRST_US, MODEL_FIRST_US, MODEL_CAP_US, MODEL_CAP_US, MODEL_SETTLED_MV, gate=False)
            sens_powers = [SENS_TOP - SENS_STEP_DB * k for k in range(round((SENS_TOP - SENS_BOTTOM) / SENS_STEP_DB) + 1)]
            sens_deck = stepped_deck(
                "ALLUR model bench: the model stepped down to find its sensitivity", dut, sens_powers,
                [("vout", VSET)], MODEL_FIRST_US, MODEL_FIRST_US, MODEL_CAP_US, MODEL_CAP_US,
                MODEL_SETTLED_MV, gate=False)
            low_model_decks = [stepped_deck(
                f"ALLUR model bench: the model at {power:g} dBm into {iload * 1e6:g} uA", dut, [power],
                [("vout", LOW_VSET)], MODEL_FIRST_US, MODEL_FIRST_US, MODEL_CAP_US, MODEL_CAP_US,
                MODEL_SETTLED_MV, gate=False, iload=iload) for power, iload in LOW_POINTS]
            model = pool.submit(run, workdir / "model", "model", model_deck, osdi)
            sens = pool.submit(run, workdir / "sens", "sens", sens_deck, osdi)
            low_models = [pool.submit(run, workdir / f"low_model_{k}", "model", deck, osdi)
                          for k, deck in enumerate(low_model_decks)]
            model_levels = read_levels(model.result(), len(POWERS))
            sens_levels = read_levels(sens.result(), len(sens_powers))
            low_model_levels = [read_levels(job.result(), 1)[0] for job in low_models]
            log = reference.result()
            levels = read_levels(log, len(POWERS))
            low_logs = [job.result() for job in low_runs]
            low_levels = [read_levels(low_log, 1)[0] for low_log in low_logs]

            # A preset of the store or chain that did not hold means that the operating point
            # failed. The bias nodes conduct into each other with no RF and move 13 to 26 mV in
            # the first ns at tt, so their distance is printed but does not stop the bench.
            runs = [(log, transistor_presets())] + [(low_log, low_presets) for low_log in low_logs]
            preset_err = max(preset_error(text, presets, range(CHAIN_PRESETS)) for text, presets in runs)
            bias_err = max(preset_error(text, presets, range(CHAIN_PRESETS, len(presets))) for text, presets in runs)
        except (FitError, BenchError) as err:
            pool.shutdown(wait=False, cancel_futures=True)
            fit.stop_all()
            sys.exit(f"model: {err}")

    if preset_err > PRESET_MV:
        sys.exit(f"model: transistor presets off by {preset_err:.1f} mV, so the operating point failed")

    for point in points:
        print(f"fit: {point['amp']:.4f} V on the pin, vout {point['vout']:.2f} V: {point['iout'] * 1e6:.3f} uA, "
              f"{1 / point['g']:.0f} ohm, {point['c'] * 1e12:.4f} pF (settled at {point['settle_us']:.1f} us)")
    for amp, voc, rout in chain["table"]:
        print(f"fit: {amp:.4f} V on the pin: voc {voc:.4f} V, rout {rout / 1e3:.2f} kohm")
    print(card)
    for power, (vt, dt, st, pt), (vm, dm, sm, pm) in zip(POWERS, levels, model_levels):
        print(f"{power:+d} dBm: transistors {vt:.4f} V (drift {dt:.2f} mV, {st:.1f} us, pin {pt:.3f} V), "
              f"model {vm:.4f} V (drift {dm:.2f} mV, pin {pm:.3f} V)")
    for (power, iload), (vt, dt, st, pt), (vm, dm, sm, pm) in zip(LOW_POINTS, low_levels, low_model_levels):
        print(f"{power:+.2f} dBm into {iload * 1e6:g} uA: transistors {vt:.4f} V (drift {dt:.2f} mV, {st:.1f} us, "
              f"pin {pt:.3f} V), model {vm:.4f} V (drift {dm:.2f} mV, pin {pm:.3f} V)")
    sens_points = [Point(p, v, d) for p, (v, d, _, _) in zip(sens_powers, sens_levels)]
    figure, bracket = verdict(sens_points)
    if figure is None or bracket is None:
        sys.exit(f"model: no sensitivity between {SENS_BOTTOM} and {SENS_TOP} dBm")

    pin_8dbm = model_levels[0][3]
    drift = max(d for _, d, _, _ in levels + model_levels)
    print(f"err_mv = {worst_error([v for v, *_ in levels], [v for v, *_ in model_levels]):.3f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"preset_err_mv = {preset_err:.3f}")
    print(f"bias_preset_mv = {bias_err:.3f}")
    low_transistors = [v for v, *_ in low_levels]
    print(f"err_low_mv = {worst_error(low_transistors, [v for v, *_ in low_model_levels]):.3f}")
    print(f"drift_low_mv = {max(d for _, d, _, _ in low_levels + low_model_levels):.3f}")
    print(f"vload_low_min_v = {min(low_transistors):.4f}")
    print(f"vload_low_max_v = {max(low_transistors):.4f}")
    print(f"model_vload_8dbm_v = {model_levels[0][0]:.4f}")
    print(f"model_sens_dbm = {figure:.2f}")
    print(f"model_pin_8dbm_v = {pin_8dbm:.4f}")
    voc, rout = fit.voc_at(chain, pin_8dbm), fit.rout_at(chain, pin_8dbm)
    print(f"voc_8dbm_v = {voc:.4f}")
    print(f"rout_8dbm_kohm = {rout / 1e3:.3f}")
    print(f"irect_8dbm_ua = {1e6 * (voc - VCHECK) / rout:.3f}")
    print(f"clamp12_v = {params['clamp12'] * float(os.environ['SIGNOFF_VREF']):.4f}")


if __name__ == "__main__":
    main()
