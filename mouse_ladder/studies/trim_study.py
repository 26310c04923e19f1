# ----------------------------------------------------------------------------
# trim_study.py  seam study part 2, the trimmed ladder
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

from ..flow import cpus
from ..measure import linearity
from . import seam, study, trim
from ..measure.linearity import LinearityError
from .seam import Point
from .trim import TrimError

WORK         = Path("build/study/trim")
POINTS       = seam.POINTS + (Point("tt", 27, 1.71), Point("tt", 27, 1.89))
SETTLE_POINT = Point("ss", 85)
SETTLE_CODES = (0, 16, 32, 48, 63)
MODEL_CHECK  = ("sf", "fs")   # the kit's other sections, run at the two ends of the trim range
KICK_LOAD    = 3.8e-12    # F a tap, the double-tail comparator's droop budget without a better neutralisation

# Switch sizes tried before the chosen ones, as changes to the chosen Params
CANDIDATES = {
    "short top switch": {"top_switch": 40.0, "top_length": 0.15, "top_fingers": 4, "bottom_switch": 4.0,
                         "bottom_fingers": 2, "top_pd": 100.0, "top_pd_fingers": 10, "bottom_pd": 10.0,
                         "bottom_pd_fingers": 5},
    "narrow bottom switch": {"bottom_switch": 2.0, "bottom_fingers": 1, "top_pd": 100.0, "top_pd_fingers": 10,
                             "bottom_pd": 5.0, "bottom_pd_fingers": 2},
    "wide bottom switch": {"top_pd": 100.0, "top_pd_fingers": 10},
    "chosen": {},
    "chosen at 150 Ohm": {"segment": 150.0},
}
CANDIDATE_POINTS = (Point("tt", 27), Point("ss", -40), Point("ss", 85), Point("ff", -40), Point("ff", 85),
                    Point("ss", -40, 1.71))
CANDIDATE_CODES  = (32, 48)


@dataclasses.dataclass(frozen=True)
class Case:
    point: Point
    passives: str = None

    @property
    def label(self):
        return self.point.label + (f" {self.passives} passives" if self.passives else "")

    @property
    def folder(self):
        return self.label.replace(" ", "_")


SLOW  = Case(SETTLE_POINT, "high")
FAST  = Case(Point("ff", 85), "low")
CASES = tuple(Case(point) for point in POINTS) + (SLOW, FAST)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(ladder, table, case, work):
    """Readings at every code and the 21 gate levels, C21 at the replica's sizes, at one case."""
    readings = trim.parse_codes(trim.run_in(work / case.folder / "codes",
                                            trim.code_deck(ladder, table, case.point, passives=case.passives),
                                            f"the codes at {case.label}"))
    levels = seam.run_point(trim.scaled_bank(ladder.params, table), case.point)
    return readings, levels


def run_settle(ladder, gates, case, code, work, tag="", stop=400e-9):
    folder = work / case.folder / f"settle{code}{tag}"
    text = trim.run_in(folder, trim.settle_deck(ladder, gates, case.point, code, case.passives, stop=stop),
                       f"the recovery at {case.label}, code {code}")
    finals = trim.parse_finals(text)
    waves = trim.parse_waves(folder / "settle.txt")
    settles = {}
    for name in trim.SETTLE_TAPS:
        if name not in waves:
            raise TrimError(f"settle.txt has no column for {name}")
        times, values = waves[name]
        try:
            settles[name] = linearity.settle_time(times, values, finals[name], start=1e-9)
        except LinearityError as error:
            raise LinearityError(f"{name} at {case.label}, code {code}: {error}") from None
    return settles


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settled_code(readings, vdd):
    return linearity.settled_code({c: readings[c]["replica"] for c in range(trim.CODES)}, vdd / 2)


def settled_at(readings, case):
    return settled_code(readings, case.point.vdd)


