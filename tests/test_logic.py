# ------------------------------------------------------------------------------
# test_logic.py      controller bench and flow report parsing
# ------------------------------------------------------------------------------

import re

import pytest

from qlc import logic
from qlc.calibrate import rtl_parameter
from qlc.logic import LogicError

TYPICAL = logic.TABLES / "typical.txt"


# ---------------------------------------------------------------- bench output

def test_figures_take_the_last_line_of_each_name():
    text = "table a: fcode 3\nfailures = 2\ncal_cycles = 1516\nfailures = 0\n"
    assert logic.read_figures(text, logic.BENCH_KEYS) == {"failures": 0, "cal_cycles": 1516}


@pytest.mark.parametrize("text", ["cal_cycles = 1516\n", "failures = none\ncal_cycles = 1516\n",
                                  "failures = 0 cases\ncal_cycles = 1516\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(LogicError):
        logic.read_figures(text, logic.BENCH_KEYS)


# ---------------------------------------------------------------- timing log

LOG = """\
worst slack max 0.4120
worst slack min -0.0310
Design area 9077 um^2 48% utilization.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def test_timing_log_known_answer():
    assert logic.read_slack(LOG, "max") == pytest.approx(0.412)
    assert logic.read_slack(LOG, "min") == pytest.approx(-0.031)
    assert logic.read_area(LOG) == pytest.approx(9077.0)
    assert logic.read_antennas(LOG) == 5


@pytest.mark.parametrize("reader", [lambda text: logic.read_slack(text, "max"), logic.read_area,
                                    logic.read_antennas])
def test_timing_log_without_the_line_fails(reader):
    with pytest.raises(LogicError):
        reader("worst slack max INF\nDesign area unknown\n")


def test_router_report_counts_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    report.write_text(entry * 2)
    assert logic.count_drc(report) == 2
    report.write_text("")
    assert logic.count_drc(report) == 0


def test_router_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.count_drc(tmp_path / "absent.rpt")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("segmentation fault\n")
    with pytest.raises(LogicError):
        logic.count_drc(garbled)


# ---------------------------------------------------------------- chain mode

def test_chain_on_the_typical_table(tmp_path, monkeypatch, capsys):
    # Bank code 16 counts 1219.0 against 1221, its threshold 26.45 gives
    # setting 27, and (17 * 27 - 153) >> 6 = 4. The runs with noise edges
    # count among the failures when they change the codes.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["chain", str(TYPICAL)]) == 0
    printed = logic.read_figures(capsys.readouterr().out, logic.CHAIN_KEYS + logic.CODE_KEYS)
    assert printed == {"fcode_cal": 16, "qcode_cal": 4, "threshold": 27, "cal_fail": 0,
                       "cal_cycles": printed["cal_cycles"], "failures": 0, "grow_edges": 4}
    assert printed["grow_edges"] == rtl_parameter("GROW_EDGES")
    assert 1000 < printed["cal_cycles"] <= 9600
    log = (tmp_path / "chain_typical.log").read_text()
    assert "with 1 noise edges" not in log
    assert re.search(r"^fcode_cal = 16$", log, re.MULTILINE)


def test_chain_of_a_table_out_of_range_ends_in_cal_fail(tmp_path, monkeypatch, capsys):
    # Every setting grows, so the zero test fails with and without noise edges.
    rows = [line.split() for line in TYPICAL.read_text().splitlines() if line and not line.startswith("#")]
    table = tmp_path / "growing.txt"
    table.write_text("".join(f"{code} {frequency} -1.0\n" for code, frequency, _ in rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["chain", str(table)]) == 0
    printed = logic.read_figures(capsys.readouterr().out, logic.CHAIN_KEYS)
    assert printed["cal_fail"] == 1 and printed["failures"] == 0


def test_chain_on_a_table_missing_a_code_fails(tmp_path, monkeypatch):
    lines = TYPICAL.read_text().splitlines()
    table = tmp_path / "short.txt"
    table.write_text("\n".join(line for line in lines if not line.startswith("17 ")) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["chain", str(table)]) == 1


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1
