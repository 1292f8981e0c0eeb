# ----------------------------------------------------------------------------
# __main__.py  command line of the measurements for Tcl benches
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from .clock import (correction, count_cycles, frequency, phase_error, settled_frequency,
                    step_response, worst)
from .pulse import edge_delay, pulse_widths
from .ripple import ripple
from .settle import settle
from .spur import ripple_amplitude, spur_dbc
from .detector import charge_slope, read_charges
from .filter import fit_filter, read_impedance, shunt_capacitance
from .state import shares, snapshot
from .step import charge_zero, step_response as node_step
from .tuning import read_bands, tuning
from .waveform import MeasureError, crossings, read_wrdata


def show(name, value, form="{:.6g}"):
    print(f"{name} = {form.format(value)}")


def run_frequency(args):
    wave = read_wrdata(args.file)
    value, cycles = frequency(wave.time, wave.column(args.column), args.after, args.level)
    show("frequency_hz", value, "{:.9e}")
    show("cycles", cycles, "{:d}")


# Every read must settle, so one unsettled column or read end fails the whole call.
# Names take a suffix for the column (with several columns) and then one for the
# read end (with several ends).
def run_settled(args):
    wave = read_wrdata(args.file)
    ends = args.end if args.end else [None]
    for index, column in enumerate(args.columns):
        values = wave.column(column)
        for number, end in enumerate(ends):
            suffix = "" if len(args.columns) == 1 else f".{index}"
            suffix += "" if len(ends) == 1 else f".{number}"
            try:
                value, drift = settled_frequency(wave.time, values, end, args.span,
                                                 args.tolerance, args.level, args.hold,
                                                 args.hold_tolerance)
            except MeasureError as error:
                where = "" if end is None else f" (read ending at {end:g} s)"
                raise MeasureError(f"{column}{where}: {error}")
            show("frequency_hz" + suffix, value, "{:.9e}")
            show("drift_hz" + suffix, drift, "{:.4e}")


def run_edges(args):
    wave = read_wrdata(args.file)
    edges = crossings(wave.time, wave.column(args.column), args.level, "rise")
    edges = edges[edges >= args.after]
    if len(edges) == 0:
        raise MeasureError(f"{args.column} has no rising edge after {args.after:g} s")
    for index, edge in enumerate(edges):
        show(f"edge_{index}", edge, "{:.9e}")
    show("edges", len(edges), "{:d}")


def run_count(args):
    wave = read_wrdata(args.file)
    counts = count_cycles(wave.time, wave.column(args.oscillator), wave.column(args.clock),
                          args.after)
    show("count_min", int(counts.min()), "{:d}")
    show("count_max", int(counts.max()), "{:d}")
    if args.expect is not None:
        show("count_worst", int(args.expect + worst(counts - args.expect)), "{:d}")
    show("intervals", len(counts), "{:d}")


def run_phase(args):
    wave = read_wrdata(args.file)
    errors = phase_error(wave.time, wave.column(args.ref), wave.column(args.fb),
                         args.after, args.last)
    show("error_worst_ps", worst(errors) * 1e12, "{:.3f}")
    show("error_mean_ps", float(np.mean(errors)) * 1e12, "{:.3f}")
    show("error_spread_ps", float(np.ptp(errors)) * 1e12, "{:.3f}")
    show("error_last_ps", errors[-1] * 1e12, "{:.3f}")
    show("cycles", len(errors), "{:d}")
    if args.out:
        with open(args.out, "w") as handle:
            handle.write("cycle,error_ps\n")
            for cycle, error in enumerate(errors):
                handle.write(f"{cycle},{error * 1e12:.4f}\n")


def run_correction(args):
    step_wave = read_wrdata(args.step_file)
    base_wave = read_wrdata(args.base_file)
    step, residual, share = correction(step_wave, base_wave, args.ref, args.fb,
                                       args.first_edge, args.cycles)
    show("step_ps", step * 1e12, "{:.3f}")
    show("residual_ps", residual * 1e12, "{:.3f}")
    show("correction_pct", share, "{:.2f}")