def seam_figures(readings, levels, vdd):
    """The settled code and what the seam looks like there and one step up."""
    code = settled_code(readings, vdd)
    gates = seam.bank(levels)
    out = {"code": code}
    worst = []
    for held in (code, min(code + 1, trim.CODES - 1)):
        reading = readings[held]
        taps = [reading[f"t{index}"] for index in range(22, 31)]
        levels_here = linearity.transitions(gates, taps, reading["a"])
        values = linearity.dnl(levels_here)
        worst.append((held, values, linearity.worst_dnl(values)))
        if held == code:
            out["inl"] = linearity.worst_inl(linearity.inl_endpoint(levels_here))
            out["inl_absolute"] = linearity.worst_inl(linearity.inl_absolute(levels_here))
    reading = readings[code]
    b_values = [readings[c]["b"] for c in range(trim.CODES)]
    out.update({"b": reading["b"], "a": reading["a"], "t22": reading["t22"], "t21": gates[20],
                "top_drop": reading["pd_top"] + reading["trim_top"],
                "bottom_drop": reading["pd_bottom"] + reading["trim_bottom"],
                "margin_low": reading["b"] - b_values[0], "margin_high": b_values[-1] - reading["b"],
                "codes_low": code, "codes_high": trim.CODES - 1 - code,
                "power": reading["supply"] * vdd, "replica_current": reading["replica_supply"], "dnl": worst,
                "code21": worst[0][1][20]})
    return out


def trim_figures(readings):
    b_values = [readings[c]["b"] for c in range(trim.CODES)]
    steps = linearity.steps(b_values)
    index, step = linearity.largest(steps)
    return {"b0": b_values[0], "b63": b_values[-1], "least_step": min(steps), "step": step, "step_code": index,
            "a_move": linearity.movement([readings[c]["a"] for c in range(trim.CODES)]),
            "power0": readings[0]["supply"]}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def sizes_report(ladder):
    params = ladder.params
    width = params.width
    rows = [["segment", f"{ladder.segment.resistance(width):.1f}", _shape(ladder.segment)],
            ["top fixed", f"{ladder.top_fixed.resistance(width):.1f}", _shape(ladder.top_fixed)],
            ["bottom fixed", f"{ladder.bottom_fixed.resistance(width):.1f}", _shape(ladder.bottom_fixed)]]
    for name, steps in (("top step", ladder.top_steps), ("bottom step", ladder.bottom_steps)):
        for code in (0, 31, 62):
            rows.append([f"{name} {code}", f"{steps[code].resistance(width):.1f}", _shape(steps[code])])
    pieces = sum(resistor.series * resistor.parallel
                 for resistor in [ladder.top_fixed, ladder.bottom_fixed] + list(ladder.top_steps)
                 + list(ladder.bottom_steps)) + trim.SEGMENTS * ladder.segment.series * ladder.segment.parallel
    area = sum(resistor.series * resistor.parallel * resistor.length * width
               for resistor in [ladder.top_fixed, ladder.bottom_fixed] + list(ladder.top_steps)
               + list(ladder.bottom_steps)) + trim.SEGMENTS * ladder.segment.series * ladder.segment.parallel \
        * ladder.segment.length * width
    return "\n".join(["Ladder resistors (tt, 27 C)", seam._simple(["part", "Ohm", "pieces"], rows),
                      f"{pieces} pieces of res_high_po at {width:g} um, {area:.0f} um2 of body; "
                      f"switches sized at {ladder.switch_top:.1f} Ohm top and {ladder.switch_bottom:.1f} Ohm bottom"])


def _shape(resistor):
    return f"{resistor.series} x {resistor.parallel} of {resistor.length:g} um"


