# ----------------------------------------------------------------------------
# instances.py  primitive instances signed off in prims
# ----------------------------------------------------------------------------

from . import clocked_tail, input_pair, latch_pair, threshold_gate

GENERATORS = {
    "clocked_tail":   clocked_tail,
    "input_pair":     input_pair,
    "latch_pair":     latch_pair,
    "threshold_gate": threshold_gate,
}

# ----------------------------------------------------------------------------
# Instance table
# ----------------------------------------------------------------------------
# The typical pair is the 8/0.5 um input device of the double-tail
# comparator, and the large pfet tail is a PD switch at L = 0.35 um. A ring
# holds no device, so LVS cannot judge it alone; each ring is signed off
# around its devices instead, in three widths and contact pitches.

INSTANCES = {
    "tail_n_small":       ("clocked_tail", clocked_tail.Params("n", 0.42, 0.15, 1)),
    "tail_n_typical":     ("clocked_tail", clocked_tail.Params("n", 2.0, 0.15, 4)),
    "tail_p_typical":     ("clocked_tail", clocked_tail.Params("p", 2.0, 0.15, 4)),
    "tail_p_large":       ("clocked_tail", clocked_tail.Params("p", 4.0, 0.35, 8, 0.6, 0.4)),
    "pair_n_small":       ("input_pair",   input_pair.Params("n", 0.84, 0.15, 2)),
    "pair_n_typical":     ("input_pair",   input_pair.Params("n", 2.0, 0.5, 4)),
    "pair_p_typical":     ("input_pair",   input_pair.Params("p", 2.0, 0.5, 4)),
    "pair_n_large":       ("input_pair",   input_pair.Params("n", 4.0, 1.0, 8, 0.8, 0.45)),
    "latch_n_small":      ("latch_pair",   latch_pair.Params("n", 0.42, 0.15, 4)),
    "latch_n_typical":    ("latch_pair",   latch_pair.Params("n", 1.0, 0.15, 4)),
    "latch_p_typical":    ("latch_pair",   latch_pair.Params("p", 1.0, 0.15, 4)),
    "latch_n_large":      ("latch_pair",   latch_pair.Params("n", 2.0, 0.3, 8, 0.6, 0.4)),
    "gate_inv":           ("threshold_gate", threshold_gate.Params("nor", 1, 0.42, 2.0, 1.0, 0.35, 1)),
    "gate_nor2":          ("threshold_gate", threshold_gate.Params("nor", 2, 0.42, 2.0, 1.0, 0.35, 1)),
    "gate_nor3":          ("threshold_gate", threshold_gate.Params("nor", 3, 0.42, 1.5, 1.0, 0.35, 1)),
    "gate_nand2":         ("threshold_gate", threshold_gate.Params("nand", 2, 0.42, 2.0, 0.5, 0.25, 2)),
    "gate_nand3":         ("threshold_gate", threshold_gate.Params("nand", 3, 0.42, 4.0, 2.0, 0.25, 2, 0.6, 0.4)),
}
