# ----------------------------------------------------------------------------
# benches.py  threshold-gate bench decks written from the instances
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

STEP  = "0.5m"   # V, input sweep step
SWEEP = "1.9"    # V, past the top of the supply range


@dataclasses.dataclass(frozen=True)
class Gate:
    kind: str                    # inv, nor2, nand3_lvt and so on
    cell: str
    family: str                  # nor or nand, the standby type
    ports: tuple                 # port names in subcircuit order
    wn: float
    ln: float
    wp: float
    lp: float
    pull_up: str = "pfet_01v8"   # model of the VIN pfets


def gates(instances, generators):
    """Every threshold-gate instance, in the order of the instance table."""
    found = []
    for cell, (generator, params) in instances.items():
        if generator != "threshold_gate":
            continue
        module = generators[generator]
        kind = "inv" if params.k == 1 else f"{params.kind}{params.k}"
        if params.lvt:
            kind += "_lvt"
        found.append(Gate(kind, cell, params.kind, tuple(name for name, _ in module.PORTS),
                          params.wn, params.ln, params.wp, params.lp, module.pull_up(params)))
    kinds = [gate.kind for gate in found]
    if len(set(kinds)) != len(kinds):
        raise ValueError(f"two threshold-gate instances share a kind: {kinds}")
    return found


def _instance(gate, nets):
    return f"X{gate.kind} " + " ".join(nets[port] for port in gate.ports) + f" {gate.cell}"


def _supplied(gates, grounded):
    """Each gate on a supply source of its own, with STBY grounded in the family named."""
    lines = []
    for gate in gates:
        stby = "0" if gate.family == grounded else f"vdd_{gate.kind}"
        nets = {"VIN": "vin", "STBY": stby, "OUT": f"out_{gate.kind}", "VDD": f"vdd_{gate.kind}", "VSS": "0"}
        lines += [f"VSUPPLY_{gate.kind} vdd_{gate.kind} 0 {{vdd}}", _instance(gate, nets)]
    return lines


def _banner(name, what):
    rule = "* " + "-" * 76
    return [rule, f"* {name}.sp  {what}", rule, "* Written by mouse_ladder.measure.benches from the instance table, do not edit.", ""]


# ----------------------------------------------------------------------------
# Switching threshold
# ----------------------------------------------------------------------------
# Each gate has its own supply source, so its crowbar current can be read.
# Reference devices of the gate's own sizes and VIN models at VGS = VDS =
# VDD/2 give the model thresholds that equation (1) is fed with.

def gth(gates):
    lines = _banner("gth", "switching threshold, gain and crowbar current") + [
        "VDD   vdd  0 {vdd}",
        "VHALF half 0 {vdd/2}",
        "VIN   vin  0 0",
        "",
        "* Gates, standby released",
    ] + _supplied(gates, "nor")
    lines += ["", "* Reference devices"]
    for gate in gates:
        lines.append(f"XREFN_{gate.kind} half half 0 0 sky130_fd_pr__nfet_01v8 w={gate.wn:g} l={gate.ln:g}")
        lines.append(f"XREFP_{gate.kind} half half vdd vdd sky130_fd_pr__{gate.pull_up} w={gate.wp:g} l={gate.lp:g}")
    # Vectors of the operating point are gone once the sweep makes its own
    # plot, so half the supply is kept in a variable and the thresholds are
    # printed at once.
    lines += ["", ".control", "op", "let half = v(half)", "set half = \"$&half\""]
    for gate in gates:
        lines.append(f"let {gate.kind}_vtn = @m.xrefn_{gate.kind}.msky130_fd_pr__nfet_01v8[vth]")
        lines.append(f"let {gate.kind}_vtp = @m.xrefp_{gate.kind}.msky130_fd_pr__{gate.pull_up}[vth]")
        lines.append(f"echo \"{gate.kind}_vtn = $&{gate.kind}_vtn\"")
        lines.append(f"echo \"{gate.kind}_vtp = $&{gate.kind}_vtp\"")
    lines += [f"dc vin 0 {SWEEP} {STEP}"]
    for gate in gates:
        kind = gate.kind
        lines += [f"let slope_{kind} = abs(deriv(v(out_{kind})))",
                  f"let current_{kind} = -i(vsupply_{kind})",
                  f"meas dc {kind}_vgth when v(out_{kind})=$half fall=1",
                  f"meas dc {kind}_gain find slope_{kind} when v(out_{kind})=$half fall=1",
                  f"meas dc {kind}_crowbar find current_{kind} when v(out_{kind})=$half fall=1",
                  f"let {kind}_crowbar_ua = {kind}_crowbar * 1e6"]
    for gate in gates:
        for figure in ("vgth", "gain", "crowbar_ua"):
            lines.append(f"echo \"{gate.kind}_{figure} = $&{gate.kind}_{figure}\"")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Standby current
# ----------------------------------------------------------------------------

def standby(gates):
    lines = _banner("gate_standby", "supply current of every gate in standby") + [
        "VDD   vdd  0 {vdd}",
        "VIN   vin  0 0.625",
        "",
        "* Gates, standby held",
    ] + _supplied(gates, "nand")
    lines += ["", ".control", "dc vin 0.625 1.425 5m"]
    for gate in gates:
        kind = gate.kind
        level = "min" if gate.family == "nand" else "max"
        lines += [f"let current_{kind} = -i(vsupply_{kind})",
                  f"meas dc {kind}_idd max current_{kind}",
                  f"meas dc {kind}_out_{level} {level} v(out_{kind})",
                  f"let {kind}_idd_na = {kind}_idd * 1e9"]
    for gate in gates:
        level = "min" if gate.family == "nand" else "max"
        lines.append(f"echo \"{gate.kind}_idd_na = $&{gate.kind}_idd_na\"")
        lines.append(f"echo \"{gate.kind}_out_{level} = $&{gate.kind}_out_{level}\"")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def write(folder, instances, generators):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = gates(instances, generators)
    if not found:
        raise ValueError("the instance table holds no threshold gate")
    (folder / "gth.sp").write_text(gth(found))
    (folder / "gate_standby.sp").write_text(standby(found))
    return [folder / "gth.sp", folder / "gate_standby.sp"]