def report(ladder, found, settles, fast, kick, hand):
    out = [sizes_report(ladder), ""]
    labels = [case.label for case in found]

    # B and A over the codes
    rows, misses = [], []
    for case, (readings, _) in found.items():
        figures = trim_figures(readings)
        if figures["step"] > trim.STEP_AIM:
            misses.append(f"MISS {case.label}: B steps by {figures['step'] * 1000:.2f} mV from code "
                          f"{figures['step_code']}, past {trim.STEP_AIM * 1000:g} mV")
        if figures["a_move"] > trim.A_AIM:
            misses.append(f"MISS {case.label}: A moves by {figures['a_move'] * 1000:.2f} mV over the codes, "
                          f"past {trim.A_AIM * 1000:g} mV")
        rows.append([case.label, f"{figures['b0']:.4f}", f"{figures['b63']:.4f}",
                     f"{figures['least_step'] * 1000:.2f}", f"{figures['step'] * 1000:.2f} ({figures['step_code']})",
                     f"{figures['a_move'] * 1000:.2f}", f"{figures['power0'] * case.point.vdd * 1000:.3f}"])
    out += ["B and A over the codes",
            seam._simple(["point", "B0 (V)", "B63 (V)", "least step (mV)", "largest step (mV, code)", "A moves (mV)",
                    "power at code 0 (mW)"], rows), ""]

    # Seam at every point
    rows = []
    for case, (readings, levels) in found.items():
        seam_at = seam_figures(readings, levels, case.point.vdd)
        (held, _, (code, value)), (up, _, (code_up, value_up)) = seam_at["dnl"]
        rows.append([case.label, str(seam_at["code"]), f"{seam_at['t21']:.4f}", f"{seam_at['b']:.4f}",
                     f"{seam_at['a']:.4f}",
                     f"{seam_at['t22']:.4f}", f"{seam_at['top_drop'] * 1000:.1f}",
                     f"{seam_at['bottom_drop'] * 1000:.1f}",
                     f"{seam_at['margin_low'] * 1000:.0f} ({seam_at['codes_low']})",
                     f"{seam_at['margin_high'] * 1000:.0f} ({seam_at['codes_high']})",
                     f"{seam_at['code21']:+.2f}", f"{value:+.2f} ({code})", f"{value_up:+.2f} ({code_up})",
                     f"{seam_at['inl'][1]:+.2f} (T{seam_at['inl'][0]})",
                     f"{seam_at['inl_absolute'][1]:+.2f} (T{seam_at['inl_absolute'][0]})",
                     f"{seam_at['power'] * 1000:.3f}", f"{seam_at['replica_current'] * 1e6:.1f}"])
        for held_code, values, _ in seam_at["dnl"]:
            for miss_code, miss in linearity.dnl_misses(values):
                misses.append(f"MISS {case.label}, trim code {held_code}: DNL of code {miss_code} is {miss:+.2f} LSB, "
                              f"past {linearity.DNL_AIM} LSB")
    out += ["Seam at the settled code",
            seam._simple(["point", "code", "C21 (V)", "B (V)", "A (V)", "T22 (V)", "top drop (mV)", "bottom drop (mV)",
                    "low margin (mV, codes)", "high margin (mV, codes)", "DNL 21", "worst DNL (code)",
                    "one code up", "endpoint INL (at)", "absolute INL (at)", "ladder (mW)", "replica (uA)"], rows), ""]

    # DNL of every code
    header = ["code"] + labels
    dnl_rows = {case: seam_figures(readings, levels, case.point.vdd)["dnl"][0][1]
                for case, (readings, levels) in found.items()}
    rows = [[str(code)] + [f"{dnl_rows[case][code - 1]:+.2f}" for case in found] for code in range(1, 31)]
    out += ["DNL at the settled code (LSB)", seam._simple(header, rows), ""]

    # Settling
    rows = []
    for code, settle in settles.items():
        name, time = linearity.slowest(settle)
        rows.append([str(code), name, f"{time * 1e9:.2f}"])
    out += [f"Recovery after PD at {SLOW.label}, from drained taps",
            seam._simple(["code", "slowest tap", "to half an LSB (ns)"], rows)]
    code, settle = fast
    name, time = linearity.slowest(settle)
    out += [f"At {FAST.label}, code {code}: {name} after {time * 1e9:.2f} ns"]
    if linearity.late(settle):
        misses.append(f"MISS {FAST.label}, trim code {code}: {name} recovers in {time * 1e9:.2f} ns, "
                      f"past {linearity.SETTLE_AIM * 1e9:g} ns")
    code = settled_at(found[SLOW][0], SLOW)
    if linearity.late(settles[code]):
        name, time = linearity.slowest(settles[code])
        misses.append(f"MISS {SLOW.label}, trim code {code}: {name} recovers in {time * 1e9:.2f} ns, "
                      f"past {linearity.SETTLE_AIM * 1e9:g} ns")
    code, settle = kick
    name, time = linearity.slowest(settle)
    out += [f"With {KICK_LOAD * 1e12:g} pF on every tap at code {code}: {name} after {time * 1e9:.2f} ns", ""]

    # Hand checks
    out += [f"Model check: the ladder and replica simulate at {', '.join(MODEL_CHECK)} and 27 C at codes 0 and 63", ""]
    out += ["Hand checks"] + hand + [""]
    out += misses or ["no figure past its aim"]
    return "\n".join(out)


