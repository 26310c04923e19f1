# ----------------------------------------------------------------------------
# instances.py  primitive instances signed off in prims
# ----------------------------------------------------------------------------

from . import clocked_tail, input_pair, ladder_segment, latch_pair, threshold_gate

GENERATORS = {
    "clocked_tail":   clocked_tail,
    "input_pair":     input_pair,
    "latch_pair":     latch_pair,
    "ladder_segment": ladder_segment,
    "threshold_gate": threshold_gate,
}

# ----------------------------------------------------------------------------
# Instance table
# ----------------------------------------------------------------------------
# The typical pair is the 8/0.5 um input device of the double-tail
# comparator, and the large pfet tail is a PD switch at L = 0.35 um. A ring
# holds no device, so LVS cannot judge it alone; each ring is signed off
# around its devices instead, in three widths and contact pitches. The
# typical ladder segment brings out all 16 taps and is the one whose tap
# ratio and current are held to the hand calculation. The two lvt gates
# are tgcomp_21 and tgcomp_9 of the gate size table.

INSTANCES = {
    "tail_n_small":       ("clocked_tail",   clocked_tail.Params("n", 0.42, 0.15, 1)),
    "tail_n_typical":     ("clocked_tail",   clocked_tail.Params("n", 2.0, 0.15, 4)),
    "tail_p_typical":     ("clocked_tail",   clocked_tail.Params("p", 2.0, 0.15, 4)),
    "tail_p_large":       ("clocked_tail",   clocked_tail.Params("p", 4.0, 0.35, 8, 0.6, 0.4)),
    "pair_n_small":       ("input_pair",     input_pair.Params("n", 0.84, 0.15, 2)),
    "pair_n_typical":     ("input_pair",     input_pair.Params("n", 2.0, 0.5, 4)),
    "pair_p_typical":     ("input_pair",     input_pair.Params("p", 2.0, 0.5, 4)),
    "pair_n_large":       ("input_pair",     input_pair.Params("n", 4.0, 1.0, 8, 0.8, 0.45)),
    "latch_n_small":      ("latch_pair",     latch_pair.Params("n", 0.42, 0.15, 4)),
    "latch_n_typical":    ("latch_pair",     latch_pair.Params("n", 1.0, 0.15, 4)),
    "latch_p_typical":    ("latch_pair",     latch_pair.Params("p", 1.0, 0.15, 4)),
    "latch_n_large":      ("latch_pair",     latch_pair.Params("n", 2.0, 0.3, 8, 0.6, 0.4)),
    "ladder_small":       ("ladder_segment", ladder_segment.Params(0.35, 1.0, 4, (2,))),
    "ladder_typical":     ("ladder_segment", ladder_segment.Params(1.41, 2.0, 16, tuple(range(1, 16)))),
    "ladder_long":        ("ladder_segment", ladder_segment.Params(0.69, 10.0, 8, (4,))),
    "ladder_wide":        ("ladder_segment", ladder_segment.Params(2.85, 4.0, 4, (1, 2, 3), 0.6, 0.4)),
    "gate_inv":           ("threshold_gate", threshold_gate.Params("nor", 1, 0.42, 2.0, 1.0, 0.35, 1)),
    "gate_nor2":          ("threshold_gate", threshold_gate.Params("nor", 2, 0.42, 2.0, 1.0, 0.35, 1)),
    "gate_nor3":          ("threshold_gate", threshold_gate.Params("nor", 3, 0.42, 1.5, 1.0, 0.35, 1)),
    "gate_nand2":         ("threshold_gate", threshold_gate.Params("nand", 2, 0.42, 2.0, 0.5, 0.25, 2)),
    "gate_nand3":         ("threshold_gate", threshold_gate.Params("nand", 3, 0.42, 4.0, 2.0, 0.25, 2, 0.6, 0.4)),
    "gate_nand2_lvt":     ("threshold_gate", threshold_gate.Params("nand", 2, 0.42, 0.43, 0.5, 0.35, 1, lvt=True)),
    "gate_inv_lvt":       ("threshold_gate", threshold_gate.Params("nor", 1, 4.59, 4.0, 1.0, 0.5, 1, lvt=True)),
}
