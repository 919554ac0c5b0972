#!/usr/bin/env python3
"""Block runs of allur_rect with allur_aux at other sizes, each behind a match solved from its own pin."""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

from tools.impedance import load, parallel_rc
from tools.lmatch import lmatch

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQ = 900e6
CORNER_LIBS = """\
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
"""

# cmim sides of the reference values
BASE_PUMP_PF = 0.6
BASE_PUMP_SIDE_UM = 20.0
BASE_STORE_SIDE_UM = 28.3
BASE_GATE_SIDE_UM = 10.0
BASE_AUX_SIDE_UM = 5.5
BASE_AUX_LOW_SIDE_UM = 4.5

PRESET_NODES = ["vout", "xrect.n2", "xrect.n4", "xrect.n6",
                "b1", "b2", "b3", "b4", "b5", "xaux.top"]


class SizeError(Exception):
    pass


def _resize(text, names, **values):
    """Set w= and l= (in um) on the instances listed in names; every one must be there."""
    lines = text.splitlines()
    for name in names:
        hits = [n for n, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(hits) != 1:
            raise SizeError(f"{name}: found {len(hits)} times")
        line = lines[hits[0]]
        for key, value in values.items():
            line, count = re.subn(rf"\b{key}=[0-9.]+u\b", f"{key}={value:.4g}u", line, count=1)
            if count != 1:
                raise SizeError(f"{name}: no {key}= in {line!r}")
        lines[hits[0]] = line
    return "\n".join(lines) + "\n"


def sized_cells(rect, aux, width_um=None, pump_pf=None, aux_scale=None, aux_low_scale=None,
                gate_scale=None):
    """Return allur_rect and allur_aux with some sizes set, the rest left as drawn.

    width_um sets D1 to D8, with the replicas at half. pump_pf sets the four pumps and the
    storage at twice the pump. gate_scale sets the gate capacitors against 150 fF, aux_scale
    the top four auxiliary pumps against 45 fF and aux_low_scale the bottom two against 30 fF.
    """
    for name, value in (("width_um", width_um), ("pump_pf", pump_pf), ("aux_scale", aux_scale),
                        ("aux_low_scale", aux_low_scale), ("gate_scale", gate_scale)):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise SizeError(f"{name} must be a positive number, got {value}")

    if width_um is not None:
        rect = _resize(rect, [f"XD{k}" for k in range(1, 9)], w=width_um)
        rect = _resize(rect, [f"XMR{k}" for k in range(1, 6)], w=width_um / 2)
    if pump_pf is not None:
        area = math.sqrt(pump_pf / BASE_PUMP_PF)
        rect = _resize(rect, ["XCP1", "XCP3", "XCP5", "XCP7"],
                       w=BASE_PUMP_SIDE_UM * area, l=BASE_PUMP_SIDE_UM * area)
        rect = _resize(rect, ["XCS2", "XCS4", "XCS6"],
                       w=BASE_STORE_SIDE_UM * area, l=BASE_STORE_SIDE_UM * area)
    if gate_scale is not None:
        side = BASE_GATE_SIDE_UM * math.sqrt(gate_scale)
        rect = _resize(rect, ["XCG1", "XCG3", "XCG5", "XCG7", "XCC2", "XCC4", "XCC6", "XCC8"],
                       w=side, l=side)
    if aux_scale is not None:
        side = BASE_AUX_SIDE_UM * math.sqrt(aux_scale)
        aux = _resize(aux, ["XCP3", "XCP4", "XCP5", "XCP6"], w=side, l=side)
    if aux_low_scale is not None:
        side = BASE_AUX_LOW_SIDE_UM * math.sqrt(aux_low_scale)
        aux = _resize(aux, ["XCP1", "XCP2"], w=side, l=side)
    return rect, aux


def subckt(text, name):
    """The lines from .subckt NAME to its .ends, for an extracted netlist."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise SizeError(f"no subcircuit {name}")
    return match.group(0)


def deck(pin_dbm, lmatch_h, cmatch_f, presets, tmin_us, tmax_us, pdk, drift_mv=1.0):
    ics = " ".join(f"v({node})={presets[node]:.5g}" for node in PRESET_NODES)
    checks = "\n".join(
        f"meas tran p{k} find v({node}) at=1n\n"
        f"let preset_err = max(preset_err, abs(p{k} - {presets[node]:.5g}))"
        for k, node in enumerate(PRESET_NODES))
    finals = "\n".join(
        f"meas tran f{k} avg v({node}) from=$&te9 to=$&tend\necho \"final {node} $&f{k}\""
        for k, node in enumerate(PRESET_NODES))
    saves = " ".join(f"v({node})" for node in PRESET_NODES)
    return f"""\
* allur_rect with allur_aux at one size, at tt
{CORNER_LIBS.format(pdk=pdk)}
.param iload=1e-05
.include cells.sp
.include {ROOT}/benches/rf_source.sp
.param pav = {{1e-3*pwr(10, {pin_dbm}/10)}}

.param amp = {{sqrt(400*1e-3*pwr(10, {pin_dbm}/10))}}
bsrc open 0 v = {{amp}}*min(1, time/10n)*sin(2*pi*900e6*time)
rsrc open a 50
lm a b {lmatch_h:.6g}
rlm b rfm {2 * math.pi * FREQ * lmatch_h / 30:.6g}
cm rfm 0 {cmatch_f:.6g}
vsense rfm rf 0
xrect rf 0 vout b1 b2 b3 b4 b5 allur_rect
xaux rf 0 vout b1 b2 b3 b4 b5 allur_aux
xstore vout 0 cap_cmim w=81.6u l=81.6u
xload vout 0 rload iload={{iload}}
beff eff 0 v = {{100*iload/pav}}*v(vout)*v(vout)

* held during the operating point only
.ic {ics}

.options method=gear reltol=1e-4 rshunt=1e11
.control
set num_threads=1
save v(rf) i(vsense) v(eff) {saves}

* settling loop of benches/compare.sp, to a tighter drift, because the bias chain
* creeps with a time constant of microseconds
setplot const
let tend = {tmin_us}u
let rounds = 0
stop when time > $&tend
tran 25p {tmax_us}u 0 25p
let busy = 1
while busy > 0
  let te0 = tend - 0.5u
  let te1 = tend - 0.4u
  let te9 = tend - 0.1u
  let settle_a = 0
  let settle_b = 1
  meas tran settle_a avg v(vout) from=$&te0 to=$&te1
  meas tran settle_b avg v(vout) from=$&te9 to=$&tend
  let busy = 1000*abs(settle_b - settle_a) gt {drift_mv} and tend lt {tmax_us}u - 0.25u
  let rounds = rounds + 1
  let busy = busy and rounds lt 20
  if busy > 0
    let tend = min(tend + 0.5u, {tmax_us}u)
    delete all
    if tend lt {tmax_us}u
      stop when time > $&tend
    end
    resume
  end
end
let settle_us = 1e6*tend
echo "settle_us = $&settle_us"

let preset_err = 0
{checks}
let preset_err_mv = 1000*preset_err
echo "preset_err_mv = $&preset_err_mv"

meas tran vout_v avg v(vout) from=$&te0 to=$&tend
meas tran eff_pct avg v(eff) from=$&te0 to=$&tend
meas tran vout_first avg v(vout) from=$&te0 to=$&te1
meas tran vout_last avg v(vout) from=$&te9 to=$&tend
let vout_drift_mv = 1000*(vout_last - vout_first)
echo "vout_v = $&vout_v"
echo "eff_pct = $&eff_pct"
echo "vout_drift_mv = $&vout_drift_mv"
{finals}

let tw0 = tend - 20/900e6
let nt = length(time)
let first = floor(nt - mean(time ge tw0)*nt + 0.5)
let last = nt - 1
let tw = time[first, last]
let vw = v(rf)[first, last]
let iw = i(vsense)[first, last]
setscale tw
settype time tw
wrdata rf_window.txt vw iw
rusage time
.endc
.end
"""


def lower_presets(presets, ratio):
    """Scale the chain's DC nodes by ratio and move each bias node with the node it sits on."""
    chain = ["xrect.n2", "xrect.n4", "xrect.n6", "vout"]
    low = {node: presets[node] * ratio for node in chain}
    for k, node in enumerate(["b2", "b3", "b4", "b5"]):
        low[node] = presets[node] - (presets[chain[k]] - low[chain[k]])
    low["b1"] = presets["b1"]
    low["xaux.top"] = presets["xaux.top"] - (presets["vout"] - low["vout"])
    return low


def parse_log(text):
    """Read the echoed figures of one run; every figure must be there exactly once."""
    figures, finals = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            if words[0] in figures:
                raise SizeError(f"{words[0]} printed twice")
            figures[words[0]] = float(words[2])
        elif len(words) == 3 and words[0] == "final":
            finals[words[1]] = float(words[2])
    for name in ("settle_us", "preset_err_mv", "vout_v", "eff_pct", "vout_drift_mv"):
        if name not in figures:
            raise SizeError(f"{name} missing from the log")
    missing = [node for node in PRESET_NODES if node not in finals]
    if missing:
        raise SizeError(f"final values missing for {', '.join(missing)}")
    return figures, finals


def run(folder, pin_dbm, match, presets, tmin_us, tmax_us, pdk):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(pin_dbm, *match, presets, tmin_us, tmax_us, pdk))
    osdi = sorted(pathlib.Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        + [f"osdi {path}" for path in osdi]) + "\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    figures, finals = parse_log((folder / "run.log").read_text())
    (folder / "finals.json").write_text(json.dumps(finals, indent=1))
    figures["rp_ohm"], cp = parallel_rc(*load(folder / "rf_window.txt"), FREQ)
    figures["cp_pf"] = cp * 1e12
    return figures, finals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--width", type=float, help="D1 to D8 in um")
    parser.add_argument("--pump", type=float, help="main pumps in pF")
    parser.add_argument("--aux", type=float, help="aux pumps 3 to 6 against 45 fF")
    parser.add_argument("--aux-low", type=float, help="aux pumps 1 and 2 against 30 fF")
    parser.add_argument("--gate", type=float, help="gate capacitors against 150 fF")
    parser.add_argument("--rect-netlist", type=pathlib.Path,
                        help="take allur_rect from this netlist (an extraction) as it is")
    parser.add_argument("--match", type=float, nargs=2, default=[55.36, 0.3243],
                        metavar=("NH", "PF"), help="first match")
    parser.add_argument("--presets", type=pathlib.Path, required=True,
                        help="JSON of the preset nodes at -10 dBm")
    parser.add_argument("--rounds", type=int, default=5, help="most match rounds")
    parser.add_argument("--pdk", default="/opt/pdk")
    args = parser.parse_args(argv)

    rect, aux = sized_cells((ROOT / "cells/allur_rect.sp").read_text(),
                            (ROOT / "cells/allur_aux.sp").read_text(),
                            args.width, args.pump, args.aux, args.aux_low, args.gate)
    if args.rect_netlist:
        rect = subckt(args.rect_netlist.read_text(), "allur_rect")
    args.folder.mkdir(parents=True, exist_ok=True)
    presets = json.loads(args.presets.read_text())
    match = (args.match[0] * 1e-9, args.match[1] * 1e-12)
    results = []

    # match rounds at -10 dBm, each from the last one's end state
    for round_number in range(1, args.rounds + 1):
        folder = args.folder / f"m{round_number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.sp").write_text(rect + aux)
        figures, presets = run(folder, -10, match, presets, 2.5, 10.0, args.pdk)
        solved = lmatch(figures["rp_ohm"], figures["cp_pf"] * 1e-12, FREQ)
        move = max(abs(s / m - 1) for s, m in zip(solved, match))
        results.append(dict(pin_dbm=-10, round=round_number, lmatch_nh=match[0] * 1e9,
                            cmatch_pf=match[1] * 1e12, move_pct=100 * move, **figures))
        print(json.dumps(results[-1]), flush=True)
        if move < 0.01:
            break
        match = solved
    else:
        raise SizeError(f"match still moves {100 * move:.2f}% after {args.rounds} rounds")
    (args.folder / "presets_10dbm.json").write_text(json.dumps(presets, indent=1))

    # one power down behind the same match
    folder = args.folder / "p11"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text(rect + aux)
    low = lower_presets(presets, 0.85)
    figures, _ = run(folder, -11, match, low, 2.5, 10.0, args.pdk)
    results.append(dict(pin_dbm=-11, round=0, lmatch_nh=match[0] * 1e9,
                        cmatch_pf=match[1] * 1e12, move_pct=float("nan"), **figures))
    print(json.dumps(results[-1]), flush=True)
    (args.folder / "result.json").write_text(json.dumps(
        dict(width_um=args.width, pump_pf=args.pump, aux_scale=args.aux,
             aux_low_scale=args.aux_low, gate_scale=args.gate, runs=results), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