def run_candidate(name, changes, table, work, pool):
    """Largest B step and movement of A at a few points, and the recovery at two codes."""
    params = dataclasses.replace(trim.Params(), **changes)
    folder = work / "candidates" / name.replace(" ", "_")
    ladder = trim.calibrate(params, table, folder / "calibrate")
    cases = [Case(point) for point in CANDIDATE_POINTS]
    found = list(pool.map(lambda case: trim.parse_codes(trim.run_in(
        folder / case.folder, trim.code_deck(ladder, table, case.point), f"{name} at {case.label}")), cases))
    settles = list(pool.map(lambda code: run_settle(ladder, table, SLOW, code, folder), CANDIDATE_CODES))
    row = [name, f"{ladder.switch_top:.0f}", f"{ladder.switch_bottom:.0f}"]
    figures = [trim_figures(readings) for readings in found]
    row.append(f"{max(figure['a_move'] for figure in figures) * 1000:.2f}")
    row.append(f"{max(figure['step'] for figure in figures) * 1000:.2f}")
    row += [f"{linearity.slowest(settle)[1] * 1e9:.2f}" for settle in settles]
    return row


def candidates(table, work, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = [run_candidate(name, changes, table, work, pool) for name, changes in CANDIDATES.items()]
    points = ", ".join(point.label for point in CANDIDATE_POINTS)
    return "\n".join([f"Candidates at {points}; recovery at {SLOW.label}",
                      seam._simple(["candidate", "top switches (Ohm)", "bottom switches (Ohm)", "A moves (mV)",
                              "largest step (mV)"] + [f"code {code} (ns)" for code in CANDIDATE_CODES], rows)])


def hand_checks(ladder, found):
    case = Case(seam.REFERENCE)
    readings, levels = found[case]
    code = settled_at(readings, case)
    divider = trim.hand_divider(ladder, code)
    drop = trim.hand_drop(ladder, code, "n")
    return code, [f"HAND tt 27 C code {code}: T22 {divider['t22']:.4f} V by hand, {readings[code]['t22']:.4f} V run",
                  f"HAND tt 27 C code {code}: bottom trim switch {drop * 1000:.2f} mV by hand, "
                  f"{readings[code]['trim_bottom'] * 1000:.2f} mV run"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.trim_study")
    parser.add_argument("--size", action="store_true", help="size the ladder again and write the size table")
    parser.add_argument("--sizes", default=str(trim.SIZES))
    parser.add_argument("--table", default=str(study.TABLE))
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--mismatch", action="store_true", help="spread of C21 less the replica at their sizes")
    parser.add_argument("--candidates", action="store_true", help="the switch sizes tried before the chosen ones")
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        gates = study.load_table(args.table)
        if args.mismatch:
            figures = seam.spread(seam.run_mismatch(trim.replica_sizing(trim.load_sizes(args.sizes).params, gates)))
            print(" ".join(f"{name} = {value:.3f}" for name, value in figures.items()))
            return 0
        if args.candidates:
            print(candidates(gates, work, args.jobs))
            return 0
        if args.size:
            ladder = trim.calibrate(trim.Params(), gates, work / "calibrate")
            trim.write_sizes(args.sizes, ladder, "python3 -m mouse_ladder.studies.trim_study --size")
        ladder = trim.load_sizes(args.sizes)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            found = dict(zip(CASES, pool.map(lambda case: run_case(ladder, gates, case, work), CASES)))
            settle_case = SLOW
            settled = settled_at(found[SLOW][0], SLOW)
            codes = sorted(set(SETTLE_CODES) | {settled})
            settles = dict(zip(codes, pool.map(lambda code: run_settle(ladder, gates, settle_case, code, work),
                                               codes)))
            fast_code = settled_at(found[FAST][0], FAST)
            fast = (fast_code, run_settle(ladder, gates, FAST, fast_code, work))
        loaded = dataclasses.replace(ladder, params=dataclasses.replace(ladder.params, tap_load=KICK_LOAD))
        kick = (settled, run_settle(loaded, gates, settle_case, settled, work, "_kick", stop=3e-6))
        for section in MODEL_CHECK:
            point = Point(section, 27)
            trim.parse_codes(trim.run_in(work / f"model_{section}", trim.code_deck(ladder, gates, point, codes=(0, 63)),
                                         f"the model check at {section}"), codes=(0, 63))
        code, hand = hand_checks(ladder, found)
        settle_hand = trim.hand_settle(ladder, code)
        name, time = linearity.slowest(run_settle(ladder, gates, Case(seam.REFERENCE), code, work))
        hand.append(f"HAND tt 27 C code {code}: recovery {settle_hand['time'] * 1e9:.2f} ns by hand "
                    f"(tau {settle_hand['tau'] * 1e9:.2f} ns), {time * 1e9:.2f} ns run at {name}")
        print(report(ladder, found, settles, fast, kick, hand))
    except (TrimError, LinearityError, seam.SeamError, study.StudyError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
