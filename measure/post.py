"""Figures of the disgmc benches, from what their decks wrote in the run folder.

Run from the project's root after a deck, as `python3 -m measure.post BENCH [options]`. Each figure is
printed as `name = value`. Any input that cannot be read ends the script with an error, so the run fails.
A band whose record has not settled prints none of its figures and the others still print theirs, with a
normal exit, since signoff drops every figure of a run whose post fails.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, read_wrdata
from .loop import phase_margin
from .phase import ac_phase, f0_gap_pct, lead_deg
from .power import core_current_ua
from .response import error_pct, peak
from .settling import (Unsettled, excursion_pct, overshoot_pct, period_means, ripple_pct, settle_time, settled_final,
                       worst)
from .spectrum import harmonics, thd_db

BANDS = {"20k": 20e3, "50k": 50e3, "100k": 100e3}
CLOCK_STEP = 1.05


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def say(name, value):
    print(f"{name} = {value:.6g}")


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def check_ready(time, ready, start, end):
    window = (time >= start) & (time <= end)
    if not np.any(window) or np.min(ready[window]) < supply() / 2:
        raise MeasureError(f"READY is not high from {start * 1e6:.1f} to {end * 1e6:.1f} us")


def deck_figure(name):
    """A figure that the deck printed into its run.log."""
    path = run_folder() / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no {name}")
    return float(found[0])


def output_thd(path, frequency, t_end, periods):
    time, (out, source, ready) = read_wrdata(path, 3)
    check_ready(time, ready, t_end - periods / frequency, t_end)
    thd, fundamental = thd_db(time, out, frequency, t_end, periods)
    drive = harmonics(time, source, frequency, t_end, periods, orders=[1])[1]
    return thd, fundamental, 20 * np.log10(fundamental / drive)


def low_harmonics(path, frequency, t_end, periods):
    """Second and third harmonics of the output against its fundamental, dB, and its phase lead, degrees."""
    time, (out, source, _) = read_wrdata(path, 3)
    amplitudes = harmonics(time, out, frequency, t_end, periods, orders=[1, 2, 3])
    level = {order: 20 * np.log10(max(amplitudes[order], 1e-30) / amplitudes[1]) for order in (2, 3)}
    return level[2], level[3], lead_deg(time, out, source, frequency, t_end, periods)


def held_gap(lead, frequency, t_end, periods):
    """The whole circuit's f0 less the held filter's, from the held transient and AC that the deck wrote."""
    time, (out, source) = read_wrdata(run_folder() / "held_tran.dat", 2)
    held_lead = lead_deg(time, out, source, frequency, t_end, periods)
    sweep, (real, imag) = read_wrdata(run_folder() / "held_ac.dat", 2)
    phase, slope = ac_phase(sweep, real, imag, frequency)
    return {"held_lead_deg": held_lead, "held_phase_deg": phase, "held_slope_deg_per_pct": slope * np.log(1.01),
            "f0_gap_pct": f0_gap_pct(lead, held_lead, slope)}


def spectrum(arguments):
    path = run_folder() / f"{arguments.bench}.dat"
    value, fundamental, gain = output_thd(path, arguments.frequency, arguments.t_end, arguments.periods)
    second, third, lead = low_harmonics(path, arguments.frequency, arguments.t_end, arguments.periods)
    figures = {"thd_db": value, "h2_db": second, "h3_db": third, "fundamental_mv": fundamental * 1e3,
               "gain_db": gain, "lead_deg": lead}
    if arguments.held:
        figures.update(held_gap(lead, arguments.frequency, arguments.t_end, arguments.periods))
    # Every figure is printed only once the supply current is known, so a failed power report fails them all.
    if arguments.supply:
        transient = deck_figure("idd_sim_ua")
        core = core_current_ua(os.environ.get("SIGNOFF_CORNER", ""), supply(), run_folder() / "control.vcd",
                               os.environ["PDK_ROOT"])
        figures.update(idd_core_ua=core, idd_ua=transient + core)
    for name, figure in figures.items():
        say(name, figure)


def bands(arguments):
    figures = {}
    for segment in arguments.segments:
        band, t_end = segment.split(":")
        value, fundamental, _ = output_thd(run_folder() / "bands.dat", BANDS[band], float(t_end),
                                           arguments.periods)
        figures[f"thd_{band}_db"] = value
        say(f"thd_{band}_db", value)
        say(f"fundamental_{band}_mv", fundamental * 1e3)
    say("thd_worst_db", worst(figures)[1])


def periods_apart(gap, period):
    """Whole periods that span at least `gap`."""
    return int(np.ceil(gap / period - 1e-9))


def no_figure(bench, band, error):
    print(f"measure.post {bench}: {band} gives no figure: {error}", file=sys.stderr)


def f0(arguments):
    # The filter was held at the mean of each band's last periods, so a band whose record still
    # moves there gives no figure. The other bands still print theirs, and the post ends normally
    # so that signoff keeps them; the missing band's row then has no figure and fails.
    settled = []
    for band in BANDS:
        time, (current,) = read_wrdata(run_folder() / f"f0_tail_{band}.dat", 1)
        _, means = period_means(time, current, arguments.period, arguments.t_run, time[-1])
        try:
            final = settled_final(means, arguments.settled_periods,
                                  gap=periods_apart(arguments.settled_gap, arguments.period))
        except Unsettled as error:
            no_figure("f0", band, error)
            continue
        say(f"iu_{band}_na", final * 1e9)
        settled.append(band)
    for band in settled:
        frequency, (magnitude,) = read_wrdata(run_folder() / f"f0_{band}.dat", 1)
        centre, gain = peak(frequency, magnitude)
        say(f"f0_{band}_khz", centre / 1e3)
        say(f"err_{band}_pct", error_pct(centre, BANDS[band]))
        if band == "100k":
            say("gain_100k_db", gain)


def from_run(arguments, time, current, t_run, t_end):
    """Period means from run to t_end, their settled final value, and the settling and excursion against it."""
    period = arguments.period
    centres, means = period_means(time, current, period, t_run, t_end)
    locked = settled_final(means, arguments.settled_periods, gap=periods_apart(arguments.settled_gap, period))
    return means, locked, {
        "settle": (settle_time(centres, means, 0.01, final=locked) - t_run) * 1e6,
        # from the end of the first preset cycle, so the start from zero before the preset acts is left out
        "excursion": excursion_pct(centres, means, locked, t_run + period),
        "iu": locked * 1e9,
    }


def lock_band(arguments, time, current, t_step):
    """Settling from run, excursion, overshoot after the clock step and ripple of one band."""
    period = arguments.period
    _, locked, figures = from_run(arguments, time, current, arguments.t_run, t_step)
    # The clock runs CLOCK_STEP times faster after the step, so its periods are shorter.
    after_period = period / CLOCK_STEP
    _, after_means = period_means(time, current, after_period, t_step, time[-1])
    final = settled_final(after_means, arguments.settled_periods,
                          gap=periods_apart(arguments.settled_gap, after_period))
    figures["overshoot"] = overshoot_pct(after_means, locked, final)
    figures["ripple"] = ripple_pct(time, current, t_step - 10 * period, t_step)
    return figures


def lock(arguments):
    period = arguments.period
    records, errors = {}, {}
    # X first, on every band, so that it is printed even where a record has not settled
    for band in BANDS:
        time, (current, x_error, phase) = read_wrdata(run_folder() / f"lock_{band}.dat", 3)
        # the deck steps the clock once the band's record has settled, and prints when
        t_step = deck_figure(f"t_step_{band}_us") * 1e-6
        if not arguments.t_run < t_step < time[-1]:
            raise MeasureError(f"lock_{band}: clock step at {t_step * 1e6:.4g} us is outside the record")
        records[band] = time, current, t_step
        before = t_step - 10 * period
        # X is read 10 ns before each fall of phi2: the end of phase 2, where the x switches open
        # and the packet is fixed, but before the clock edge that ends it and swaps the chop,
        # whose charge the row replica_swap_charge covers.
        falling = np.nonzero((phase[:-1] > arguments.half) & (phase[1:] <= arguments.half))[0]
        after = np.diff(time[falling[time[falling] > t_step]])
        if len(after) < 2 or abs(np.median(after) * CLOCK_STEP / period - 1) > 0.01:
            raise MeasureError(f"lock_{band}: phi2 does not run {CLOCK_STEP} times faster after the step")
        falling = falling[(time[falling] > before) & (time[falling] < t_step)]
        if len(falling) == 0:
            raise MeasureError(f"lock_{band}: no falling edge of phi2 before the step")
        errors[band] = float(np.max(np.abs(np.interp(time[falling] - 10e-9, time, x_error)))) * 1e3
        say(f"x_err_{band}_mv", errors[band])
    say("x_err_mv", worst(errors)[1])

    # A band whose record did not settle, before the step or after it, prints none of these. The
    # others still do, and the post ends normally so that signoff keeps them; the worst-band
    # figures are then missing, so the rows that read them fail.
    figures = {}
    for band, record in records.items():
        try:
            figures[band] = lock_band(arguments, *record)
        except Unsettled as error:
            no_figure("lock", band, error)
            continue
        for name in ("settle", "excursion", "overshoot", "ripple"):
            unit = "us" if name == "settle" else "pct"
            say(f"{name}_{band}_{unit}", figures[band][name])
        say(f"iu_{band}_na", figures[band]["iu"])

    # The second record of each band starts from a supply ramp, with run later; it has no clock step.
    t_ramp = deck_figure("run_ramp_us") * 1e-6
    ramp = {}
    for band in BANDS:
        time, (current,) = read_wrdata(run_folder() / f"lock_ramp_{band}.dat", 1)
        if not time[0] < t_ramp < time[-1]:
            raise MeasureError(f"lock_ramp_{band}: run at {t_ramp * 1e6:.4g} us is outside the record")
        try:
            _, _, ramp[band] = from_run(arguments, time, current, t_ramp, time[-1])
        except Unsettled as error:
            no_figure("lock", f"ramp_{band}", error)
            continue
        say(f"settle_ramp_{band}_us", ramp[band]["settle"])
        say(f"excursion_ramp_{band}_pct", ramp[band]["excursion"])

    if len(figures) == len(records):
        say("settle_dc_us", worst({band: value["settle"] for band, value in figures.items()})[1])
        band = worst({band: abs(value["excursion"]) for band, value in figures.items()})[0]
        say("excursion_pct", figures[band]["excursion"])
        say("overshoot_pct", worst({band: value["overshoot"] for band, value in figures.items()})[1])
        say("ripple_pct", worst({band: value["ripple"] for band, value in figures.items()})[1])
    else:
        print("measure.post lock: no worst-band figure from the operating point, since a band has none",
              file=sys.stderr)
    if len(ramp) == len(BANDS):
        say("settle_ramp_us", worst({band: value["settle"] for band, value in ramp.items()})[1])
    else:
        print("measure.post lock: no worst-band figure from the supply ramp, since a band has none",
              file=sys.stderr)
    if len(figures) == len(records) and len(ramp) == len(BANDS):
        starts = {f"{band}": value["settle"] for band, value in figures.items()}
        starts.update({f"ramp_{band}": value["settle"] for band, value in ramp.items()})
        say("settle_us", worst(starts)[1])


def stability(arguments):
    # A bias that the DC loop has not locked (X off VCM by more than the integrator's window) gives no figure.
    for band in BANDS:
        error = deck_figure(f"x_dc_err_{band}_uv")
        if abs(error) > arguments.x_window_uv:
            raise MeasureError(f"{band}: X is {error:.4g} uV from VCM, the DC loop is not locked")
    margins = {}
    for loop in ("integrator", "gate"):
        for band in BANDS:
            frequency, (real, imaginary) = read_wrdata(run_folder() / f"loop_{loop}_{band}.dat", 2)
            margin, crossing = phase_margin(frequency, real + 1j * imaginary)
            margins[f"pm_{loop}_{band}_deg"] = margin
            say(f"pm_{loop}_{band}_deg", margin)
            say(f"unity_{loop}_{band}_khz", crossing / 1e3)
    say("pm_worst_deg", worst(margins, larger_is_worse=False)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post")
    commands = parser.add_subparsers(dest="bench", required=True)
    for name in ("thd", "from_enable"):
        command = commands.add_parser(name)
        command.add_argument("--frequency", type=float, required=True)
        command.add_argument("--t-end", type=float, required=True)
        command.add_argument("--periods", type=int, default=10)
        command.add_argument("--supply", action="store_true",
                             help="add the logic core's current from OpenSTA to the deck's idd_sim_ua")
        command.add_argument("--held", action="store_true",
                             help="compare the output's phase with the held filter's (held_tran.dat, held_ac.dat)")
    command = commands.add_parser("bands")
    command.add_argument("--segments", nargs="+", required=True, help="BAND:T_END, for example 100k:600e-6")
    command.add_argument("--periods", type=int, default=10)
    command = commands.add_parser("f0")
    command.add_argument("--t-run", type=float, required=True, help="time at which run rises")
    command.add_argument("--period", type=float, default=1e-6)
    command.add_argument("--settled-periods", type=int, default=20)
    command.add_argument("--settled-gap", type=float, default=30e-6,
                         help="least time between the ends of the two settling windows")
    command = commands.add_parser("lock")
    command.add_argument("--t-run", type=float, required=True, help="time at which run rises")
    command.add_argument("--period", type=float, default=1e-6)
    command.add_argument("--half", type=float, default=0.6, help="phi2 threshold, V")
    command.add_argument("--settled-periods", type=int, default=20)
    command.add_argument("--settled-gap", type=float, default=30e-6,
                         help="least time between the ends of the two settling windows")
    command = commands.add_parser("stability")
    command.add_argument("--x-window-uv", type=float, default=250)
    arguments = parser.parse_args(argv)
    try:
        {"thd": spectrum, "from_enable": spectrum, "bands": bands, "f0": f0, "lock": lock,
         "stability": stability}[arguments.bench](arguments)
    except (MeasureError, KeyError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"measure.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
