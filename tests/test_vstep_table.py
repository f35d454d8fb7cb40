import pytest

from meas import vstep_table


@pytest.fixture
def table(cases, capsys):
    def table(*args, printout="vstep_printout.txt"):
        code = vstep_table.main([str(cases / printout), *map(str, args)])
        out, err = capsys.readouterr()
        return code, out.splitlines(), err
    return table


def test_vstep_table_rows(table):
    code, lines, err = table("--steps", "0.6,0.1", "--corner", "tt", "--vdd", 3.3)
    assert code == 0, err
    assert lines[2:] == [
        "| 0.6 V up | 3.00 to 3.60 | -4.25 | 40.2 | 585 |",
        "| 0.6 V down | 3.60 to 3.00 | 6.50 | 61.7 | -590 |",
        "| 0.1 V up | 3.25 to 3.35 | -0.71 | 0.0 | 98 |",
        "| 0.1 V down | 3.35 to 3.25 | 1.10 | 0.0 | -97 |",
    ]


@pytest.mark.parametrize("args, message", [
    (("--steps", "0.6,0.2", "--corner", "tt", "--vdd", 3.3), "no run of vstep at tt with dv=0.2"),
    (("--steps", "0.6", "--corner", "slow", "--vdd", 3.0), "no run of vstep at slow"),
    (("--steps", "0.6V", "--corner", "tt", "--vdd", 3.3), "not a comma-separated list"),
])
def test_vstep_table_incomplete(table, args, message):
    code, lines, err = table(*args)
    assert (code, lines) == (1, [])
    assert message in err


def test_vstep_table_missing_figure(table, tmp_path, cases):
    printout = tmp_path / "short.txt"
    printout.write_text((cases / "vstep_printout.txt").read_text().replace(", dc2_mv=-590", ""))
    code, lines, err = table("--steps", "0.6", "--corner", "tt", "--vdd", 3.3, printout=printout)
    assert (code, lines) == (1, [])
    assert "printed no dc2_mv" in err


@pytest.mark.parametrize("printout", ["garbled.txt", "empty.txt", "no_such_file.txt"])
def test_vstep_table_bad_printout(table, printout):
    code, lines, err = table("--steps", "0.6", "--corner", "tt", "--vdd", 3.3, printout=printout)
    assert (code, lines) == (1, [])
    assert len(err.strip().splitlines()) == 1
