import pytest

from tools.cputime import CpuTimeError, bench_seconds, log_seconds


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_sums_each_bench(tmp_path):
    write(tmp_path / "steady/tt_a/run.log", "x = 1\nTotal analysis time (seconds) = 120.5\n")
    write(tmp_path / "steady/tt_b/run.log", "Total analysis time (seconds) = 60\n")
    write(tmp_path / "sens/tt/p-8/point.log", "Total analysis time (seconds) = 30\n")
    totals = bench_seconds(tmp_path)
    assert totals["steady"] == (180.5, 2)
    assert totals["sens"] == (30.0, 1)


def test_command_bench_logs(tmp_path):
    write(tmp_path / "model/tt/command.log", "err_mv = 6.8\n")
    write(tmp_path / "model/tt/fit/rect_a/rect.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path / "model/tt/transistors/transistors.log", "Total analysis time (seconds) = 90\n")
    write(tmp_path / "clamp/tt/run.log", "Total analysis time (seconds) = 10\n")
    write(tmp_path / "clamp/tt/post.log", "thick_max_v = 3.1\n")
    totals = bench_seconds(tmp_path)
    assert totals["model"] == (120.0, 2)
    assert totals["clamp"] == (10.0, 1)


def test_takes_the_last_line(tmp_path):
    log = write(tmp_path / "run.log", "Total analysis time (seconds) = 5\n"
                                      "Total analysis time (seconds) = 7.5E+01\n")
    assert log_seconds(log) == 75.0


@pytest.mark.parametrize("text", ["", "vout_v = 1.0\n", "Total analysis time (seconds) = abc\n",
                                  "Total analysis time (seconds) = -3\n",
                                  "Total analysis time (seconds) = nan\n"])
def test_bad_log_fails(tmp_path, text):
    with pytest.raises(CpuTimeError):
        log_seconds(write(tmp_path / "run.log", text))


def test_bench_without_log_fails(tmp_path):
    (tmp_path / "idle/tt").mkdir(parents=True)
    with pytest.raises(CpuTimeError):
        bench_seconds(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        bench_seconds(tmp_path / "none")
