# ----------------------------------------------------------------------------
# __main__.py  build command for layouts, schematics and netlists
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import sys
from pathlib import Path

from .cells import instances as cell_instances
from .flow import cpus, layout, sizes, xschem
from .flow.sizes import SizeError
from .measure import balance, benches, decision, gates, taps
from .primitives import instances as primitive_instances

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = {**primitive_instances.GENERATORS, **cell_instances.GENERATORS}
INSTANCES = {**primitive_instances.INSTANCES, **cell_instances.INSTANCES}


def build_one(cell, build):
    generator, params = INSTANCES[cell]
    module = GENERATORS[generator]
    name = module.__name__

    # Layout
    canvas = module.layout(cell, params)
    script = canvas.tcl(name)
    (build / "layout").mkdir(parents=True, exist_ok=True)
    (build / "layout" / f"{cell}.tcl").write_text(script)
    layout.draw(script, cell, build / "mag", build / "gds")

    # Schematic, symbol and netlist
    ports, elements = module.schematic(params)
    schematic = xschem.write(build / "xschem", cell, name, ports, elements)
    xschem.netlist(schematic, build / "netlist")
    return cell


def report_balance(folder, cells):
    """Drain capacitance of every latch pair, failing past the limit."""
    cells = cells or [cell for cell, (generator, _) in INSTANCES.items() if generator == "latch_pair"]
    print(f"{'instance':<18} {'D1 (fF)':>9} {'D2 (fF)':>9} {'imbalance':>10}")
    failed = 0
    for cell in cells:
        try:
            (first, second), spread, passed = balance.judge(folder / f"{cell}.spice", cell)
        except balance.BalanceError as error:
            failed += 1
            print(f"{cell:<18} FAIL {error}")
            continue
        verdict = "pass" if passed else f"FAIL over {balance.LIMIT:g} %"
        print(f"{cell:<18} {first * 1e15:9.3f} {second * 1e15:9.3f} {spread:9.2f} % {verdict}")
        failed += not passed
    return 1 if failed else 0


def probe_tap(params):
    """The brought-out inner tap nearest a third of the way up, away from the centre."""
    inner = [tap for tap in params.taps if 0 < tap < params.units]
    if not inner:
        raise taps.TapError("the segment brings out no inner tap")
    return min(inner, key=lambda tap: (abs(tap - params.units / 3), tap))


def report_taps(folder, cells):
    """Tap voltage and segment current of every ladder segment against the hand calculation."""
    cells = cells or [cell for cell, (generator, _) in INSTANCES.items() if generator == "ladder_segment"]
    print(f"{'instance':<16} {'tap':>4} {'V (sim)':>9} {'V (hand)':>9} {'ratio error':>12} "
          f"{'I (sim) uA':>11} {'I (hand) uA':>12} {'I error':>8}")
    failed = 0
    for cell in cells:
        try:
            generator, params = INSTANCES[cell]
            if generator != "ladder_segment":
                raise taps.TapError(f"{cell} is no ladder segment")
            tap = probe_tap(params)
            hand = taps.expected(params, tap, *taps.kit_resistance())
            measured = taps.measure(folder / f"{cell}.spice", cell, params, tap)
            ratio_error, current_error, passed = taps.judge(measured, hand)
        except taps.TapError as error:
            failed += 1
            print(f"{cell:<16} FAIL {error}")
            continue
        verdict = "pass" if passed else (f"FAIL over {taps.RATIO_LIMIT:g} % of the span "
                                         f"or {taps.CURRENT_LIMIT:g} % of the current")
        # Rounding before printing keeps a tiny negative error from showing as -0.00.
        ratio_error, current_error = round(ratio_error, 4) + 0.0, round(current_error, 2) + 0.0
        print(f"{cell:<16} T{tap:<3} {measured[0]:9.5f} {hand[0]:9.5f} {ratio_error:10.4f} % "
              f"{measured[1] * 1e6:11.3f} {hand[1] * 1e6:12.3f} {current_error:6.2f} % {verdict}")
        failed += not passed
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mouse_ladder")
    parser.add_argument("command", choices=["build", "list", "balance", "taps", "benches"])
    parser.add_argument("cells", nargs="*", help="instances to build, all by default")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=cpus.count())
    parser.add_argument("--layer", choices=["primitives", "cells"], help="list the instances of one layer only")
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"),
                        help="extracted netlists for balance and taps")
    args = parser.parse_args(argv)

    if args.command == "list":
        layers = {"primitives": primitive_instances.INSTANCES, "cells": cell_instances.INSTANCES}
        print("\n".join(layers[args.layer] if args.layer else INSTANCES))
        return 0
    if args.command == "balance":
        return report_balance(Path(args.netlists), args.cells)
    if args.command == "taps":
        return report_taps(Path(args.netlists), args.cells)
    if args.command == "benches":
        folder = Path(args.build) / "benches"
        for path in benches.write(folder, primitive_instances.INSTANCES, primitive_instances.GENERATORS):
            print(f"wrote {path}")
        for path in decision.write(folder) + gates.write(folder):
            print(f"wrote {path}")
        return 0
    cells = args.cells or list(INSTANCES)
    unknown = [cell for cell in cells if cell not in INSTANCES]
    if unknown:
        parser.error(f"no instance named {', '.join(unknown)}")
    build = Path(args.build).resolve()

    # Model check of every size at once
    # A size error here is left for the build below, which reports it by cell.
    with sizes.gathering() as requested:
        for cell in cells:
            generator, params = INSTANCES[cell]
            try:
                GENERATORS[generator].schematic(params)
            except (SizeError, ValueError):
                pass
    print(f"model check of {sizes.prefetch(requested)} new sizes")

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {pool.submit(build_one, cell, build): cell for cell in cells}
        for job in concurrent.futures.as_completed(jobs):
            cell = jobs[job]
            try:
                job.result()
                print(f"built {cell}")
            except (SizeError, RuntimeError, ValueError) as error:
                failed += 1
                print(f"FAILED {cell}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
