# ------------------------------------------------------------------------------
# test_cosim.py      trace, deck and port order of the co-simulation
# ------------------------------------------------------------------------------

import re

import pytest

from qlc import cosim
from qlc.calibrate import rtl_parameter

TRACE = """cosim: 0 ps state IDLE fcode 0 setting 0 count 0 grew 0 done 0 fail 0 qcode 0
 Reference value :  1.2e-07
cosim: 228850 ps state SETTLING fcode 16 setting 63 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 291350 ps state BANK_SETTLING fcode 16 setting 63 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 416350 ps state COUNTING fcode 16 setting 63 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 666350 ps state ACKNOWLEDGING fcode 16 setting 63 count 39 grew 0 done 0 fail 0 qcode 0
cosim: 729850 ps state READING fcode 16 setting 63 count 39 grew 0 done 0 fail 0 qcode 0
cosim: 760100 ps state BANK_SETTLING fcode 8 setting 63 count 0 grew 0 done 0 fail 0 qcode 0
"""


def test_trace_reads_every_state_change():
    steps = cosim.trace(TRACE)
    assert [step["state"] for step in steps][:3] == ["IDLE", "SETTLING", "BANK_SETTLING"]
    assert steps[1]["time"] == pytest.approx(228.85e-9)
    assert steps[1]["setting"] == 63


def test_first_count_takes_its_window_and_reading():
    opened, closed, reading = cosim.first_count(cosim.trace(TRACE))
    assert (closed["time"] - opened["time"]) == pytest.approx(250e-9)
    assert reading["count"] == 39 and reading["fcode"] == 16


def test_a_count_never_read_fails():
    cut = "\n".join(TRACE.splitlines()[:6])
    with pytest.raises(cosim.CosimError, match="never read"):
        cosim.first_count(cosim.trace(cut))


def test_a_window_without_acknowledgement_fails():
    failed = TRACE.replace("ACKNOWLEDGING", "IDLE")
    with pytest.raises(cosim.CosimError, match="did not close"):
        cosim.first_count(cosim.trace(failed))


def test_no_counting_state_fails():
    with pytest.raises(cosim.CosimError, match="never entered COUNTING"):
        cosim.first_count(cosim.trace(TRACE.splitlines()[0]))


THRESHOLD = """cosim: 228850 ps state SETTLING fcode 16 setting 63 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 244475 ps state QUENCHING fcode 13 setting 0 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 353850 ps state TAIL_SETTLING fcode 13 setting 28 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 416350 ps state LISTENING fcode 13 setting 28 count 0 grew 0 done 0 fail 0 qcode 0
cosim: 728850 ps state MAPPING fcode 13 setting 0 count 0 grew 1 done 0 fail 0 qcode 0
cosim: 760100 ps state IDLE fcode 13 setting 0 count 0 grew 1 done 1 fail 0 qcode 5
"""


def test_threshold_test_takes_its_kick_and_verdict():
    listening, ended = cosim.threshold_test(cosim.trace(THRESHOLD), 28)
    assert listening["time"] == pytest.approx(416.35e-9)
    assert ended["done"] == 1 and ended["qcode"] == 5


def test_threshold_test_at_another_setting_fails():
    with pytest.raises(cosim.CosimError, match="never listened"):
        cosim.threshold_test(cosim.trace(THRESHOLD), 27)


def test_threshold_test_without_an_end_fails():
    with pytest.raises(cosim.CosimError, match="did not end"):
        cosim.threshold_test(cosim.trace("\n".join(THRESHOLD.splitlines()[:5])), 28)


def test_target_scales_with_the_window():
    window = rtl_parameter("COUNT_WINDOW", cosim.HARNESS)
    target = rtl_parameter("COUNT_TARGET", cosim.HARNESS)
    assert target == round(rtl_parameter("COUNT_TARGET") * window / rtl_parameter("COUNT_WINDOW"))


def test_deck_ports_follow_the_harness_packing():
    deck = cosim.DECK.read_text().replace("\n+", " ")
    harness = cosim.HARNESS.read_text()
    inputs, outputs = re.search(r"^a_controller\s+\[([^\]]*)\]\s+\[([^\]]*)\]", deck, re.MULTILINE).groups()
    packed_in = re.search(r"assign \{([^}]*)\} = inputs;", harness)[1]
    packed_out = re.search(r"assign outputs = \{([^}]*)\};", harness)[1]
    assert [f"d_{name.strip()}" for name in packed_in.split(",")] == inputs.split()
    widths = {"fcode": 5, "qcode": 4}
    expanded = []
    for name in (name.strip() for name in packed_out.split(",")):
        expanded += [f"d_{name}{bit}" for bit in reversed(range(widths[name]))] if name in widths else [f"d_{name}"]
    assert expanded == outputs.split()


def test_release_is_the_first_fall_after_the_kick():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    clear = [1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0]
    assert cosim.release(time, clear, 1.5, 0.9) == pytest.approx(5.0)
    with pytest.raises(cosim.CosimError, match="never fell"):
        cosim.release(time, clear, 5.5, 0.9)


def test_deck_wires_every_bridged_output_to_the_filter_port_of_its_name():
    deck = cosim.DECK.read_text().replace("\n+", " ")
    filter_cell = (cosim.ROOT / "cells" / "qlc_filter.spice").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt qlc_filter (.*)$", filter_cell, re.MULTILINE)[1].split()
    nodes = re.search(r"^xdut\s+(.*)$", deck, re.MULTILINE)[1].split()
    assert nodes[-1] == "qlc_filter" and len(nodes) == len(ports) + 1
    wired = dict(zip(ports, nodes))
    digital, analog = re.search(r"^a_outputs\s+\[([^\]]*)\]\s+\[([^\]]*)\]", deck, re.MULTILINE).groups()
    assert [f"d_{name}" for name in analog.split()] == digital.split()
    assert "div_clear" in analog.split()
    assert all(wired[name] == name for name in analog.split())


def test_deck_saves_the_columns_that_the_script_reads():
    wrdata = re.search(r"^wrdata cosim\.dat (.*)$", cosim.DECK.read_text(), re.MULTILINE)[1].split()
    assert 2 * len(wrdata) == cosim.COLUMNS
    assert wrdata[-1] == "v(div_clear)"


def test_deck_gets_the_corner_includes_and_a_shorter_stop(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    cosim.write_deck(tmp_path, "40n")
    text = (tmp_path / "cosim.sp").read_text()
    includes = re.findall(r"^\.include (\S+)$", text, re.MULTILINE)
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert all(path.startswith("/") for path in includes)
    assert re.search(r"^tran 4p 40n 0 4p$", text, re.MULTILINE)
    assert text.startswith("* ")