def run_response(args):
    difference, drift = step_response(read_wrdata(args.step_file), read_wrdata(args.base_file),
                                      args.ref, args.fb, args.first_edge, args.cycles)
    step, residual = difference[0], difference[args.cycles]
    with open(args.out, "w") as handle:
        handle.write("cycle,error_ps\n")
        for cycle, error in enumerate(difference):
            handle.write(f"{cycle},{error * 1e12:.4f}\n")
    show("step_ps", step * 1e12, "{:.3f}")
    show("residual_ps", residual * 1e12, "{:.3f}")
    show("correction_pct", 100.0 * (1.0 - residual / step), "{:.2f}")
    show("base_drift_ps", drift * 1e12, "{:.3f}")


def run_spur(args):
    wave = read_wrdata(args.file)
    amplitude = ripple_amplitude(wave.time, wave.column(args.column), args.fref, args.after)
    show("ripple_mv", amplitude * 1e3, "{:.6g}")
    show("spur_dbc", spur_dbc(amplitude, args.fref, args.kvco), "{:.2f}")


def run_pulses(args):
    wave = read_wrdata(args.file)
    highs, lows = pulse_widths(wave.time, wave.column(args.column), args.level, args.after)
    show("min_high_ps", float(highs.min()) * 1e12, "{:.2f}")
    show("min_low_ps", float(lows.min()) * 1e12, "{:.2f}")
    show("duty", float(np.mean(highs) / (np.mean(highs) + np.mean(lows))), "{:.4f}")
    show("pulses", len(highs) + len(lows), "{:d}")


def run_delay(args):
    wave = read_wrdata(args.file)
    delays = edge_delay(wave.time, wave.column(args.source), wave.column(args.target),
                        args.source_edge, args.target_edge, args.after,
                        args.level_source, args.level_target)
    show("delay_ps", float(np.median(delays)) * 1e12, "{:.2f}")
    show("delay_min_ps", float(delays.min()) * 1e12, "{:.2f}")
    show("delay_max_ps", float(delays.max()) * 1e12, "{:.2f}")
    show("edges", len(delays), "{:d}")


def run_ripple(args):
    wave = read_wrdata(args.file)
    amplitude, peak_to_peak, slope = ripple(wave.time, wave.column(args.column),
                                            args.frequency, args.start, args.periods)
    show("ripple_mv", amplitude * 1e3, "{:.6g}")
    show("ripple_pp_mv", peak_to_peak * 1e3, "{:.6g}")
    show("drift_v_per_us", slope * 1e-6, "{:.6g}")


def run_settle(args):
    wave = read_wrdata(args.file)
    initial, final, duration = settle(wave.time, wave.column(args.column), args.step,
                                      args.period, args.tolerance, args.fraction, args.end)
    show("initial_v", initial, "{:.6g}")
    show("final_v", final, "{:.6g}")
    show("step_mv", (final - initial) * 1e3, "{:.6g}")
    show("settle_ns", duration * 1e9, "{:.6g}")


# Each step is judged on its own window, so one bad step fails the call.
def run_step(args):
    wave = read_wrdata(args.file)
    value = wave.column(args.column)
    if len(args.steps) % 2:
        raise MeasureError("give each step as a pair: step time and end")
    pairs = list(zip(args.steps[0::2], args.steps[1::2]))
    worst_overshoot, worst_settle = None, None
    for index, (step_time, end) in enumerate(pairs):
        initial, final, overshoot, duration = node_step(
            wave.time, value, step_time, end, args.span, args.fraction, args.least)
        show(f"step_mv.{index}", (final - initial) * 1e3, "{:.6g}")
        show(f"overshoot_pct.{index}", overshoot, "{:.4g}")
        show(f"settle_ns.{index}", duration * 1e9, "{:.4g}")
        worst_overshoot = overshoot if worst_overshoot is None else max(worst_overshoot, overshoot)
        worst_settle = duration if worst_settle is None else max(worst_settle, duration)
    if worst_overshoot is None:
        raise MeasureError("no step given")
    show("overshoot_pct", worst_overshoot, "{:.4g}")
    show("settle_ns", worst_settle * 1e9, "{:.4g}")


