# ----------------------------------------------------------------------------
# __main__.py  command line of the phase-domain model
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import sys

import numpy as np

from .inputs import ModelError, load
from .loop import bandwidth, error_transfer, peaking, response, spread, stability
from .lock import DAC_WORST, read_constants, sequence
from .pump_table import entry_of
from .reduce import corner
from .noise import (SOURCES, contributions, integrated_jitter, jitter_grid, oscillator_parts,
                    pump_parts)
from .step import correction_share, overshoot, sampled_step, settle_cycles, settling_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "hullclock_ctrl.sv")
SWEEP = {"low": 0.7, "high": 1.3}
# the loop bench's phase step, whose correction the model bench predicts
STEP_PS = 200
PLOT_LOW = 1e3
PLOT_HIGH = 1e8


def show(name, value, form, run):
    print(f"{name} = {form.format(value)}  ({run})")


def run_text(loop, what):
    return f"model at {loop.corner}, {what}"


def loop_figures(loop):
    ends = spread(loop)
    icp = f"Kpd {loop.kpd * 1e6:.1f} uA measured (Icp {loop.icp * 1e6:.1f} uA)"
    show("bandwidth_mhz", ends["bandwidth_least"] * 1e-6, "{:.3f}",
         run_text(loop, f"least Kvco of the pump window and lock point, {ends['kvco_least'] * 1e-6:.1f} MHz/V, {icp}"))
    show("bandwidth_mhz", ends["bandwidth_greatest"] * 1e-6, "{:.3f}",
         run_text(loop, f"greatest Kvco of the pump window and lock point, {ends['kvco_greatest'] * 1e-6:.1f} MHz/V, {icp}"))
    show("peaking_db", ends["peaking_worst"], "{:.3f}",
         run_text(loop, f"worst over the Kvco spread, at {ends['peaking_worst_kvco'] * 1e-6:.1f} MHz/V"))
    lock_text = run_text(loop, f"lock-point Kvco {loop.kvco_lock * 1e-6:.1f} MHz/V")
    show("bandwidth_lock_mhz", bandwidth(loop) * 1e-6, "{:.3f}", lock_text)
    show("peaking_lock_db", peaking(loop), "{:.3f}", lock_text)
    crossover, margin = stability(loop)
    show("crossover_mhz", crossover * 1e-6, "{:.3f}", lock_text)
    show("phase_margin_deg", margin, "{:.1f}", lock_text)
    for name, factor in SWEEP.items():
        scaled = loop.with_kvco(loop.kvco_lock * factor)
        text = run_text(loop, f"loop gain x{factor:.2f} of the lock point")
        show(f"sweep_{name}_bandwidth_mhz", bandwidth(scaled) * 1e-6, "{:.3f}", text)
        show(f"sweep_{name}_peaking_db", peaking(scaled), "{:.3f}", text)
    errors = sampled_step(loop, STEP_PS * 1e-12, 11)
    show("model_correction_pct", correction_share(errors), "{:.1f}",
         run_text(loop, f"sampled-data step of {STEP_PS:g} ps, share removed in ten reference cycles"))


