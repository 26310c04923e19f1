# ----------------------------------------------------------------------------
# kick.py  comparator kick charge with and without neutralisation
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import sys
import tempfile
from pathlib import Path

from ..flow import cpus, sizes, spice, xschem
from ..measure import decision

CORNERS   = (("tt", 27), ("ss", 85), ("ff", -40))
VDD       = 1.8


class KickError(RuntimeError):
    """A run that cannot be made or read."""


def netlist(params, folder, cell):
    from ..cells import dtcomp

    ports, elements = dtcomp.schematic(params)
    schematic = xschem.write(Path(folder) / "xschem", cell, "mouse_ladder.cells.dtcomp", ports, elements)
    return xschem.netlist(schematic, Path(folder) / "netlist").read_text()


def deck(cell_text, cell, section, temperature):
    """The delay bench on a schematic netlist, with the models, temperature and supply that signoff would add."""
    title, *rest = decision.delay_deck().split("\n")
    body = "\n".join(rest).replace(" dtcomp\n", f" {cell}\n")
    head = [title, f".lib \"{sizes.library()}\" {section}", f".temp {temperature}", f".param vdd={VDD}", cell_text]
    return "\n".join(head) + "\n" + body


def figures(cell_text, cell, section, temperature):
    stdout = spice.output(deck(cell_text, cell, section, temperature), f"the delay bench of {cell} at {section}",
                          KickError)
    try:
        found, _, _ = decision.delay_figures(*decision.read_cycles(stdout.splitlines()), VDD)
    except decision.DecisionError as error:
        raise KickError(f"{cell} at {section}: {error}") from None
    return found


def main(argv=None):
    from ..cells import dtcomp

    parser = argparse.ArgumentParser(prog="python -m mouse_ladder.studies.kick")
    parser.add_argument("--jobs", type=int, default=cpus.count())
    args = parser.parse_args(argv)

    variants = {"dtcomp": dtcomp.Params(), "dtcomp_plain": dataclasses.replace(dtcomp.Params(), neutralised=False)}
    with tempfile.TemporaryDirectory(prefix="kick-") as work:
        texts = {cell: netlist(params, work, cell) for cell, params in variants.items()}
    runs = [(cell, section, temperature) for cell in variants for section, temperature in CORNERS]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = list(pool.map(lambda run: figures(texts[run[0]], *run), runs))
    except KickError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<14} {'corner':<8} {'tdec (ns)':>10} {'kick (fC)':>10} {'cin (fF)':>9} {'energy (fJ)':>12}")
    for (cell, section, temperature), found in zip(runs, done):
        print(f"{cell:<14} {section + ' ' + str(temperature):<8} {found['tdec_ns']:10.3f} {found['kick_fc']:10.2f} "
              f"{found['cin_ff']:9.2f} {found['energy_fj']:12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
