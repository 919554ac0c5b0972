import pytest

from tools.datasheet import SheetError
from tools.plot_datasheet import read_model, run_label, surge_label


def test_model_curve(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("pin_dbm,iload_ua,vload_v,eff_pct\n-8,10,1.25,7.9\n-6,20,1.2,12.5\n")
    rows = read_model(path)
    assert rows[1] == {"pin_dbm": -6.0, "iload_ua": 20.0, "vload_v": 1.2, "eff_pct": 12.5}


@pytest.mark.parametrize("text", ["", "pin_dbm,vload_v\n-8,1.2\n", "pin_dbm,iload_ua,vload_v,eff_pct\n-8,10,high,7\n",
                                  "pin_dbm,iload_ua,vload_v,eff_pct\n-8,10,1.2\n"])
def test_model_curve_garbled(tmp_path, text):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(SheetError):
        read_model(path)


def test_model_curve_missing(tmp_path):
    with pytest.raises(SheetError):
        read_model(tmp_path / "model.csv")


def test_run_label(tmp_path):
    (tmp_path / "run.txt").write_text("signoff sim benches/datasheet.toml sheet --corner tt at commit 3c94f72\n")
    assert run_label(tmp_path).endswith("at commit 3c94f72")
    (tmp_path / "run.txt").write_text("\n")
    with pytest.raises(SheetError):
        run_label(tmp_path)
    with pytest.raises(SheetError):
        run_label(tmp_path / "none")


def test_surge_label():
    assert surge_label("tt_from_dbm_-8.0_range18_0_tedge_1e-06") == "from -8 dBm, 1 us ramp"
    assert surge_label("tt_from_dbm_-99.0_range18_0_tedge_1e-08") == "empty store, 10 ns edge"
    with pytest.raises(SheetError):
        surge_label("tt_range18_0")


def test_run_label_of_pieces(tmp_path):
    for piece, line in (("10ua", "signoff sim A at commit 1"), ("20ua", "signoff sim B at commit 1")):
        (tmp_path / piece).mkdir()
        (tmp_path / piece / "run.txt").write_text(line + "\n")
    assert run_label(tmp_path) == "signoff sim A at commit 1\nsignoff sim B at commit 1"