def run_charge_zero(args):
    errors = []
    with open(args.errors) as handle:
        rows = [row.strip() for row in handle if row.strip()]
    if not rows or rows[0] != "cycle,error_ps":
        raise MeasureError(f"{args.errors}: the header must be cycle,error_ps")
    for row in rows[1:]:
        fields = row.split(",")
        try:
            errors.append(float(fields[1]) * 1e-12)
        except (IndexError, ValueError):
            raise MeasureError(f"{args.errors}: not a cycle and a number: {row}")
    if len(errors) < len(args.charges):
        raise MeasureError(f"{args.errors}: {len(errors)} phase errors for {len(args.charges)} charges")
    zero, slope, residual = charge_zero(errors[:len(args.charges)], args.charges)
    show("static_error_ps", zero * 1e12, "{:.3f}")
    show("slope_fc_per_ps", slope * 1e3, "{:.4f}")
    show("residual_fc", residual * 1e15, "{:.3f}")


def run_state(args):
    instant, values = snapshot(read_wrdata(args.file), args.reference, args.end, args.at)
    show("instant_s", instant, "{:.9e}")
    for name, value in values.items():
        show(name, value, "{:.9g}")


def run_shares(args):
    wave = read_wrdata(args.file)
    for net, (share_p, share_n) in shares(wave, args.positive, args.negative, args.nets).items():
        show(f"p.{net}", share_p, "{:.6g}")
        show(f"n.{net}", share_n, "{:.6g}")


def run_filter(args):
    r1, c1, c2 = fit_filter(*read_impedance(args.file))
    show("r1_ohm", r1, "{:.6e}")
    show("c1_f", c1, "{:.6e}")
    show("c2_f", c2, "{:.6e}")


def run_capacitance(args):
    show("capacitance_f", shunt_capacitance(*read_impedance(args.file), args.at), "{:.6e}")


def run_detector(args):
    slope, intercept = charge_slope(*read_charges(args.file))
    show("kpd_a", slope, "{:.6e}")
    show("charge_zero_c", intercept, "{:.6e}")


