import math

import numpy as np
import pytest

from measure import post
from records import loop_step, true_overshoot_pct


def write_columns(path, time, *vectors):
    with open(path, "w") as out:
        for index, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def clock_phase(time, t_step):
    """phi2 of a 1 MHz clock, 5% faster from t_step on; high in the second half of each period."""
    cycles = np.where(time < t_step, time * 1e6, t_step * 1e6 + (time - t_step) * 1.05e6)
    return np.where(np.mod(cycles, 1) >= 0.5, 1.2, 0.0)


RUN_RAMP = 101e-6


def write_steps(folder, t_step_us, ramp_taus=(3e-6, 3e-6, 3e-6)):
    """The deck's step times, and for each band a record from a supply ramp with run at RUN_RAMP, which
    settles from half its final tail with time constant tau (None leaves the record out)."""
    (folder / "run.log").write_text("".join(f"t_step_{band}_us = {t_step_us:.6e}\n"
                                            for band in ("20k", "50k", "100k"))
                                    + f"run_ramp_us = {RUN_RAMP * 1e6:.6e}\n")
    for band, tau in zip(("20k", "50k", "100k"), ramp_taus):
        if tau is not None:
            write_ramp(folder, band, tau)


def write_ramp(folder, band, tau, t_end=220e-6):
    time = np.linspace(0, t_end, int(round(t_end * 20e6)) + 1)
    since = time - RUN_RAMP
    current = np.where(since < 0, 0.0, 200e-9 * (1 - 0.5 * np.exp(-np.clip(since, 0, None) / tau)))
    write_columns(folder / f"lock_ramp_{band}.dat", time, current)


def figures(text):
    pairs = (line.split(" = ") for line in text.strip().splitlines())
    return {name: float(value) for name, value in pairs}


