import pytest

from meas import c0_range

ARGS = ("--c0", "5e-13,1e-12", "--cases", "tt,slow", "--run-us", 900)


@pytest.fixture
def table(cases, capsys):
    def table(*args, printout="c0_printout.txt", limits="c0_limits.toml"):
        code = c0_range.main([str(cases / printout), "--limits", str(cases / limits), *map(str, args)])
        out, err = capsys.readouterr()
        return code, out, err
    return table


def row(out, bench, case, c0):
    """Cells of one table row, after the bench's caption."""
    part = out.split(f"({bench})", 1)[1]
    line = next(line for line in part.splitlines() if line.startswith(f"| {case} | {c0} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_c0_range_tables(table):
    code, out, err = table(*ARGS)
    assert code == 0, err
    assert row(out, "loop150", "tt", "0.5") == ["tt", "0.5", "467", "1.38", "11", "met"]
    assert row(out, "loop150", "slow", "0.5") == ["slow", "0.5", "899", "-12.50", "0",
                                                  "not settled by 900 us, ends -12.5% from the setpoint"]
    assert row(out, "loop500", "tt", "0.5") == ["tt", "0.5", "650", "-1.20", "5", "settles in 650 us"]
    assert row(out, "loop500", "slow", "0.5")[-1] == "ends 10.4% from the setpoint"
    assert row(out, "loop500", "slow", "1") == ["slow", "1", "359", "-0.80", "20", "met"]


def test_c0_range_names_every_miss(table):
    _, out, _ = table(*ARGS)
    assert "These 3 cases miss 600 us or end outside -10 to 10% of the setpoint:" in out
    assert [line for line in out.splitlines() if line.startswith("- ")] == [
        "- 150 mV range at slow with C0 = 0.5 pF",
        "- 500 mV range at tt with C0 = 0.5 pF",
        "- 500 mV range at slow with C0 = 0.5 pF",
    ]


def test_c0_range_without_a_miss(table):
    _, out, _ = table("--c0", "1e-12", "--cases", "tt,slow", "--run-us", 900)
    assert "- " not in out
    assert "Every case settles within 600 us and ends within -10 to 10% of the setpoint." in out


def test_c0_range_takes_the_tightest_limit(cases, tmp_path, capsys):
    limits = tmp_path / "tight.toml"
    limits.write_text((cases / "c0_limits.toml").read_text().replace("max = 600", "max = 400", 1))
    code = c0_range.main([str(cases / "c0_printout.txt"), "--limits", str(limits), *map(str, ARGS)])
    out = capsys.readouterr().out
    assert code == 0
    assert row(out, "loop150", "tt", "0.5")[-1] == "settles in 467 us"
    assert row(out, "loop500", "tt", "1")[-1] == "met"


@pytest.mark.parametrize("args, message", [
    (("--c0", "5e-13,7e-13", "--cases", "tt,slow", "--run-us", 900), "no run of loop150 at tt with c0=7e-13"),
    (("--c0", "5e-13", "--cases", "tt,fast", "--run-us", 900), "no run of loop150 at fast"),
    (("--c0", "0.5p", "--cases", "tt", "--run-us", 900), "not a comma-separated list"),
    (("--c0", "5e-13", "--cases", "tt", "--run-us", 900, "--benches", "loop150,olstep"), "no row on olstep"),
])
def test_c0_range_incomplete(table, args, message):
    code, out, err = table(*args)
    assert (code, out) == (1, "")
    assert message in err


@pytest.mark.parametrize("printout", ["garbled.txt", "empty.txt", "no_such_file.txt"])
def test_c0_range_bad_printout(table, printout):
    code, out, err = table(*ARGS, printout=printout)
    assert (code, out) == (1, "")
    assert len(err.strip().splitlines()) == 1


def test_c0_range_bad_limits(table):
    code, out, err = table(*ARGS, limits="garbled.txt")
    assert (code, out) == (1, "")
    assert "cannot be read as TOML" in err


def test_c0_range_ramp_case(table):
    code, out, err = table("--c0", "5e-13,1e-12", "--cases", "slow ramp=5e-05", "--run-us", 900,
                           "--benches", "loop150")
    assert code == 0, err
    assert row(out, "loop150", "slow, 50 us ramp", "1") == ["slow, 50 us ramp", "1", "308", "1.52", "10", "met"]

    # 850 us after a 50 us ramp is the end of the run
    assert row(out, "loop150", "slow, 50 us ramp", "0.5")[-1].startswith("not settled by 900 us")