def run_tuning(args):
    f_low, f_high, overlap, code = tuning(read_bands(args.csv))
    show("f_low_ghz", f_low * 1e-9, "{:.4f}")
    show("f_high_ghz", f_high * 1e-9, "{:.4f}")
    show("overlap", overlap, "{:.3f}")
    show("worst_code", code, "{:d}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure")
    verbs = top.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("frequency")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--level", type=float)
    verb.set_defaults(run=run_frequency)

    verb = verbs.add_parser("settled")
    verb.add_argument("file")
    verb.add_argument("columns", nargs="+")
    verb.add_argument("--end", type=float, nargs="+")
    verb.add_argument("--span", type=float, default=4e-9)
    verb.add_argument("--tolerance", type=float, default=1e6)
    verb.add_argument("--level", type=float)
    verb.add_argument("--hold", type=float)
    verb.add_argument("--hold-tolerance", type=float)
    verb.set_defaults(run=run_settled)

    verb = verbs.add_parser("edges")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--level", type=float)
    verb.set_defaults(run=run_edges)

    verb = verbs.add_parser("count")
    verb.add_argument("file")
    verb.add_argument("oscillator")
    verb.add_argument("clock")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--expect", type=int)
    verb.set_defaults(run=run_count)

    verb = verbs.add_parser("phase")
    verb.add_argument("file")
    verb.add_argument("ref")
    verb.add_argument("fb")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--last", type=int)
    verb.add_argument("--out")
    verb.set_defaults(run=run_phase)

    verb = verbs.add_parser("correction")
    verb.add_argument("step_file")
    verb.add_argument("base_file")
    verb.add_argument("ref")
    verb.add_argument("fb")
    verb.add_argument("--first-edge", type=float, required=True)
    verb.add_argument("--cycles", type=int, default=10)
    verb.set_defaults(run=run_correction)

    verb = verbs.add_parser("response")
    verb.add_argument("step_file")
    verb.add_argument("base_file")
    verb.add_argument("ref")
    verb.add_argument("fb")
    verb.add_argument("--first-edge", type=float, required=True)
    verb.add_argument("--cycles", type=int, default=10)
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_response)

    verb = verbs.add_parser("spur")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--fref", type=float, required=True)
    verb.add_argument("--kvco", type=float, required=True)
    verb.add_argument("--after", type=float, default=0.0)
    verb.set_defaults(run=run_spur)

    verb = verbs.add_parser("pulses")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--level", type=float)
    verb.set_defaults(run=run_pulses)

    verb = verbs.add_parser("delay")
    verb.add_argument("file")
    verb.add_argument("source")
    verb.add_argument("target")
    verb.add_argument("--source-edge", choices=["rise", "fall", "both"], default="both")
    verb.add_argument("--target-edge", choices=["rise", "fall"], default="rise")
    verb.add_argument("--after", type=float, default=0.0)
    verb.add_argument("--level-source", type=float)
    verb.add_argument("--level-target", type=float)
    verb.set_defaults(run=run_delay)

    verb = verbs.add_parser("ripple")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--frequency", type=float, required=True)
    verb.add_argument("--start", type=float, required=True)
    verb.add_argument("--periods", type=int, default=16)
    verb.set_defaults(run=run_ripple)

    verb = verbs.add_parser("settle")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("--step", type=float, required=True)
    verb.add_argument("--period", type=float, required=True)
    verb.add_argument("--tolerance", type=float)
    verb.add_argument("--fraction", type=float)
    verb.add_argument("--end", type=float)
    verb.set_defaults(run=run_settle)

    verb = verbs.add_parser("charge-zero")
    verb.add_argument("errors")
    # one --charge=Q a cycle, in coulomb; the = keeps a negative charge from
    # reading as an option
    verb.add_argument("--charge", dest="charges", type=float, action="append", required=True)
    verb.set_defaults(run=run_charge_zero)

    verb = verbs.add_parser("step")
    verb.add_argument("file")
    verb.add_argument("column")
    verb.add_argument("steps", nargs="+", type=float)
    verb.add_argument("--span", type=float, required=True)
    verb.add_argument("--fraction", type=float, default=0.05)
    verb.add_argument("--least", type=float)
    verb.set_defaults(run=run_step)

    verb = verbs.add_parser("state")
    verb.add_argument("file")
    verb.add_argument("reference", nargs="?")
    verb.add_argument("--end", type=float)
    verb.add_argument("--at", type=float)
    verb.set_defaults(run=run_state)

    verb = verbs.add_parser("shares")
    verb.add_argument("file")
    verb.add_argument("positive")
    verb.add_argument("negative")
    verb.add_argument("nets", nargs="+")
    verb.set_defaults(run=run_shares)

    verb = verbs.add_parser("filter")
    verb.add_argument("file")
    verb.set_defaults(run=run_filter)

    verb = verbs.add_parser("capacitance")
    verb.add_argument("file")
    verb.add_argument("--at", type=float, required=True)
    verb.set_defaults(run=run_capacitance)

    verb = verbs.add_parser("detector")
    verb.add_argument("file")
    verb.set_defaults(run=run_detector)

    verb = verbs.add_parser("tuning")
    verb.add_argument("csv")
    verb.set_defaults(run=run_tuning)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure {args.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
