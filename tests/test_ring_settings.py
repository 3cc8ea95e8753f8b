# ------------------------------------------------------------------------------
# test_ring_settings.py      ring bench integration on an ideal LC
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RING = (ROOT / "benches" / "ring.sp").read_text()

def bench_settings():
    options = re.search(r"^\.options .*$", RING, re.MULTILINE)[0]
    tran = re.search(r"^tran .*$", RING, re.MULTILINE)[0]
    windows = re.findall(r"^meas tran (early|late)_(max|min) (max|min) ring (from=\S+ to=\S+)$", RING, re.MULTILINE)
    assert options and tran and len(windows) >= 4
    return options, tran, {f"{name}_{kind}": (kind, span) for name, kind, _, span in windows[:4]}

def lossless_decay_db(tmp_path, options, tran, windows):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    measures = "\n".join(f"meas tran {name} {kind} ring {span}" for name, (kind, span) in windows.items())
    deck = f"""* lossless tank under the ring bench settings
i_kick  0  tank  pwl(0 0  1n 0  1.02n 1.75m  1.1n 1.75m  1.12n 0)
l_tank  tank  0  5.02n
c_tank  tank  0  0.846p
{options}
.control
option num_threads=1
{tran}
let ring = v(tank)
{measures}
let decay = 20 * log10((early_max - early_min) / (late_max - late_min))
echo "decay_db = $&decay"
.endc
.end
"""
    (tmp_path / "lc.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "lc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"^decay_db = (\S+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[1])

def test_ring_settings_do_not_damp_a_lossless_tank(tmp_path):
    options, tran, windows = bench_settings()
    assert abs(lossless_decay_db(tmp_path, options, tran, windows)) < 0.1

def test_gear_at_a_coarse_step_would_damp_it(tmp_path):
    # Shows the test can see numerical damping, the failure of review finding R6.
    _, tran, windows = bench_settings()
    coarse = re.sub(r"^tran \S+ (\S+) \S+ \S+", r"tran 20p \1 0 20p", tran)
    assert lossless_decay_db(tmp_path, ".options method=gear", coarse, windows) > 1.0

def test_bench_step_is_at_most_4_ps():
    step = re.search(r"^tran \S+ \S+ \S+ (\S+)$", RING, re.MULTILINE)[1]
    assert float(step.rstrip("p")) <= 4.0
    assert re.search(r"^\.options method=trap$", RING, re.MULTILINE)
