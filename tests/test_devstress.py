"""Tests for tools/devstress.py against known worst cases."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from tests.helpers import assert_fails

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "devstress.py"
CASES = ROOT / "tests" / "cases" / "devstress"
GENERATED = ROOT / "tests" / "cases" / "generated"
DECK = CASES / "two_level.sp"
NETS = ["g1", "d1", "s1", "g2", "d2", "hi", "g3", "xtop.mid"]
NS = 1e-9

# Waveforms are zero but for triangular bumps 0.3 ns wide on each side, one
# event at a time, so each device voltage below is worked out by hand from the
# nets of block.sp and leaf.sp:
#   xtop.xm1       thin   d1 g1 s1 0
#   xtop.xm2       thick  d2 g2 hi hi
#   xtop.xsub.xm3  thin   xtop.mid g3 0 0
GATE_ON_XM1 = {
    2: {"g1": 1.2},                  # xm1 vgs 1.2, vgd 1.2
    5: {"g1": 1.0, "d1": -0.7},      # xm1 vgd 1.7, vgs 1.0, vds 0.7
    6: {"g3": -1.5},                 # xm3 vgs 1.5
    7: {"xtop.mid": 1.6},            # xm3 vds 1.6
    8: {"hi": 2.5, "d2": -0.6},      # xm2 vds 3.1
    9: {"g2": 2.8},                  # xm2 vgs 2.8, which no thin figure may take
}
GATE_ON_XM3 = {
    2: {"g1": 1.2},                  # xm1 vgs 1.2
    3: {"d1": 3.4, "g1": 1.7},       # xm1 vds 3.4, above the thick figure
    4: {"d2": 3.3},                  # xm2 vdg 3.3
    6: {"g3": 1.9, "xtop.mid": 1.0}, # xm3 vgs 1.9
    7: {"xtop.mid": 0.5},
    9: {"g2": 2.8},
}
NEGATIVE = {
    4: {"g1": -1.8, "d1": -1.8},     # xm1 vgs -1.8, vds -1.8
    8: {"hi": -2.0},                 # xm2 vds 2.0
}


def waveforms(events, nets=NETS):
    times = sorted(events)
    t = np.unique(np.concatenate([np.linspace(0, 10 * NS, 701), np.array(times) * NS]))
    voltages = {net: np.zeros_like(t) for net in nets}
    for time, values in events.items():
        shape = np.clip(1 - np.abs(t - time * NS) / (0.3 * NS), 0, None)
        for net, peak in values.items():
            voltages[net] += peak * shape
    return t, voltages


def write_raw(name, t, voltages, binary=True, plot="Transient Analysis", flags="real"):
    """Write the waveforms as ngspice's write does, with kit-internal nodes and a current as decoys."""
    columns = {"time": ("time", t)}
    columns["v(n.xtop.xm1.nsg13_lv_nmos#gp)"] = ("voltage", np.full_like(t, 5.0))
    columns |= {f"v({net})": ("voltage", value) for net, value in voltages.items()}
    columns["i(vg1)"] = ("current", np.full_like(t, 9.0))

    lines = ["Title: devstress test", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(columns)}",
             f"No. Points: {len(t)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, (kind, _)) in enumerate(columns.items())]
    data = np.column_stack([value for _, value in columns.values()])

    GENERATED.mkdir(parents=True, exist_ok=True)
    path = GENERATED / name
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    else:
        rows = [f" {point}" + "".join(f"\t{value:.15e}\n" for value in row) for point, row in enumerate(data)]
        path.write_text("\n".join(lines) + "\nValues:\n" + "".join(rows))
    return path


def run(raw, deck=DECK, *options, cwd=None):
    return subprocess.run([sys.executable, str(TOOL), "--deck", str(deck), "--raw", str(raw),
                           "--root", str(ROOT), *options], capture_output=True, text=True, cwd=cwd)


