import numpy as np
import pytest

from meas import MeasureError, runs


def make_run(root, extracted=("tia", "servo"), schematic=("driver", "bias")):
    (root / "netlists").mkdir(parents=True)
    for block in extracted:
        (root / "netlists" / f"crovane_{block}.spice").write_text("* extracted\n")
    for block in schematic:
        (root / "netlists" / f"crovane_{block}.schematic.spice").write_text("* schematic\n")
    return root


def write_samples(folder, values, corner="tt"):
    for number, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"err_pct = {value}\nfund_mv = {150 * (1 + value / 100):.6g}\n")


# Netlists and run folders

def test_netlist_words(tmp_path):
    assert runs.netlist_words(make_run(tmp_path / "a")) == "extracted core"
    assert runs.netlist_words(make_run(tmp_path / "b", extracted=())) == "schematic"
    assert runs.netlist_words(make_run(tmp_path / "c", extracted=("tia",), schematic=("servo",))) == "extracted tia"


def test_netlist_words_without_netlists(tmp_path):
    with pytest.raises(MeasureError, match="no netlists"):
        runs.netlist_words(tmp_path)


def test_describe_a_file(tmp_path):
    root = make_run(tmp_path / "build" / "plots")
    run = runs.describe(root / "spec" / "loop150" / "tt" / "loop.dat")
    assert (run.root, run.bench, run.where) == (root, "loop150", "tt")
    assert run.words() == "loop150, tt, extracted core"


def test_describe_a_bench_folder(tmp_path):
    root = make_run(tmp_path / "run", extracted=())
    assert runs.describe(root / "spec" / "setpoint").words() == "setpoint, schematic"


def test_describe_outside_a_run(tmp_path):
    with pytest.raises(MeasureError, match="not inside a signoff run"):
        runs.describe(tmp_path / "loop.dat")
    with pytest.raises(MeasureError, match="no bench folder"):
        runs.describe(tmp_path / "spec")


# Figures in logs

def test_figure_in(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("err_pct = -1.459\nfund_mv = 147.811\n")
    assert runs.figure_in(path, "err_pct") == pytest.approx(-1.459)
    assert runs.figure_in(path, "fund_mv") == pytest.approx(147.811)


@pytest.mark.parametrize("text, message", [
    ("fund_mv = 147.811\n", "printed 0 times"),
    ("err_pct = 1.2\nerr_pct = 1.3\n", "printed 2 times"),
    ("err_pct = 1.4#59\n", "is not a number"),
    ("err_pct = nan\n", "not finite"),
])
def test_figure_in_bad_logs(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        runs.figure_in(path, "err_pct")


def test_figure_in_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        runs.figure_in(tmp_path / "post.log", "err_pct")


# Samples

def test_sample_figures_in_sample_order(tmp_path):
    values = [0.5 * number - 3 for number in range(1, 13)]
    write_samples(tmp_path, values)
    found = runs.sample_figures(tmp_path, "err_pct")
    assert found == pytest.approx(values)
    assert found.std(ddof=1) == pytest.approx(np.std(values, ddof=1))


def test_sample_figures_gap(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    (tmp_path / "tt_sample_2").rmdir()
    with pytest.raises(MeasureError, match=r"samples \[2\] are missing"):
        runs.sample_figures(tmp_path, "err_pct")


def test_sample_figures_without_a_log(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_1" / "post.log").unlink()
    with pytest.raises(MeasureError, match="tt_sample_1/post.log: no such file"):
        runs.sample_figures(tmp_path, "err_pct")


def test_sample_figures_no_samples(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="no sample folders"):
        runs.sample_figures(tmp_path, "err_pct")
    with pytest.raises(MeasureError, match="no such folder"):
        runs.sample_figures(tmp_path / "setpoint", "err_pct")