def test_thd_figures(run_folder, capsys):
    time = np.linspace(0, 100e-6, 40001)
    drive = 0.45 + 0.02 * np.sign(np.sin(2 * np.pi * 1e5 * time + 1e-9))
    out = 0.45 + 0.0127 * np.sin(2 * np.pi * 1e5 * time) + 0.000127 * np.sin(2 * np.pi * 3e5 * time)
    write_columns(run_folder / "thd.dat", time, out, drive, np.full_like(time, 1.2))
    assert post.main(["thd", "--frequency", "1e5", "--t-end", "100e-6", "--periods", "10"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["thd_db"] == pytest.approx(-40, abs=0.1)
    assert result["fundamental_mv"] == pytest.approx(12.7, rel=0.002)
    # half the square wave's fundamental: -6 dB
    assert result["gain_db"] == pytest.approx(20 * math.log10(12.7 / (80 / math.pi)), abs=0.05)


def test_bands_worst_in_both_orders(run_folder, capsys):
    time = np.linspace(0, 300e-6, 120001)
    first = 0.01 * np.sin(2 * np.pi * 1e5 * time) + 1e-4 * np.sin(2 * np.pi * 2e5 * time)
    second = 0.01 * np.sin(2 * np.pi * 5e4 * time) + 1e-3 * np.sin(2 * np.pi * 1e5 * time)
    out = np.where(time < 100e-6, first, second)
    write_columns(run_folder / "bands.dat", time, out, out, np.full_like(time, 1.2))
    assert post.main(["bands", "--segments", "100k:100e-6", "50k:300e-6", "--periods", "5"]) == 0
    forward = figures(capsys.readouterr().out)
    assert forward["thd_worst_db"] == pytest.approx(-20, abs=0.2)
    assert post.main(["bands", "--segments", "50k:300e-6", "100k:100e-6", "--periods", "5"]) == 0
    backward = figures(capsys.readouterr().out)
    assert backward["thd_worst_db"] == forward["thd_worst_db"]
    assert forward["thd_100k_db"] == pytest.approx(-40, abs=0.2)


def test_ready_low_in_window_fails(run_folder, capsys):
    time = np.linspace(0, 100e-6, 40001)
    out = 0.45 + 0.0127 * np.sin(2 * np.pi * 1e5 * time)
    ready = np.where(time < 20e-6, 0.0, 1.2)
    write_columns(run_folder / "thd.dat", time, out, out, ready)
    assert post.main(["thd", "--frequency", "1e5", "--t-end", "100e-6", "--periods", "10"]) == 1
    assert "READY" in capsys.readouterr().err
    assert post.main(["thd", "--frequency", "1e5", "--t-end", "100e-6", "--periods", "5"]) == 0


def test_f0_figures(run_folder, capsys):
    frequency = np.logspace(3, 6, 1201)
    for band, centre in (("20k", 21e3), ("50k", 50e3), ("100k", 95e3)):
        s = 2j * np.pi * frequency
        omega = 2 * np.pi * centre
        response = abs((omega / 2) * s / (s * s + (omega / 2) * s + omega * omega)) ** 3
        write_columns(run_folder / f"f0_{band}.dat", frequency, response)
    # each band's tail settles from half its final value in a few us
    time = np.linspace(0, 100e-6, 50001)
    for band, final in (("20k", 20e-9), ("50k", 60e-9), ("100k", 200e-9)):
        write_columns(run_folder / f"f0_tail_{band}.dat", time, final * (1 - 0.5 * np.exp(-time / 3e-6)))
    assert post.main(["f0", "--t-run", "2e-6"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["iu_20k_na"] == pytest.approx(20, rel=0.002)
    assert result["iu_50k_na"] == pytest.approx(60, rel=0.002)
    assert result["iu_100k_na"] == pytest.approx(200, rel=0.002)
    assert result["err_20k_pct"] == pytest.approx(5, abs=0.1)
    assert result["err_50k_pct"] == pytest.approx(0, abs=0.1)
    assert result["err_100k_pct"] == pytest.approx(5, abs=0.1)
    assert result["gain_100k_db"] == pytest.approx(0, abs=0.01)


def test_lock_figures(run_folder, capsys):
    # bias settles as exp(-t/tau) from run, steps up 5% at 100 us; phi2 is a 1 MHz square wave
    time = np.linspace(0, 200e-6, 200001)
    tau = 6e-6
    settled = 200e-9 * (1 - 0.5 * np.exp(-np.clip(time - 2e-6, 0, None) / tau))
    stepped = np.where(time < 100e-6, settled, settled * (1 + 0.05 * (1 - np.exp(-(time - 100e-6) / tau))))
    phase = clock_phase(time, 100e-6)
    # X is 5 mV high through phase 1, 1 mV low through phase 2 and kicked 5 mV high by the chop
    # swap in the last 3 ns before phi2 falls (phi2 is high from 0.5 to 1 us of each period)
    within = np.mod(time, 1e-6)
    error = np.where(phase > 0.6, -1e-3, 5e-3)
    error[within > 0.997e-6] = 5e-3
    for band in ("20k", "50k", "100k"):
        write_columns(run_folder / f"lock_{band}.dat", time, stepped, error, phase)
    write_steps(run_folder, 100)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["settle_us"] == pytest.approx(tau * math.log(50) * 1e6, abs=1.5)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert result["x_err_mv"] == pytest.approx(1.0, rel=0.01)
    assert result["iu_100k_na"] == pytest.approx(200, rel=0.01)
    # the tail starts at half its final value, so the second period's mean is 39% low
    second = -50 * tau / 1e-6 * (math.exp(-1e-6 / tau) - math.exp(-2e-6 / tau))
    assert result["excursion_100k_pct"] == pytest.approx(second, abs=0.5)
    assert result["excursion_pct"] == pytest.approx(second, abs=0.5)


def test_f0_band_still_moving_gives_no_figure(run_folder, capsys):
    frequency = np.logspace(3, 6, 101)
    for band in ("20k", "50k", "100k"):
        write_columns(run_folder / f"f0_{band}.dat", frequency, frequency / (1 + (frequency / 5e4) ** 2))
    # a 30 us tail is still moving 100 us after run; the settled bands still print
    time = np.linspace(0, 100e-6, 10001)
    for band, tau in (("20k", 3e-6), ("50k", 30e-6), ("100k", 3e-6)):
        write_columns(run_folder / f"f0_tail_{band}.dat", time, 100e-9 * (1 - 0.5 * np.exp(-time / tau)))
    assert post.main(["f0", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert "50k gives no figure: not settled" in captured.err
    assert not any("50k" in name for name in result)
    assert result["err_20k_pct"] == pytest.approx(150, abs=1)
    assert result["iu_100k_na"] == pytest.approx(100, rel=1e-3)
    assert "gain_100k_db" in result


def test_f0_missing_or_garbled_tail_fails(run_folder, capsys):
    frequency = np.logspace(3, 6, 101)
    time = np.linspace(0, 100e-6, 10001)
    for band in ("20k", "50k", "100k"):
        write_columns(run_folder / f"f0_{band}.dat", frequency, frequency / (1 + (frequency / 5e4) ** 2))
        write_columns(run_folder / f"f0_tail_{band}.dat", time, np.full_like(time, 100e-9))
    assert post.main(["f0", "--t-run", "2e-6"]) == 0
    capsys.readouterr()
    (run_folder / "f0_tail_50k.dat").unlink()
    assert post.main(["f0", "--t-run", "2e-6"]) == 1
    assert "no such file" in capsys.readouterr().err
    (run_folder / "f0_tail_50k.dat").write_text("0 1e-7\n1e-6 1e-7 2e-6\n")
    assert post.main(["f0", "--t-run", "2e-6"]) == 1
    (run_folder / "f0_tail_50k.dat").write_text("")
    assert post.main(["f0", "--t-run", "2e-6"]) == 1


def test_lock_of_moving_tail_gives_no_figure(run_folder, capsys):
    # a 20 us tail has not settled 98 us after run: the record gives no figure, but X is still read
    time = np.linspace(0, 150e-6, 15001)
    current = 200e-9 * (1 - 0.5 * np.exp(-time / 20e-6))
    for band in ("20k", "50k", "100k"):
        write_columns(run_folder / f"lock_{band}.dat", time, current, np.zeros_like(time), clock_phase(time, 100e-6))
    write_steps(run_folder, 100)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    assert {name for name in figures(captured.out) if "ramp" not in name} == {
        "x_err_20k_mv", "x_err_50k_mv", "x_err_100k_mv", "x_err_mv"}
    assert captured.err.count("not settled") == 3
    assert "no worst-band figure from the operating point" in captured.err


def write_lock(folder, band, t_step, t_end, tau=6e-6, zeta=0.8, crossing=20e3, ripple=0.01, x_error=0.0):
    """A band's record: from half its final tail with time constant tau after run (2 us), then a 5% clock
    step at t_step with a second-order response; clock ripple in phase with phi2, X off by x_error."""
    time = np.linspace(0, t_end, int(round(t_end * 50e6)) + 1)
    phase = clock_phase(time, t_step)
    settled = 200e-9 * (1 - 0.5 * np.exp(-np.clip(time - 2e-6, 0, None) / tau))
    current = settled * (1 + ripple * phase / 1.2 + 0.05 * loop_step(time - t_step, zeta, crossing))
    write_columns(folder / f"lock_{band}.dat", time, current, np.full_like(time, x_error), phase)


def test_lock_worst_in_both_orders(run_folder, capsys):
    slow = {"tau": 10e-6, "zeta": 0.8, "ripple": 0.02, "x_error": -3e-3}
    ringing = {"tau": 6e-6, "zeta": 0.6, "ripple": 0.01, "x_error": 1e-3}
    fast = {"tau": 3e-6, "zeta": 0.7, "ripple": 0.005, "x_error": 2e-3}
    write_steps(run_folder, 150)
    results = []
    for first, second in ((slow, ringing), (ringing, slow)):
        for band, shape in (("20k", first), ("50k", second), ("100k", fast)):
            write_lock(run_folder, band, 150e-6, 350e-6, **shape)
        assert post.main(["lock", "--t-run", "2e-6"]) == 0
        results.append(figures(capsys.readouterr().out))
    forward, backward = results
    for name in ("settle", "excursion", "overshoot", "ripple", "x_err"):
        unit = {"settle": "us", "x_err": "mv"}.get(name, "pct")
        assert forward[f"{name}_20k_{unit}"] == pytest.approx(backward[f"{name}_50k_{unit}"], rel=1e-6)
        assert forward[f"{name}_{unit}"] == backward[f"{name}_{unit}"]
    assert forward["x_err_mv"] == pytest.approx(3)
    # the slow band settles last and dips furthest, the ringing band overshoots most
    assert forward["settle_us"] == pytest.approx(10 * math.log(50), abs=1.5)
    assert forward["settle_us"] == forward["settle_20k_us"]
    assert forward["excursion_pct"] == forward["excursion_20k_pct"] < forward["excursion_100k_pct"] < 0
    assert forward["overshoot_pct"] == pytest.approx(true_overshoot_pct(0.6), abs=1.5)
    assert forward["overshoot_pct"] == forward["overshoot_50k_pct"]
    assert forward["ripple_pct"] == pytest.approx(200 / 101, rel=0.01)
    assert forward["ripple_pct"] == forward["ripple_20k_pct"]


def test_lock_band_at_its_cap_gives_no_figure_while_others_print(run_folder, capsys):
    # zeta 0.35 with a 10 kHz crossing still rings when the deck's cap ends its record 150 us after the step
    write_steps(run_folder, 150)
    write_lock(run_folder, "20k", 150e-6, 299.8e-6, zeta=0.35, crossing=10e3)
    write_lock(run_folder, "50k", 150e-6, 350e-6)
    write_lock(run_folder, "100k", 150e-6, 350e-6, zeta=0.6)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert "20k gives no figure: not settled" in captured.err
    assert "x_err_20k_mv" in result
    own = ("x_err", "settle_ramp", "excursion_ramp")
    assert not [name for name in result if "20k" in name and not name.startswith(own)]
    assert "settle_us" not in result and "overshoot_pct" not in result
    assert result["overshoot_50k_pct"] == pytest.approx(true_overshoot_pct(0.8), abs=1)
    assert result["overshoot_100k_pct"] == pytest.approx(true_overshoot_pct(0.6), abs=1.5)


def test_lock_reads_a_ringing_loop(run_folder, capsys):
    # Given time to settle, zeta 0.35 reads its 31% of overshoot; ended where the halves of the last
    # window straddle the first peak (55.8 us after the step), it gives no figure.
    write_steps(run_folder, 150)
    for band in ("50k", "100k"):
        write_lock(run_folder, band, 150e-6, 350e-6)
    write_lock(run_folder, "20k", 150e-6, 500e-6, zeta=0.35, crossing=10e3)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["overshoot_20k_pct"] == pytest.approx(true_overshoot_pct(0.35), abs=1)
    assert result["overshoot_pct"] == result["overshoot_20k_pct"]
    write_lock(run_folder, "20k", 150e-6, 205.8e-6, zeta=0.35, crossing=10e3)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    assert "overshoot_20k_pct" not in figures(captured.out)
    assert "20k gives no figure: not settled" in captured.err


def test_lock_missing_or_garbled_record_fails(run_folder, capsys):
    write_steps(run_folder, 150)
    for band in ("20k", "50k", "100k"):
        write_lock(run_folder, band, 150e-6, 350e-6)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    capsys.readouterr()
    (run_folder / "lock_50k.dat").unlink()
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "no such file" in capsys.readouterr().err
    (run_folder / "lock_50k.dat").write_text("0 1e-7 0 0 0 0\n1e-6 nan 1e-6 0 1e-6 0\n")
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "not finite" in capsys.readouterr().err


def lock_records(run_folder, t_step, slow_after_step=False):
    time = np.linspace(0, 160e-6, 160001)
    current = np.where(time < t_step, 200e-9, 210e-9)
    phase = clock_phase(time, 1 if slow_after_step else t_step)
    for band in ("20k", "50k", "100k"):
        write_columns(run_folder / f"lock_{band}.dat", time, current, np.zeros_like(time), phase)


def test_lock_reads_each_step_time(run_folder, capsys):
    # a step read as 10 us late would put the 5% step inside the locked record
    lock_records(run_folder, 60e-6)
    write_steps(run_folder, 60)
    (run_folder / "run.log").write_text("t_step_20k_us = 6.000000e+01\nt_step_50k_us = 6.000000e+01\n"
                                        "t_step_100k_us = 7.000000e+01\nrun_ramp_us = 101\n")
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    assert "100k gives no figure: not settled" in captured.err
    assert "iu_100k_na" not in figures(captured.out)
    write_steps(run_folder, 60)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["iu_100k_na"] == pytest.approx(200, rel=1e-4)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_lock_without_step_time_fails(run_folder, capsys):
    lock_records(run_folder, 60e-6)
    write_steps(run_folder, 60)
    (run_folder / "run.log").write_text("t_step_20k_us = 6.000000e+01\nt_step_50k_us = 6.000000e+01\n"
                                        "run_ramp_us = 101\n")
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "t_step_100k_us" in capsys.readouterr().err
    (run_folder / "run.log").write_text("t_step_20k_us = 6.000000e+01\nt_step_50k_us = 6.000000e+01\n"
                                        "t_step_100k_us = sixty\nrun_ramp_us = 101\n")
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    write_steps(run_folder, 170)
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "outside the record" in capsys.readouterr().err


def test_lock_clock_not_stepped_fails(run_folder, capsys):
    lock_records(run_folder, 60e-6, slow_after_step=True)
    write_steps(run_folder, 60)
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "faster" in capsys.readouterr().err


def test_lock_worst_start_in_both_orders(run_folder, capsys):
    # The operating-point records settle with 6 us on every band; the ramp records of 20k and 50k with 3
    # and 12 us, in both orders. settle_us is the worst of both starts.
    results = []
    for taus in ((3e-6, 12e-6, 3e-6), (12e-6, 3e-6, 3e-6)):
        for band in ("20k", "50k", "100k"):
            write_lock(run_folder, band, 150e-6, 350e-6, tau=6e-6)
        write_steps(run_folder, 150, ramp_taus=taus)
        assert post.main(["lock", "--t-run", "2e-6"]) == 0
        results.append(figures(capsys.readouterr().out))
    forward, backward = results
    assert forward["settle_ramp_50k_us"] == pytest.approx(backward["settle_ramp_20k_us"], rel=1e-6)
    assert forward["settle_ramp_20k_us"] == pytest.approx(3 * math.log(50), abs=1.5)
    assert forward["settle_ramp_us"] == backward["settle_ramp_us"] == pytest.approx(12 * math.log(50), abs=1.5)
    assert forward["settle_dc_us"] == pytest.approx(6 * math.log(50), abs=1.5)
    assert forward["settle_us"] == forward["settle_ramp_us"] == backward["settle_us"]
    # the tail starts at half its final value, so the second period's mean is 39% low with 12 us
    assert forward["excursion_ramp_50k_pct"] == pytest.approx(
        -50 * 12 * (math.exp(-1 / 12) - math.exp(-2 / 12)), abs=0.5)

    # the operating-point start the slower one
    for band in ("20k", "50k", "100k"):
        write_lock(run_folder, band, 150e-6, 350e-6, tau=10e-6)
    write_steps(run_folder, 150, ramp_taus=(3e-6, 3e-6, 3e-6))
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["settle_us"] == result["settle_dc_us"] == pytest.approx(10 * math.log(50), abs=1.5)
    assert result["settle_ramp_us"] == pytest.approx(3 * math.log(50), abs=1.5)


def test_lock_ramp_record_still_moving_gives_no_settle(run_folder, capsys):
    # a 40 us tail from the ramp has not settled by the record's end: no ramp or worst-start figure
    for band in ("20k", "50k", "100k"):
        write_lock(run_folder, band, 150e-6, 350e-6)
    write_steps(run_folder, 150, ramp_taus=(3e-6, 40e-6, 3e-6))
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert "ramp_50k gives no figure: not settled" in captured.err
    assert "settle_ramp_20k_us" in result and "settle_dc_us" in result
    assert not {"settle_ramp_50k_us", "settle_ramp_us", "settle_us"} & set(result)


def test_lock_missing_or_garbled_ramp_record_fails(run_folder, capsys):
    for band in ("20k", "50k", "100k"):
        write_lock(run_folder, band, 150e-6, 350e-6)
    write_steps(run_folder, 150, ramp_taus=(3e-6, None, 3e-6))
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "lock_ramp_50k.dat" in capsys.readouterr().err
    (run_folder / "lock_ramp_50k.dat").write_text("0 1e-7\n1e-6 nan\n")
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    write_ramp(run_folder, "50k", 3e-6)
    assert post.main(["lock", "--t-run", "2e-6"]) == 0
    capsys.readouterr()
    # run after the record's end, or not printed by the deck
    log = run_folder / "run.log"
    log.write_text(log.read_text().replace("run_ramp_us = 1.010000e+02", "run_ramp_us = 300"))
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "outside the record" in capsys.readouterr().err
    log.write_text(log.read_text().replace("run_ramp_us = 300\n", ""))
    assert post.main(["lock", "--t-run", "2e-6"]) == 1
    assert "run_ramp_us" in capsys.readouterr().err


def test_missing_file_fails(run_folder, capsys):
    assert post.main(["thd", "--frequency", "1e5", "--t-end", "1e-4"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(run_folder):
    (run_folder / "from_enable.dat").write_text(" 0 0.45 0 0 0 1.2\n 1e-6 0.46 1e-6 0\n")
    assert post.main(["from_enable", "--frequency", "2e4", "--t-end", "1e-6"]) == 1


def test_supply_without_vcd_prints_nothing(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    time = np.linspace(0, 100e-6, 40001)
    out = 0.45 + 0.0127 * np.sin(2 * np.pi * 1e5 * time)
    write_columns(run_folder / "thd.dat", time, out, out, np.full_like(time, 1.2))
    (run_folder / "run.log").write_text("idd_sim_ua = 7.0\n")
    assert post.main(["thd", "--frequency", "1e5", "--t-end", "100e-6", "--supply"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "control.vcd" in captured.err


def band_pass(frequency, centre):
    s = 1j * frequency / centre
    return (s / 2 / (s * s + s / 2 + 1)) ** 3


def write_held(folder, time, centre):
    """Held transient and AC of a cascade centred on `centre`, driven by the thd square wave."""
    drive = 0.45 + 0.02 * np.sign(np.sin(2 * np.pi * 1e5 * time) + 1e-12)
    gain = band_pass(1e5, centre) * 0.08 / math.pi
    out = 0.45 + abs(gain) * np.sin(2 * np.pi * 1e5 * time + np.angle(gain))
    write_columns(folder / "held_tran.dat", time, out, drive)
    frequency = np.logspace(np.log10(90e3), np.log10(110e3), 175)
    response = band_pass(frequency, centre)
    write_columns(folder / "held_ac.dat", frequency, response.real, response.imag)


def write_whole(folder, time, centre, second=0.0, third=0.0):
    drive = 0.45 + 0.02 * np.sign(np.sin(2 * np.pi * 1e5 * time) + 1e-12)
    gain = band_pass(1e5, centre) * 0.08 / math.pi
    phase = 2 * np.pi * 1e5 * time + np.angle(gain)
    out = 0.45 + abs(gain) * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))
    write_columns(folder / "thd.dat", time, out, drive, np.full_like(time, 1.2))


HELD = ["thd", "--frequency", "1e5", "--t-end", "100e-6", "--periods", "10", "--held"]


def test_thd_held_gap(run_folder, capsys):
    time = np.linspace(0, 100e-6, 40001)
    write_whole(run_folder, time, 99e3, second=0.001, third=0.01)
    write_held(run_folder, time, 100e3)
    assert post.main(HELD) == 0
    result = figures(capsys.readouterr().out)
    assert result["f0_gap_pct"] == pytest.approx(-1, abs=0.03)
    assert result["h2_db"] == pytest.approx(-60, abs=0.1)
    assert result["h3_db"] == pytest.approx(-40, abs=0.1)
    assert result["held_phase_deg"] == pytest.approx(0, abs=0.05)
    assert result["lead_deg"] == pytest.approx(math.degrees(np.angle(band_pass(1e5, 99e3))), abs=0.1)
    # the held filter now sits 1% below the whole circuit
    write_whole(run_folder, time, 100e3)
    write_held(run_folder, time, 99e3)
    assert post.main(HELD) == 0
    result = figures(capsys.readouterr().out)
    assert result["f0_gap_pct"] == pytest.approx(1, abs=0.03)
    assert result["held_phase_deg"] == pytest.approx(math.degrees(np.angle(band_pass(1e5, 99e3))), abs=0.05)


@pytest.mark.parametrize("name", ["held_tran.dat", "held_ac.dat"])
def test_thd_held_input_missing_fails(run_folder, capsys, name):
    time = np.linspace(0, 100e-6, 40001)
    write_whole(run_folder, time, 100e3)
    write_held(run_folder, time, 100e3)
    (run_folder / name).unlink()
    assert post.main(HELD) == 1
    assert "f0_gap_pct" not in capsys.readouterr().out


def test_thd_held_input_garbled_fails(run_folder, capsys):
    time = np.linspace(0, 100e-6, 40001)
    write_whole(run_folder, time, 100e3)
    write_held(run_folder, time, 100e3)
    text = (run_folder / "held_ac.dat").read_text().splitlines()
    text[40] = text[40].split()[0] + " 1.0"
    (run_folder / "held_ac.dat").write_text("\n".join(text) + "\n")
    assert post.main(HELD) == 1
    assert "f0_gap_pct" not in capsys.readouterr().out
