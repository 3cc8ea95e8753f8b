# ------------------------------------------------------------------------------
# test_ring_settings.py      ring bench integration on an ideal LC
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from qlc import ringdown
from qlc.wrdata import read_table

ROOT = Path(__file__).resolve().parent.parent
RING = (ROOT / "benches" / "ring.sp").read_text()


def bench_settings():
    options = re.search(r"^\.options .*$", RING, re.MULTILINE)
    tran = re.findall(r"^tran .*$", RING, re.MULTILINE)
    assert options and len(tran) == 2 and tran[0] == tran[1]
    return options[0], tran[0]


def lossless_decay_db(tmp_path, options, tran):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = f"""* lossless tank under the ring bench settings
i_kick  0  tank  pwl(0 0  1n 0  1.02n 1.75m  1.1n 1.75m  1.12n 0)
l_tank  tank  0  5.02n
c_tank  tank  0  0.846p
{options}
.control
option num_threads=1
{tran}
wrdata ring.dat v(tank)
.endc
.end
"""
    (tmp_path / "lc.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "lc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    table = read_table(tmp_path / "ring.dat", 2)
    _, decay, _ = ringdown.ring(table[:, 0], table[:, 1])
    return decay


def test_ring_settings_do_not_damp_a_lossless_tank(tmp_path):
    options, tran = bench_settings()
    assert abs(lossless_decay_db(tmp_path, options, tran)) < 0.1


def test_gear_at_a_coarse_step_would_damp_it(tmp_path):
    # Shows the test can see numerical damping, the failure of review finding R6.
    _, tran = bench_settings()
    coarse = re.sub(r"^tran \S+ (\S+) \S+ \S+", r"tran 20p \1 0 20p", tran)
    assert lossless_decay_db(tmp_path, ".options method=gear", coarse) > 1.0


def test_bench_step_is_at_most_4_ps():
    _, tran = bench_settings()
    step = re.search(r"^tran \S+ \S+ \S+ (\S+)$", tran)[1]
    assert float(step.rstrip("p")) <= 4.0
    assert re.search(r"^\.options method=trap$", RING, re.MULTILINE)


def test_bench_reads_the_tank_nodes():
    # The buffered outputs clip a limit cycle, so the envelope must come from the tank.
    assert re.findall(r"^let tank = v\(xdut\.tankp\) - v\(xdut\.tankn\)$", RING, re.MULTILINE)
    assert "outp" not in RING.split(".control")[1]
