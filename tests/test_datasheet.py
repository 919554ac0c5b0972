import shutil
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import (Point, SheetError, Value, crossing, fill, mc_thresholds, parse_where,
                             pg_corner_table, read_pending, read_table, read_values, rows_table,
                             sweep_points)

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]


def copy_ci(tmp_path):
    folder = tmp_path / "ci"
    shutil.copytree(CASES / "ci", folder)
    return folder


def table(folder=CASES / "ci"):
    return rows_table(folder, CASES / "config.toml", CASES, read_pending(CASES / "pending"))


def table_rows(text):
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in text.splitlines()[2:]]
    return {cells[0]: cells for cells in rows}


# where fields

def test_where_with_conditions():
    assert parse_where("tt iload=1e-05 pin_dbm=-8") == ("tt", (("iload", 1e-5), ("pin_dbm", -8.0)), None)


def test_where_with_sample():
    assert parse_where("tt temp=-40 sample 29") == ("tt", (("temp", -40.0),), 29)


def test_where_corner_alone():
    assert parse_where("slow_cold") == ("slow_cold", (), None)


@pytest.mark.parametrize("text", ["", "pin_dbm=-8", "tt pin_dbm", "tt pin_dbm=low",
                                  "tt sample", "tt sample x", "tt pin_dbm=1 pin_dbm=2"])
def test_where_garbled(text):
    with pytest.raises(SheetError):
        parse_where(text)


# values.csv

def test_values_read():
    values = read_values(CASES / "ci/values.csv")
    assert values[0] == Value("out_8dbm", "tt", (("iload", 1e-5), ("pin_dbm", -8.0)), None, 1.266807, "V")
    assert values[-1].row == "sensitivity" and values[-1].value == -10.0