def noise_figures(loop, decks):
    frequency = jitter_grid()
    parts = contributions(loop, decks, frequency)
    total = sum(parts.values())
    estimate = ("estimate: pump, filter and feed noise from .noise, oscillator from its impulse "
                "sensitivity and .noise at its bias points, crystal reference -130 dBc/Hz at 10 kHz "
                "with a -150 dBc/Hz floor, divider and detector edge jitter from kT/C")
    show("jitter_ps", integrated_jitter(frequency, total, loop.carrier) * 1e12, "{:.4f}",
         run_text(loop, "10 kHz to 78 MHz at 5 GHz, " + estimate))
    for name in SOURCES:
        show(f"jitter_{name}_ps", integrated_jitter(frequency, parts[name], loop.carrier) * 1e12,
             "{:.4f}", run_text(loop, f"share of the {name} alone, {estimate}"))
    pump_split = pump_parts(loop, decks, frequency)
    for name, rule in (("white", "times the duty"), ("flicker", "times the duty squared")):
        show(f"jitter_pump_{name}_ps", integrated_jitter(frequency, pump_split[name], loop.carrier) * 1e12,
             "{:.4f}", run_text(loop, f"share of the pump's {name} part alone, {rule}, estimate"))
    pump = decks["pump_noise"]
    grid = np.asarray(pump["frequency_hz"], float)
    show("pump_flicker_corner_khz", corner(grid, np.asarray(pump["pump_white_a2_per_hz"], float),
                                           np.asarray(pump["pump_flicker_a2_per_hz"], float)) * 1e-3,
         "{:.1f}", run_text(loop, "pump .noise split into its 1/f sources and the rest, before the duty"))
    high_pass = np.abs(response(error_transfer(loop), frequency)) ** 2
    raised = oscillator_parts(decks, frequency)["upconversion"] * high_pass
    show("jitter_oscillator_upconversion_ps", integrated_jitter(frequency, raised, loop.carrier) * 1e12,
         "{:.4f}", run_text(loop, "share of the tail's noise through the pushing alone, estimate"))

    upconverted = decks["upconversion"]
    pushing = float(upconverted["pushing_hz_per_a"])
    varactor = float(upconverted["varactor_hz_per_a"])
    text = run_text(loop, upconverted["run"])
    show("pushing_mhz_per_ma", pushing * 1e-9, "{:.3f}", text)
    show("pushing_varactor_mhz_per_ma", varactor * 1e-9, "{:.3f}", text)
    show("pushing_varactor_share_pct", 100 * varactor / pushing, "{:.1f}", text)
    show("tail_current_ma", float(upconverted["tail_current_a"]) * 1e3, "{:.4f}", text)
    show("tail_flicker_corner_khz", float(upconverted["tail_flicker_corner_hz"]) * 1e-3, "{:.1f}", text)

    offsets = np.array([1e5, 1e6])
    free = oscillator_parts(decks, offsets)
    text = run_text(loop, "free-running oscillator, impulse sensitivity and .noise at its bias points, "
                          "with the tail's upconversion through the pushing, estimate")
    show("oscillator_noise_100k_dbc", 10 * np.log10(sum(free.values())[0]), "{:.1f}", text)
    show("oscillator_noise_1m_dbc", 10 * np.log10(sum(free.values())[1]), "{:.1f}", text)
    text = run_text(loop, "free-running oscillator, impulse sensitivity and .noise at its bias points "
                          "alone, without the tail's upconversion, estimate")
    show("oscillator_noise_sensitivity_100k_dbc", 10 * np.log10(free["sensitivity"][0]), "{:.1f}", text)
    show("oscillator_noise_sensitivity_1m_dbc", 10 * np.log10(free["sensitivity"][1]), "{:.1f}", text)
    pump = decks["pump_noise"]
    show("pump_on_time_ps", float(pump["on_time_s"]) * 1e12, "{:.1f}", run_text(loop, pump["run"]))


def lock_figures(loop, decks, rtl):
    constants = read_constants(rtl)
    timing = decks["timing"]
    on_time = float(decks["pump_noise"]["on_time_s"])
    text = run_text(loop, f"cold start, DAC start code {DAC_WORST} swept to 0, "
                          f"cycle counts from {os.path.basename(rtl)}, analog times from the timing decks")
    phases, waits = sequence(loop, constants, timing, on_time)
    show("lock_time_us", sum(phases.values()) * 1e6, "{:.2f}", text)
    for name, duration in phases.items():
        show(f"lock_{name}_us", duration * 1e6, "{:.3f}", text)
    for name, (logic, analog) in waits.items():
        show(f"{name}_need_us", analog * 1e6, "{:.3f}",
             run_text(loop, f"analog time that the logic's {name} wait of {logic * 1e6:.3f} us covers"))
        if analog > logic:
            show(f"{name}_wait_short_us", (analog - logic) * 1e6, "{:.3f}",
                 run_text(loop, f"the analog need of {analog * 1e6:.3f} us exceeds the logic's "
                                f"{name} wait of {logic * 1e6:.3f} us, so the sequence is timed "
                                "with the analog figure"))
    reset, _ = sequence(loop, constants, timing, on_time, dac_start=constants["DAC_START"])
    show("lock_time_reset_us", sum(reset.values()) * 1e6, "{:.2f}",
         run_text(loop, f"cold start from the reset DAC start code {constants['DAC_START']} swept to 0"))
    entry = constants["PUMP_TABLE"][entry_of(loop.band_code)]
    show("pump_table_code", entry, "{:d}", run_text(loop, f"pump table entry for band code {loop.band_code}"))


def run_figures(args):
    loop, decks = load(args.json, need=("pump_noise", "oscillator_noise", "upconversion", "timing"))
    loop_figures(loop)
    noise_figures(loop, decks)
    sys.stdout.flush()
    lock_figures(loop, decks, args.rtl)


def run_step(args):
    loop, _ = load(args.json)
    if args.cycles < 1:
        raise ModelError("cycles must be at least 1")
    errors = sampled_step(loop, args.step_ps * 1e-12, args.cycles)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps"])
        for cycle, error in enumerate(errors):
            writer.writerow([cycle, f"{error * 1e12:.4f}"])