def results(result):
    """{figure: (value, device, pair, time)} from the tool's output."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = [float(value)]
        else:
            name, _, device, pair, _, time, _ = line.split()
            found[name] += [device, pair.strip("()"), float(time)]
    assert list(found) == ["thin_vgs_max_v", "thin_vds_max_v", "thick_max_v"]
    return found


def check(found, name, value, device, time, pair=None):
    got_value, got_device, got_pair, got_time = found[name]
    assert got_value == pytest.approx(value, abs=1e-3), name
    assert got_device == device, name
    assert got_time == pytest.approx(time * NS, abs=1e-12), name
    if pair:
        assert got_pair == pair, name


# known answers

def test_worst_gate_on_first_device(tmp_path):
    found = results(run(write_raw("devstress_xm1.raw", *waveforms(GATE_ON_XM1)), cwd=tmp_path))
    check(found, "thin_vgs_max_v", 1.7, "xtop.xm1", 5, "vgd")
    check(found, "thin_vds_max_v", 1.6, "xtop.xsub.xm3", 7, "vds")
    check(found, "thick_max_v", 3.1, "xtop.xm2", 8)


def test_worst_gate_on_nested_device(tmp_path):
    found = results(run(write_raw("devstress_xm3.raw", *waveforms(GATE_ON_XM3)), cwd=tmp_path))
    check(found, "thin_vgs_max_v", 1.9, "xtop.xsub.xm3", 6, "vgs")
    check(found, "thin_vds_max_v", 3.4, "xtop.xm1", 3, "vds")
    check(found, "thick_max_v", 3.3, "xtop.xm2", 4)


def test_negative_voltages_count_by_size():
    found = results(run(write_raw("devstress_negative.raw", *waveforms(NEGATIVE))))
    check(found, "thin_vgs_max_v", 1.8, "xtop.xm1", 4, "vgs")
    check(found, "thin_vds_max_v", 1.8, "xtop.xm1", 4, "vds")
    check(found, "thick_max_v", 2.0, "xtop.xm2", 8)


def test_last_window_drops_earlier_events(tmp_path):
    # from 6.5 ns on only the events at 7, 8 and 9 ns remain; over the whole run the worst
    # gate voltage is xm1's 1.7 V at 5 ns
    raw = write_raw("devstress_last.raw", *waveforms(GATE_ON_XM1))
    found = results(run(raw, DECK, "--last", "3.5e-9", cwd=tmp_path))
    check(found, "thin_vgs_max_v", 1.6, "xtop.xsub.xm3", 7, "vgd")
    check(found, "thin_vds_max_v", 1.6, "xtop.xsub.xm3", 7, "vds")
    check(found, "thick_max_v", 3.1, "xtop.xm2", 8)


@pytest.mark.parametrize("last", ["11e-9", "0", "-1e-9", "nan"])
def test_last_window_out_of_range(last):
    raw = write_raw("devstress_last_bad.raw", *waveforms(GATE_ON_XM1))
    result = run(raw, DECK, f"--last={last}")
    assert result.returncode != 0 and "devstress:" in result.stderr


def test_ascii_raw_file():
    found = results(run(write_raw("devstress_ascii.raw", *waveforms(GATE_ON_XM1), binary=False)))
    check(found, "thin_vgs_max_v", 1.7, "xtop.xm1", 5, "vgd")
    check(found, "thin_vds_max_v", 1.6, "xtop.xsub.xm3", 7, "vds")
    check(found, "thick_max_v", 3.1, "xtop.xm2", 8)


def test_small_chunks(monkeypatch, capsys):
    # a few points a chunk, so that every worst case lies past the first one
    sys.path.insert(0, str(TOOL.parent))
    import devstress

    monkeypatch.setattr(devstress, "CHUNK_VALUES", 64)
    raw = write_raw("devstress_chunks.raw", *waveforms(GATE_ON_XM3))
    status = devstress.main(["--deck", str(DECK), "--raw", str(raw), "--root", str(ROOT)])
    output = capsys.readouterr()
    found = results(subprocess.CompletedProcess([], status, output.out, output.err))
    check(found, "thin_vgs_max_v", 1.9, "xtop.xsub.xm3", 6, "vgs")
    check(found, "thin_vds_max_v", 3.4, "xtop.xm1", 3, "vds")
    check(found, "thick_max_v", 3.3, "xtop.xm2", 4)


def test_remove_after_good_read():
    raw = write_raw("devstress_remove.raw", *waveforms(NEGATIVE))
    results(run(raw, DECK, "--remove"))
    assert not raw.exists()


def test_raw_kept_after_bad_read():
    t, voltages = waveforms(NEGATIVE)
    del voltages["xtop.mid"]
    raw = write_raw("devstress_kept.raw", t, voltages)
    assert_fails(run(raw, DECK, "--remove"), "xtop.mid")
    assert raw.exists()


# real ngspice run

REAL_DECK = """devstress check on a real run
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.subckt pair a g dd
* n1 is half of g, and draws only gate current
R1 g n1 1k
R2 n1 0 1k
XM1 dd n1 0 0 sg13_lv_nmos w=1u l=0.13u
XM2 a g 0 0 sg13_hv_nmos w=1u l=0.45u
.ends pair
VA a 0 3.0
VD dd 0 0.4
VG g 0 pulse(0 3.0 1n 0.1n 0.1n 1n 10n)
XDUT a g dd pair
.control
tran 5p 4n
set filetype=binary
write real.raw
.endc
.end
"""


def test_real_ngspice_raw(tmp_path):
    if not shutil.which("ngspice"):
        pytest.skip("ngspice is not on the PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, f"no compiled kit models under {kit}"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (tmp_path / ".spiceinit").write_text("\n".join(init + [f"osdi {path}" for path in osdi]) + "\n")
    deck = tmp_path / "real.sp"
    deck.write_text(REAL_DECK.format(models=kit / "models"))

    sim = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]
    raw = tmp_path / "real.raw"
    assert b"\tv(xdut.n1)\tvoltage\n" in raw.read_bytes()[:4000]

    found = results(run(raw, deck, cwd=tmp_path))
    value, device, pair, time = found["thin_vgs_max_v"]
    assert (value, device, pair) == (pytest.approx(1.5, abs=0.005), "xdut.xm1", "vgs")
    assert 1.1 * NS <= time <= 2.1 * NS
    assert found["thin_vds_max_v"][:2] == [pytest.approx(0.4, abs=1e-3), "xdut.xm1"]
    assert found["thick_max_v"][:2] == [pytest.approx(3.0, abs=1e-3), "xdut.xm2"]


# bad inputs

def test_missing_raw():
    assert_fails(run(GENERATED / "devstress_absent.raw"), "no such file")


def test_truncated_raw():
    raw = write_raw("devstress_truncated.raw", *waveforms(GATE_ON_XM1))
    raw.write_bytes(raw.read_bytes()[:-100])
    assert_fails(run(raw), "truncated")


def test_header_only_raw():
    raw = write_raw("devstress_header.raw", *waveforms(GATE_ON_XM1))
    text = raw.read_bytes()
    raw.write_bytes(text[:text.index(b"Variables:")])
    assert_fails(run(raw), "not an ngspice raw file")


@pytest.mark.parametrize("plot, flags", [("AC Analysis", "complex"), ("Transient Analysis", "complex"),
                                         ("Operating Point", "real")])
def test_not_real_transient(plot, flags):
    raw = write_raw("devstress_plot.raw", *waveforms(GATE_ON_XM1), plot=plot, flags=flags)
    assert_fails(run(raw), "not real transient data")


def test_net_missing_from_raw():
    t, voltages = waveforms(GATE_ON_XM1)
    del voltages["xtop.mid"]
    raw = write_raw("devstress_missing_net.raw", t, voltages)
    assert_fails(run(raw), "net xtop.mid of xtop.xsub.xm3 is not in the raw file")


@pytest.mark.parametrize("deck, reason", [
    ("no_mos.sp", "no kit mos"),
    ("unknown_subckt.sp", "unknown subcircuit buffer"),
    ("port_mismatch.sp", "has 7 nodes, but subcircuit block has 8 ports"),
    ("mos_pins.sp", "has 3 nodes, but sg13_lv_nmos has 4 pins"),
])
def test_bad_deck(deck, reason):
    raw = write_raw("devstress_deck.raw", *waveforms(GATE_ON_XM1))
    assert_fails(run(raw, CASES / deck), reason)