@pytest.mark.parametrize("text, reason", [
    ("", "first line"),
    ("row,where,value,unit\nout_8dbm,tt,1.0,V\n", "first line"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nout_8dbm,tt,1.0,V\n", "fields"),
    ("row,where,value,unit,netlist\nout_8dbm,tt,high,V,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nout_8dbm,tt,nan,V,schematic\n", "value is nan"),
    ("row,where,value,unit,netlist\nout_8dbm,tt pin_dbm,1.0,V,schematic\n", "cannot read"),
])
def test_values_garbled(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SheetError, match=reason):
        read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(SheetError, match="No such file"):
        read_values(tmp_path / "values.csv")


def test_values_binary(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(SheetError):
        read_values(path)


# table.md

def test_table_row_with_bars():
    rows = read_table(CASES / "ci/table.md")
    assert rows[1].about == "Largest |VGS| or |VGD| of a thin-oxide device"
    assert (rows[1].limit, rows[1].worst, rows[1].where) == ("at most 1.65", "2.735",
                                                             "slow_cold from_dbm=-99 range18=0 tedge=1e-08")
    assert rows[-1].worst == "" and rows[-1].status == "not measured"


def test_table_garbled(tmp_path):
    path = tmp_path / "table.md"
    text = (CASES / "ci/table.md").read_text().splitlines()
    path.write_text("\n".join(text[:3] + ["| Output | at least 1 | 1.1 |"] + text[3:]) + "\n")
    with pytest.raises(SheetError, match="line 4"):
        read_table(path)


def test_table_not_a_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("# results\n\nnothing here\n")
    with pytest.raises(SheetError, match="not a sign-off table"):
        read_table(path)


# rows table

def test_rows_table_sources_and_status():
    rows = table_rows(table())
    assert rows["out_8dbm"] == ["out_8dbm", "at least 1 V", "1.1183 V", "slow_cold iload=1e-05 pin_dbm=-8",
                                "extracted rectifier", "met"]
    assert rows["pg_rise"][4] == "schematic"
    assert rows["sensitivity"][4:] == ["extracted rectifier", "missed (stretch)"]
    assert rows["surge_thin_vgs"][5] == "pending"
    assert rows["model_agree"][2] == "not measured" and rows["model_agree"][5] == "pending"
    assert rows["pg_rise_mc"][3] == "tt temp=-40 sample 2"


def test_rows_table_worst_must_be_in_values(tmp_path):
    folder = copy_ci(tmp_path)
    values = (folder / "values.csv").read_text().replace("1.118251", "1.2", 1)
    (folder / "values.csv").write_text(values)
    with pytest.raises(SheetError, match="out_8dbm at slow_cold"):
        table(folder)


def test_rows_table_where_must_be_in_values(tmp_path):
    folder = copy_ci(tmp_path)
    text = (folder / "table.md").read_text().replace("tt temp=-40 sample 2 |", "tt temp=-40 sample 3 |")
    (folder / "table.md").write_text(text)
    with pytest.raises(SheetError, match="no value of pg_rise_mc"):
        table(folder)


def test_rows_table_unknown_row(tmp_path):
    folder = copy_ci(tmp_path)
    text = (folder / "table.md").read_text().replace("Sensitivity (stretch)", "Sensitivity at 2.45 GHz")
    (folder / "table.md").write_text(text)
    with pytest.raises(SheetError, match="in no spec"):
        table(folder)


def test_rows_table_missing_file(tmp_path):
    folder = copy_ci(tmp_path)
    (folder / "table.md").unlink()
    with pytest.raises(SheetError, match="No such file"):
        table(folder)


def test_deck_cells_top_level_only():
    text = (CASES / "benches/steady.sp").read_text()
    assert datasheet.deck_cells(text) == {"allur", "cap_cmim"}


def test_project_rows_table():
    """The committed CI record reads, and names the extracted benches as the README does."""
    text = rows_table(ROOT / "runs/ci-0db38b2", ROOT / "signoff/allur.toml", ROOT,
                      read_pending(ROOT / "signoff/pending"))
    rows = table_rows(text)
    assert rows["out_8dbm"][4] == "extracted rectifier"
    assert rows["sensitivity"][4] == "extracted rectifier"
    assert rows["iq"][4] == "schematic"
    assert rows["pg_rise"][4] == "schematic"
    assert rows["surge_thick"][5] == "pending"


# sweeps

def sheet_values(drifts=None):
    drifts = drifts or {}
    values = []
    for power, vload in ((-12, 0.9), (-10, 1.0), (-8, 1.2)):
        figures = {"vload": vload, "vout": vload + 0.01, "eff": 5.0, "drift": drifts.get(power, 1.0),
                   "settle": 4.0, "preset": 1.0, "low": vload - 0.05, "rp": 2000.0, "cp": 0.37}
        for name, value in figures.items():
            values.append(Value(f"sheet_{name}_10ua", "tt", (("iload", 1e-5), ("pin_dbm", float(power))),
                                None, value, ""))
    return values


def test_sweep_points():
    points = sweep_points(sheet_values(), "sheet", datasheet.SHEET_FIGURES, ("10ua", "20ua"))
    assert [p.power for p in points] == [-12, -10, -8]
    assert points[2].figures["vload"] == 1.2 and points[2].group == "10ua"


def test_sweep_points_missing_figure():
    values = [v for v in sheet_values() if not (v.row == "sheet_rp_10ua" and v.at("pin_dbm") == -10)]
    with pytest.raises(SheetError, match="no rp"):
        sweep_points(values, "sheet", datasheet.SHEET_FIGURES, ("10ua",))


def test_sweep_points_group_from_conditions():
    # under --at the 20 uA rows carry the same 10 uA runs, and agree
    values = sheet_values()
    copies = [Value(v.row.replace("10ua", "20ua"), v.corner, v.conditions, None, v.value, v.unit) for v in values]
    points = sweep_points(values + copies, "sheet", datasheet.SHEET_FIGURES, ("10ua", "20ua"))
    assert [p.group for p in points] == ["10ua"] * 3


def test_sweep_points_disagree():
    values = sheet_values()
    other = Value("sheet_vload_20ua", values[0].corner, values[0].conditions, None, 0.5, "V")
    with pytest.raises(SheetError, match="vload twice"):
        sweep_points(values + [other], "sheet", datasheet.SHEET_FIGURES, ("10ua", "20ua"))


def test_sweep_points_comparison_groups():
    values = [Value(f"compare_{name}_comp", "tt", (("iload", 1e-5), ("pin_dbm", -8.0), ("plain", plain)),
                    None, 1.0, "") for name in datasheet.COMPARE_FIGURES for plain in (0.0, 1.0)]
    assert [p.group for p in datasheet.compare_points(values)] == ["comp", "plain"]


def test_sweep_table_marks_unsettled():
    points = sweep_points(sheet_values({-12: 7.5}), "sheet", datasheet.SHEET_FIGURES, ("10ua",))
    lines = datasheet.sweep_table(points, "tt", "10ua").splitlines()
    assert lines[2].startswith("| -12 |") and lines[2].endswith("| no |")
    assert lines[3].endswith("| yes |")


def test_switch_open_is_not_settled():
    # vload still at 0 V with vout up: pg fell and the load is off
    open_switch = Point("tt", "10ua", -12, {"vload": 0.0005, "vout": 0.9, "drift": 0.1, "preset": 1.0})
    assert not open_switch.settled and open_switch.state == "no, switch open"
    closed = Point("tt", "10ua", -10, {"vload": 1.011, "vout": 1.013, "drift": 0.1, "preset": 1.0})
    assert closed.settled and closed.state == "yes"


def test_switch_that_opened_under_the_falling_threshold_cycles():
    # closed over the window, but vload had fallen to 0 V when pg let go, and vout now sits
    # under the highest falling threshold, so pg must let go again
    cycled = Point("tt", "10ua", -12, {"vload": 0.816, "vout": 0.822, "drift": 2.2, "preset": 1.0,
                                       "low": -0.046}, 0.860)
    assert not cycled.settled and cycled.state == "no, switch opens and closes"
    # the same switch above the threshold: it opened once during the run and then held
    once = Point("slow_cold", "20ua", -6, {"vload": 1.281, "vout": 1.288, "drift": 2.6, "preset": 1.0,
                                           "low": 0.01}, 0.860)
    assert once.settled and once.state == "yes, after vload dipped under half of vout"
    # with no threshold given, every switch that opened counts as cycling
    unknown = Point("slow_cold", "20ua", -6, {"vload": 1.281, "vout": 1.288, "drift": 2.6, "preset": 1.0,
                                              "low": 0.01})
    assert not unknown.settled
    dipped = Point("tt", "10ua", -10, {"vload": 1.169, "vout": 1.173, "drift": 2.9, "preset": 1.0,
                                       "low": 1.10}, 0.860)
    assert dipped.settled and dipped.state == "yes"
    # a switch open over the window is named as such, whatever its lowest point
    still_open = Point("tt", "10ua", -12, {"vload": 0.0005, "vout": 0.9, "drift": 0.1, "preset": 1.0,
                                           "low": -0.05}, 0.860)
    assert still_open.state == "no, switch open"


def pg_value(row, corner, value, sample=None):
    return Value(row, corner, (("range18", 0.0),), sample, value, "V")


def test_highest_falling_over_corners_and_samples():
    values = [pg_value("pg_rise", "tt", 0.935), pg_value("pg_hyst", "tt", 0.090),
              pg_value("pg_rise", "slow_cold", 0.935), pg_value("pg_hyst", "slow_cold", 0.080),
              pg_value("pg_rise_mc", "tt", 0.950, 7), pg_value("pg_hyst_mc", "tt", 0.095, 7),
              pg_value("pg_rise_mc", "tt", 0.940, 8), pg_value("pg_hyst_mc", "tt", 0.070, 8)]
    assert datasheet.highest_falling(values) == pytest.approx(0.870)
    assert datasheet.highest_falling(list(reversed(values))) == pytest.approx(0.870)


def test_highest_falling_needs_both_rows():
    with pytest.raises(SheetError, match="not on the same runs"):
        datasheet.highest_falling([pg_value("pg_rise", "tt", 0.935)])
    with pytest.raises(SheetError, match="no pg_rise"):
        datasheet.highest_falling([pg_value("iq", "tt", 1.0)])


def test_sweep_needs_the_lowest_vload():
    values = [v for v in sheet_values() if not v.row.startswith("sheet_low_")]
    with pytest.raises(SheetError, match="no low"):
        sweep_points(values, "sheet", datasheet.SHEET_FIGURES, ("10ua",))


def points(pairs, unsettled=()):
    return [Point("tt", "comp", power, {"vout": vout, "drift": 9.0 if power in unsettled else 1.0,
                                        "preset": 1.0})
            for power, vout in pairs]


def test_crossing_interpolates():
    power, state = crossing(points([(-12, 0.8), (-10, 1.2), (-8, 1.4)]))
    assert state == "inside"
    assert power == pytest.approx(-11.0)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_either_order(order):
    pairs = [(-12, 0.8), (-11, 0.9), (-10, 1.05), (-8, 1.4)][::order]
    power, _ = crossing(points(pairs))
    assert power == pytest.approx(-11 + 0.1 / 0.15)


def test_crossing_takes_the_last_failure():
    # a dip above a first crossing moves the figure up
    power, _ = crossing(points([(-12, 1.1), (-10, 0.9), (-8, 1.3)]))
    assert power == pytest.approx(-9.5)


def test_crossing_skips_unsettled():
    power, _ = crossing(points([(-12, 0.8), (-11, 1.5), (-10, 1.2)], unsettled=(-11,)))
    assert power == pytest.approx(-12 + 0.2 / 0.4 * 2)


def test_crossing_outside():
    assert crossing(points([(-12, 1.1), (-10, 1.2)])) == (None, "below")
    assert crossing(points([(-12, 0.5), (-10, 0.9)])) == (None, "above")


def test_crossing_no_settled_point():
    with pytest.raises(SheetError):
        crossing(points([(-12, 1.1)], unsettled=(-12,)))


# power-good

def pg_values():
    values = []
    for sample, rise, hyst in ((1, 0.94, 0.08), (2, 0.95, 0.07)):
        for temp in (-40.0, 85.0):
            values.append(Value("pg_rise_mc", "tt", (("temp", temp),), sample, rise, "V"))
            values.append(Value("pg_hyst_mc", "tt", (("temp", temp),), sample, hyst, "V"))
    return values


def test_mc_falling_is_rise_less_hysteresis():
    samples = mc_thresholds(pg_values())
    assert samples[(-40.0, 1)] == pytest.approx((0.94, 0.86))
    assert samples[(85.0, 2)] == pytest.approx((0.95, 0.88))


def test_mc_samples_must_pair():
    with pytest.raises(SheetError, match="same samples"):
        mc_thresholds(pg_values()[:-1])


def test_mc_table_in_either_order():
    values = pg_values()
    for order in (values, values[::-1]):
        lines = datasheet.mc_table(mc_thresholds(order)).splitlines()
        assert lines[2] == "| rising | 4 | 0.945 | 5.8 | 0.940 | 0.950 |"
        assert lines[3] == "| falling | 4 | 0.870 | 11.5 | 0.860 | 0.880 |"


def test_pg_corner_table():
    values = [Value("pg_rise", "tt", (("range18", r),), None, 0.935 + r / 100, "V") for r in (0.0, 1.0)]
    values += [Value("pg_hyst", "tt", (("range18", r),), None, 0.08, "V") for r in (0.0, 1.0)]
    lines = pg_corner_table(values, ["tt"]).splitlines()
    assert lines[2] == "| tt | 1.2 V | 0.935 | 0.855 | 80 |"
    assert lines[3] == "| tt | 1.8 V | 0.945 | 0.865 | 80 |"
    with pytest.raises(SheetError, match="slow_cold"):
        pg_corner_table(values, ["tt", "slow_cold"])


# the document

def test_fill_replaces_blocks():
    doc = "# Sheet\n<!-- begin rows -->\nold\nold\n<!-- end -->\ntext\n"
    assert fill(doc, {"rows": "| a |\n"}) == "# Sheet\n<!-- begin rows -->\n| a |\n<!-- end -->\ntext\n"


def test_fill_unclosed_block():
    with pytest.raises(SheetError, match="no end"):
        fill("<!-- begin rows -->\nold\n", {"rows": "x"})


def test_fill_unknown_and_unplaced_blocks():
    with pytest.raises(SheetError, match="no table"):
        fill("<!-- begin other -->\n<!-- end -->\n", {})
    with pytest.raises(SheetError, match="no place"):
        fill("text\n", {"rows": "x"})


def test_pending_rows():
    assert read_pending(CASES / "pending") == {"model_agree", "surge_thin_vgs"}


def test_part_in_pieces(tmp_path):
    for piece in ("10ua", "20ua"):
        (tmp_path / piece).mkdir()
        shutil.copy(CASES / "ci/values.csv", tmp_path / piece / "values.csv")
    assert len(datasheet.part_values(tmp_path)) == 2 * len(read_values(CASES / "ci/values.csv"))
    with pytest.raises(SheetError, match="no values.csv"):
        datasheet.part_values(tmp_path / "10ua" / "none")


def clamp_value(row, power, range18, value):
    return Value(row, "tt", (("pin_dbm", power), ("range18", range18)), None, value, "V")


def test_clamp_levels_by_range():
    values = [clamp_value("clamp12", 10.0, 0.0, 1.271), clamp_value("clamp18", 10.0, 1.0, 1.801),
              clamp_value("clamp12", -4.0, 0.0, 1.268)]
    lines = datasheet.clamp_table(values).splitlines()
    assert lines[2] == "| tt | -4 | 1.268 | not run |"
    assert lines[3] == "| tt | 10 | 1.271 | 1.801 |"


def test_clamp_levels_under_at():
    # --at range18=1 puts clamp12 on the 1.8 V range too: the run's range counts, not the row
    values = [clamp_value("clamp12", 10.0, 1.0, 1.801), clamp_value("clamp18", 10.0, 1.0, 1.801)]
    assert datasheet.clamp_levels(values) == {"tt": {10.0: {1.0: 1.801}}}
    with pytest.raises(SheetError, match="two clamp levels"):
        datasheet.clamp_levels(values + [clamp_value("clamp18", 10.0, 1.0, 1.2)])


def test_product_match_from_the_source_deck():
    inductance, capacitance = datasheet.product_match(ROOT / "benches/rf_source.sp")
    assert inductance == pytest.approx(59.14e-9) and capacitance == pytest.approx(0.0522e-12)


def test_product_match_reads_the_rf_source_line_only(tmp_path):
    path = tmp_path / "rf_source.sp"
    path.write_text(".subckt sheet_source rf gnd lmatch=10n cmatch=1p\n"
                    ".subckt rf_source rf gnd pin_dbm=-8 cmatch=0.2p lmatch=51.2n\n")
    assert datasheet.product_match(path) == pytest.approx((51.2e-9, 0.2e-12))


@pytest.mark.parametrize("text, reason", [
    (".subckt rf_source rf gnd lmatch=51.2n\n", "cmatch given 0 times"),
    (".subckt rf_source rf gnd lmatch=51.2n cmatch=0.2p cmatch=0.3p\n", "cmatch given 2 times"),
    (".subckt rf_source rf gnd lmatch=51.2q cmatch=0.2p\n", "not a SPICE number"),
    (".param lmatch = 51.2n\n.param cmatch = 0.2p\n", "0 lines of .subckt rf_source"),
    (".subckt rf_source a b lmatch=1n cmatch=1p\n.subckt rf_source a b lmatch=2n cmatch=2p\n", "2 lines"),
])
def test_product_match_garbled(tmp_path, text, reason):
    path = tmp_path / "rf_source.sp"
    path.write_text(text)
    with pytest.raises(SheetError, match=reason):
        datasheet.product_match(path)


def test_spice_numbers():
    assert datasheet.spice_number("51.2n") == pytest.approx(51.2e-9)
    assert datasheet.spice_number("2meg") == pytest.approx(2e6)
    assert datasheet.spice_number("1e-3") == pytest.approx(1e-3)
    assert datasheet.spice_number("3m") == pytest.approx(3e-3)


def test_impedance_table_known_pin():
    point = Point("tt", "10ua", -8, {"vload": 1.27, "vout": 1.27, "drift": 0.1, "preset": 1.0,
                                     "rp": 2117.0, "cp": 0.366})
    line = datasheet.impedance_table([point], "tt", "10ua", (51.2e-9, 0.233e-12)).splitlines()[2]
    # the product's match fits this pin; only the coil's loss is missing from 100%
    assert line == "| -8 | 2117 | 0.366 | 51.2 | 0.233 | 80.7 |"


def compare_point(chain, power, vout, drift=1.0):
    return Point("tt", chain, power, {"vout": vout, "eff": 10 * vout, "drift": drift, "preset": 1.0,
                                      "settle": 4.0, "rp": 2500.0, "cp": 0.23})


def test_compare_table():
    points = [compare_point("comp", -12, 0.8), compare_point("comp", -10, 1.2), compare_point("comp", -8, 1.5),
              compare_point("plain", -10, 0.8), compare_point("plain", -8, 1.2)]
    lines = datasheet.compare_table(points).splitlines()
    assert lines[2].startswith("| threshold-compensated (allur_rect and allur_aux) | -11.0 | 1.500 | 15.00 |")
    assert lines[3].startswith("| plain diode-connected transistors | -9.0 | 1.200 | 12.00 |")


def test_compare_table_needs_a_settled_point_at_8dbm():
    points = [compare_point("comp", -8, 1.5, drift=8.0), compare_point("plain", -8, 1.2)]
    with pytest.raises(SheetError, match="did not settle"):
        datasheet.compare_table(points)
