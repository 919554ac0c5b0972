#!/usr/bin/env python3
"""One rectifier-block run (benches/compare.sp with a chosen rectifier, auxiliary chain and match),
then the pin's parallel R and C and the match they call for."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tools.impedance import load, parallel_rc  # noqa: E402
from tools.lmatch import lmatch  # noqa: E402

FIGURES = ("settle_us", "preset_err_mv", "vout_v", "vout_drift_mv", "eff_pct")


def deck(header, rect, aux, pin_dbm, lm, cm, vset, bias):
    body = (ROOT / "benches/compare.sp").read_text().splitlines()[1:]
    out = ["ALLUR rectifier block, one version behind its own match", f".include {header}"]
    for line in body:
        if line.startswith(".include cells/allur_rect.sp"):
            line = f".include {rect}"
        elif line.startswith(".include cells/allur_aux.sp"):
            line = f".include {aux}"
        elif line.startswith(".include benches/"):
            line = f".include {ROOT / line.split()[1]}"
        elif line.startswith(".end") and not line.startswith(".ends") and not line.startswith(".endc") and not line.startswith(".endif"):
            continue
        out.append(line)
    out += [f".param pin_dbm={pin_dbm} iload=1e-5 lmatch={lm} cmatch={cm} vset={vset}"]
    if bias:
        out.append(".ic " + " ".join(f"v(b{k})={v}" for k, v in enumerate(bias, 1)))
    out.append(".end")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--rect", required=True)
    parser.add_argument("--aux", default=str(ROOT / "cells/allur_aux.sp"))
    parser.add_argument("--header", required=True)
    parser.add_argument("--pin", type=float, default=-10)
    parser.add_argument("--lmatch", type=float, required=True, help="nH")
    parser.add_argument("--cmatch", type=float, required=True, help="pF")
    parser.add_argument("--vset", type=float, default=1.2)
    parser.add_argument("--bias", default="", help="b1..b5 presets, comma separated")
    args = parser.parse_args()
    bias = [float(x) for x in args.bias.split(",")] if args.bias else []
    args.folder.mkdir(parents=True, exist_ok=False)
    (args.folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/osdi/{n}.osdi\n"
            for n in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    text = deck(Path(args.header).resolve(), Path(args.rect).resolve(), Path(args.aux).resolve(),
                args.pin, f"{args.lmatch}n", f"{args.cmatch}p", args.vset, bias)
    (args.folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (args.folder / "run.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {args.folder / 'run.log'}")
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        print(f"{name} = {found[-1] if found else 'missing'}")
    rp, cp = parallel_rc(*load(args.folder / "rf_window.txt"), 900e6)
    lm, cm = lmatch(rp, cp, 900e6)
    print(f"rp_ohm = {rp:.6g}")
    print(f"cp_pf = {cp * 1e12:.6g}")
    print(f"next_lmatch_nh = {lm * 1e9:.4g}")
    print(f"next_cmatch_pf = {cm * 1e12:.4g}")


if __name__ == "__main__":
    main()
