import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import post
from records import loop_step, true_overshoot_pct

ROOT = Path(__file__).parent.parent


def test_lock_deck_ends_each_record_by_the_rule(tmp_path, monkeypatch, capsys):
    # the lock bench's own record and step script, run on behavioural tails
    deck = (ROOT / "tests" / "cases" / "lock_record.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    # Settled from run, the 20k and 50k bands step at the first check (54 us). 20k rings on to the
    # cap, 150 us after the step; 50k settles near 80 us after it. 100k rings from run to its own cap,
    # 200 us after run, and ends two checks after its step.
    ends = {band: (post.deck_figure(f"t_step_{band}_us"), post.deck_figure(f"t_end_{band}_us"))
            for band in ("20k", "50k", "100k")}
    assert ends["20k"] == pytest.approx((54, 203.8))
    assert ends["50k"][0] == pytest.approx(54)
    assert 54 + 60 < ends["50k"][1] < 54 + 100
    assert ends["100k"] == pytest.approx((202, 205.8))
    # Without a clock step, the damped start ends at the first check that holds, the ringing one at the cap.
    ramp_ends = {band: post.deck_figure(f"t_end_ramp_{band}_us") for band in ("20k", "50k", "100k")}
    assert 54 < ramp_ends["20k"] == ramp_ends["100k"] < 150
    assert ramp_ends["50k"] == pytest.approx(201.8)

    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    result = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    assert "20k gives no figure: not settled" in captured.err
    assert "100k gives no figure: not settled" in captured.err
    assert result["overshoot_50k_pct"] == pytest.approx(true_overshoot_pct(0.8), abs=1)
    assert result["iu_50k_na"] == pytest.approx(200 * 1.005, rel=1e-3)
    assert result["ripple_50k_pct"] == pytest.approx(1.02 / 1.005, rel=0.01)
    assert not {"settle_us", "overshoot_pct", "settle_20k_us", "overshoot_100k_pct"} & set(result)
    assert "ramp_50k gives no figure: not settled" in captured.err
    # settling of zeta 0.8 from half its final value, to 1%, read on the continuous response
    time = np.linspace(0, 200e-6, 200001)
    outside = time[np.abs(0.5 * (1 - loop_step(time, 0.8, 10e3))) > 0.01]
    assert result["settle_ramp_20k_us"] == pytest.approx(outside[-1] * 1e6, abs=1.5)
    assert result["settle_ramp_100k_us"] == result["settle_ramp_20k_us"]
    assert "settle_ramp_us" not in result
    assert math.isfinite(result["x_err_mv"])
