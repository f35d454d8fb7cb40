import pytest

from meas import resonator_range

ARGS = ("--corners", "tt", "--rm", "15e3,120e3", "--c0", "7e-13,1e-12", "--c0-rm-max", "40e3",
        "--amplitude-rm", "120e3", "--run-us", 1200)


@pytest.fixture
def table(cases, capsys, tmp_path):
    def table(*args, text=None, limits="loop_limits.toml"):
        printout = cases / "range_printout.txt"
        if text is not None:
            printout = tmp_path / "printout.txt"
            printout.write_text(text)
        code = resonator_range.main([str(printout), "--limits", str(cases / limits), *map(str, args)])
        out, err = capsys.readouterr()
        return code, out, err
    return table


def row(out, bench, start):
    part = out.split(f"({bench})", 1)[1]
    line = next(line for line in part.splitlines() if line.startswith(start))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_range_tables(table):
    code, out, err = table(*ARGS)
    assert code == 0, err
    assert row(out, "loop150", "| tt | 15 | 1 |") == ["tt", "15", "1", "310", "22", "2.10", "met"]
    assert row(out, "loop150", "| tt | 15 | 0.7 |")[-1] == "settles in 650 us"
    assert row(out, "loop150", "| tt | 120 | 1 |") == ["tt", "120", "1", "-", "0", "-4.00", "met"]
    assert row(out, "loop500", "| tt | 15 | 1 |")[-1] == "not settled by 1200 us; ends 12.5% from the setpoint"
    assert row(out, "loop500", "| tt | 120 | 1 |")[-1] == "ends -11.0% from the setpoint"


def test_range_names_every_miss(table):
    _, out, _ = table(*ARGS)
    lines = out.splitlines()
    assert [line for line in lines if line.startswith("- ")] == [
        "- 150 mV range at tt, Rm 15 kOhm, C0 0.7 pF: settles in 650 us",
        "- 500 mV range at tt, Rm 15 kOhm, C0 1 pF: not settled by 1200 us, ends 12.5% from the setpoint",
        "- 500 mV range at tt, Rm 120 kOhm, C0 1 pF: ends -11.0% from the setpoint",
        "- 150 mV range at tt, Rm 15 kOhm, C0 0.7 pF: 30% overshoot",
        "- RANGE lowered while running: 310 us against 300 us",
    ]


def test_range_event_rows(table):
    _, out, _ = table(*ARGS)
    assert "| RANGE raised while running | 120 | 8 | 150 | met |" in out
    assert "| RANGE lowered while running | 310 | - | 300 | misses by 10 us |" in out
    assert "| REF up 50 us before VDD | 480 | 12 | 500 | met |" in out
    assert "| VDD lost for 20 us and back | 200 | 15 | 500 | met |" in out


def test_range_missing_run_fails(table, cases):
    text = (cases / "range_printout.txt").read_text().replace("c0=7e-13 rm=15000.0", "c0=7e-13 rm=16000.0", 1)
    code, out, err = table(*ARGS, text=text)
    assert code == 1 and not out
    assert "no run of loop150 at tt with rm=15000, c0=7e-13" in err


def test_range_missing_event_fails(table, cases):
    text = "".join(line for line in (cases / "range_printout.txt").read_text().splitlines(True) if "tloss" not in line)
    code, out, err = table(*ARGS, text=text)
    assert code == 1 and "0 runs of events at tt with tloss set" in err


def test_range_garbled_line_fails(table):
    code, out, err = table(*ARGS, text="loop150 tt c0=abc rm=1: amp_err_pct=1\n")
    assert code == 1 and "unreadable line" in err


@pytest.mark.parametrize("name", ["empty.txt", "missing.txt"])
def test_range_bad_printout_fails(cases, capsys, name):
    code = resonator_range.main([str(cases / name), "--limits", str(cases / "loop_limits.toml"), *map(str, ARGS)])
    assert code == 1
    assert capsys.readouterr().err.startswith("meas.resonator_range:")