def run_settle(args):
    loop, _ = load(args.json)
    if args.window_ps <= 0 or args.cycles < 8:
        raise ModelError("the window must be positive and the cycles at least 8")
    worst = 0
    for kvco in (loop.kvco_least, loop.kvco_lock, loop.kvco_greatest):
        cycles, _ = settle_cycles(loop.with_kvco(kvco), args.offset_hz, -args.phase_ps * 1e-12,
                                  args.window_ps * 1e-12, args.cycles)
        worst = max(worst, cycles)
    show("settle_cycles", worst, "{:d}",
         run_text(loop, f"sampled-data loop from {args.offset_hz * 1e-6:.2f} MHz and {args.phase_ps:g} ps "
                        f"of feedback lag into +-{args.window_ps:g} ps, worst of the least, lock-point "
                        "and greatest Kvco"))


def read_measured(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != ["cycle", "error_ps"]:
        raise ModelError(f"{path}: the header must be cycle,error_ps")
    errors = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != 2:
            raise ModelError(f"{path}:{number}: {len(row)} fields, expected 2")
        try:
            cycle, error = int(row[0]), float(row[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a cycle and a number: {','.join(row)}")
        if cycle != len(errors):
            raise ModelError(f"{path}:{number}: cycle {cycle}, expected {len(errors)}")
        if not np.isfinite(error):
            raise ModelError(f"{path}:{number}: error is not finite")
        errors.append(error)
    if len(errors) < 2:
        raise ModelError(f"{path}: fewer than two cycles")
    return np.array(errors)


def agreement(predicted, measured, step_ps):
    """Largest difference between model and transistors over the step, in % of the step."""
    if step_ps == 0:
        raise ModelError("the step must not be zero")
    return float(np.max(np.abs(predicted - measured))) / abs(step_ps) * 100


def run_agreement(args):
    loop, _ = load(args.json)
    measured = read_measured(args.measured)
    predicted = sampled_step(loop, args.step_ps * 1e-12, len(measured)) * 1e12
    text = run_text(loop, f"sampled-data model against the transistor run's per-edge phase error "
                          f"over {len(measured)} edges, step {args.step_ps:g} ps")
    show("step_error_pct", agreement(predicted, measured, args.step_ps), "{:.2f}", text)
    show("model_last_error_ps", predicted[-1], "{:.2f}", text)
    show("measured_last_error_ps", measured[-1], "{:.2f}", text)


def run_overshoot(args):
    loop, _ = load(args.json)
    measured = read_measured(args.measured)
    if not 1 <= args.final_cycles < len(measured) // 2:
        raise ModelError(f"the final value takes {args.final_cycles} of {len(measured)} edges")
    final = float(np.mean(measured[-args.final_cycles:]))
    start = measured[0] - final
    size, cycle = overshoot(measured, final)
    # Both runs are judged against their own mean over the same last edges, and
    # the model's start is set again until its first edge lies as far above that
    # mean as the run's: the model runs free for half a period before its first
    # edge, and its slow tail has not quite ended by the last edges.
    begin = start
    for _ in range(4):
        predicted = settling_run(loop, begin * 1e-12, args.offset_hz, len(measured)) * 1e12
        model_final = float(np.mean(predicted[-args.final_cycles:]))
        begin += start - (predicted[0] - model_final)
    model_size, model_cycle = overshoot(predicted, model_final)
    size_error = 100.0 * abs(size - model_size) / model_size
    cycle_error = 100.0 * abs(cycle - model_cycle) / model_cycle
    text = run_text(loop, f"sampled-data model from {start:.1f} ps above the final value and "
                          f"{args.offset_hz * 1e-6:.2f} MHz, against the settling run's "
                          f"{len(measured)} edges with their final value {final:.2f} ps, "
                          f"the mean of the last {args.final_cycles}")
    show("overshoot_pct", size, "{:.2f}", text)
    show("overshoot_cycle", cycle, "{:.1f}", text)
    show("model_overshoot_pct", model_size, "{:.2f}", text)
    show("model_overshoot_cycle", model_cycle, "{:.1f}", text)
    show("overshoot_size_error_pct", size_error, "{:.1f}", text)
    show("overshoot_cycle_error_pct", cycle_error, "{:.1f}", text)
    show("overshoot_error_pct", max(size_error, cycle_error), "{:.1f}", text)


def run_plot(args):
    from .plot import plot
    loop, decks = load(args.json, need=("pump_noise", "oscillator_noise", "upconversion"))
    frequency = np.geomspace(PLOT_LOW, PLOT_HIGH, 600)
    inside = jitter_grid()
    jitter = integrated_jitter(inside, sum(contributions(loop, decks, inside).values()), loop.carrier)
    high_pass = np.abs(response(error_transfer(loop), frequency)) ** 2
    split = pump_parts(loop, decks, frequency)
    details = {"pump_white": split["white"], "pump_flicker": split["flicker"],
               "oscillator_upconversion": oscillator_parts(decks, frequency)["upconversion"] * high_pass}
    plot(frequency, contributions(loop, decks, frequency), details, loop, jitter, args.out, args.source)


def run_pump_table(args):
    from .pump_table import code_sweep, entry_codes, reset_line, table
    if args.inputs:
        loop, _ = load([args.inputs])
        print(f"corner {loop.corner}  band {loop.band_code}  code {loop.icp_code}  "
              f"kpd {loop.kpd * 1e6:.1f} uA  kvco_lock {loop.kvco_lock * 1e-6:.1f} MHz/V  "
              "loop gain x0.7 and x1.3")
        print("code  kpd_ua  bandwidth_low_mhz  bandwidth_high_mhz  peaking_db  holds")
        for row in code_sweep(loop):
            holds = (row["bandwidth_low"] >= 2.5e6 and row["bandwidth_high"] <= 5e6
                     and row["peaking"] <= 1.5)
            print(f"{row['code']:4d}  {row['kpd'] * 1e6:6.1f}  {row['bandwidth_low'] * 1e-6:17.3f}  "
                  f"{row['bandwidth_high'] * 1e-6:18.3f}  {row['peaking']:10.3f}  {'yes' if holds else 'no'}")
        return
    if not (args.codes and args.kvco_mhz and args.target_mhz and args.unit_ua and args.r1_ohm
            and args.c1_pf and args.c2_pf):
        raise ModelError("give either --inputs or every one of the table's options")
    if len(args.codes) != len(args.kvco_mhz):
        raise ModelError("give one slope for each band code")
    rows = table(args.codes, [kvco * 1e6 for kvco in args.kvco_mhz], args.target_mhz * 1e6,
                 args.unit_ua * 1e-6, args.r1_ohm, args.c1_pf * 1e-12, args.c2_pf * 1e-12)
    print("entry  codes   kvco_mhz_per_v  ideal_ua  code  bandwidth_mhz  codes_low_mhz  codes_high_mhz  peaking_db")
    for row in rows:
        served = entry_codes(row["entry"])
        print(f"{row['entry']:5d}  {served[0]:2d}-{served[-1]:<2d}  {row['kvco'] * 1e-6:14.1f}  "
              f"{row['ideal_a'] * 1e6:8.1f}  {row['code']:4d}  {row['bandwidth'] * 1e-6:13.3f}  "
              f"{row['bandwidth_low'] * 1e-6:13.3f}  {row['bandwidth_high'] * 1e-6:14.3f}  "
              f"{row['peaking']:10.3f}")
    print(reset_line(rows))


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model")
    verbs = top.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("figures")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--rtl", default=RTL)
    verb.set_defaults(run=run_figures)

    verb = verbs.add_parser("step")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--step-ps", type=float, required=True)
    verb.add_argument("--cycles", type=int, required=True)
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_step)

    verb = verbs.add_parser("agreement")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--measured", required=True)
    verb.add_argument("--step-ps", type=float, required=True)
    verb.set_defaults(run=run_agreement)

    verb = verbs.add_parser("overshoot")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--measured", required=True)
    verb.add_argument("--offset-hz", type=float, required=True)
    verb.add_argument("--final-cycles", type=int, default=32)
    verb.set_defaults(run=run_overshoot)

    verb = verbs.add_parser("plot")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--out", required=True)
    verb.add_argument("--source", default="", help="the run that made the inputs, shown under the title")
    verb.set_defaults(run=run_plot)

    verb = verbs.add_parser("settle")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--offset-hz", type=float, required=True)
    verb.add_argument("--phase-ps", type=float, required=True)
    verb.add_argument("--window-ps", type=float, required=True)
    verb.add_argument("--cycles", type=int, default=2000)
    verb.set_defaults(run=run_settle)

    verb = verbs.add_parser("pump-table")
    verb.add_argument("--inputs")
    verb.add_argument("--codes", type=int, nargs="+")
    verb.add_argument("--kvco-mhz", type=float, nargs="+")
    verb.add_argument("--target-mhz", type=float)
    verb.add_argument("--unit-ua", type=float)
    verb.add_argument("--r1-ohm", type=float)
    verb.add_argument("--c1-pf", type=float)
    verb.add_argument("--c2-pf", type=float)
    verb.set_defaults(run=run_pump_table)

    from .reduce import add_verbs
    add_verbs(verbs)
    from . import supply, tracking
    supply.add_verbs(verbs)
    tracking.add_verbs(verbs)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except ModelError as error:
        sys.stdout.flush()
        print(f"model {args.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
