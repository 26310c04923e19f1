# ----------------------------------------------------------------------------
# test_geometry.py  matching rules read from the drawn layouts
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest
import rows
from conftest import extract

from mouse_ladder.flow import rules
from mouse_ladder.measure import geometry
from mouse_ladder.measure.geometry import GeometryError
from mouse_ladder.primitives import mos_row, threshold_gate
from mouse_ladder.primitives.instances import INSTANCES

PAIRS = [cell for cell, (generator, _) in INSTANCES.items() if generator == "input_pair"]
LATCHES = [cell for cell, (generator, _) in INSTANCES.items() if generator == "latch_pair"]
GATES = [cell for cell, (generator, _) in INSTANCES.items() if generator == "threshold_gate"]
LOW_GATES = [cell for cell in GATES if INSTANCES[cell][1].lvt]
LVTN = (125, 44)
ROWS = [cell for cell, (generator, _) in INSTANCES.items() if generator not in ("threshold_gate", "ladder_segment")]


# ----------------------------------------------------------------------------
# Drawn instances
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(built):
    return {cell: geometry.extract(built / "gds" / f"{cell}.gds") for cell in ROWS + GATES}


@pytest.mark.parametrize("cell", PAIRS)
def test_pair_centroids_coincide(extracted, cell):
    assert geometry.centroid_faults(extracted[cell].gates, "G1", "G2") == []


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_centroids_coincide(extracted, cell):
    # Gates are named by the net that drives them, D2 for device A.
    assert geometry.centroid_faults(extracted[cell].gates, "D1", "D2") == []


@pytest.mark.parametrize("cell", PAIRS + LATCHES)
def test_matched_nets_mirror_about_centre_line(extracted, cell):
    assert geometry.mirror_faults(extracted[cell], ["D1", "D2", "S"]) == []


def test_single_finger_tail_is_not_mirrored(extracted):
    assert geometry.mirror_faults(extracted["tail_n_small"], ["D", "S"]) != []


@pytest.mark.parametrize("cell", ROWS)
def test_dummies_at_both_row_ends(extracted, cell):
    assert geometry.end_dummy_faults(extracted[cell].gates, "B") == []


@pytest.mark.parametrize("cell", ROWS)
def test_dummy_gate_and_source_on_rail(extracted, cell):
    assert geometry.dummy_tie_faults(extracted[cell].sides, "B") == []


@pytest.mark.parametrize("cell", ROWS)
def test_guard_ring_closed(extracted, cell):
    assert geometry.ring_faults(extracted[cell].tap, extracted[cell].diff) == []


# ----------------------------------------------------------------------------
# Threshold gates
# ----------------------------------------------------------------------------
# The nfet row lies below the pfet row, so the lower row of gates is on VSS
# and the upper one on VDD.

def gate_rows(extraction):
    lower, upper = geometry.rows(extraction.gates)
    return {"n": (lower, "VSS"), "p": (upper, "VDD")}


@pytest.mark.parametrize("cell", GATES)
def test_gate_dummies_at_both_row_ends(extracted, cell):
    for row, rail in gate_rows(extracted[cell]).values():
        assert geometry.end_dummy_faults(row, rail) == []


@pytest.mark.parametrize("cell", GATES)
def test_gate_dummies_on_rail(extracted, cell):
    sides = extracted[cell].sides
    for row, rail in gate_rows(extracted[cell]).values():
        assert geometry.dummy_tie_faults([side for side in sides if side[0] in row], rail) == []


@pytest.mark.parametrize("cell", GATES)
def test_gate_rings_closed(extracted, cell):
    assert geometry.ring_faults(extracted[cell].tap, extracted[cell].diff, rings=2) == []


@pytest.mark.parametrize("cell", GATES)
def test_gate_standby_finger_on_rail_side_of_stack(extracted, cell):
    # The drawn series row runs from its rail through the standby fingers
    # and the input fingers to OUT, with bare diffusion between fingers.
    _, params = INSTANCES[cell]
    series = "p" if threshold_gate.parallel_polarity(params) == "n" else "n"
    row, rail = gate_rows(extracted[cell])[series]
    sides = {gate: (left, right) for gate, left, right in extracted[cell].sides}
    devices = row[1:-1]
    assert [gate.net for gate in devices] == ["STBY"] * params.stack + ["VIN"] * (params.k * params.stack)
    assert sides[devices[0]][0] == rail
    assert sides[devices[-1]][1] == "OUT"
    inner = [sides[gate][1] for gate in devices[:-1]]
    assert all(net not in ("VDD", "VSS", "OUT", "VIN", "STBY") for net in inner)


@pytest.mark.parametrize("cell", GATES)
def test_gate_parallel_row(extracted, cell):
    _, params = INSTANCES[cell]
    parallel = threshold_gate.parallel_polarity(params)
    row, rail = gate_rows(extracted[cell])[parallel]
    sides = {gate: (left, right) for gate, left, right in extracted[cell].sides}
    devices = row[1:-1]
    assert sorted(gate.net for gate in devices) == ["STBY"] + ["VIN"] * params.k
    assert all(sorted(sides[gate]) == sorted(["OUT", rail]) for gate in devices)


# ----------------------------------------------------------------------------
# Low-threshold pull-ups
# ----------------------------------------------------------------------------

def lvt_cover(path, gates):
    """Share of each gate's area under the written LVTN layer."""
    layout, top = geometry.read(path)
    lvtn = db.Region(top.begin_shapes_rec(layout.layer(*LVTN))).merged()
    return {gate: (db.Region(db.Box(gate.left, gate.bottom, gate.right, gate.top)) & lvtn).area() / gate.area
            for gate in gates}


def test_lvt_instances_present():
    assert {"gate_inv_lvt", "gate_nand2_lvt"} <= set(LOW_GATES)


@pytest.mark.parametrize("cell", GATES)
def test_lvt_implant_on_vin_pull_ups_only(built, extracted, cell):
    _, params = INSTANCES[cell]
    nfets, pfets = geometry.rows(extracted[cell].gates)
    cover = lvt_cover(built / "gds" / f"{cell}.gds", nfets + pfets)
    expected = {gate for gate in pfets if gate.net == "VIN"} if params.lvt else set()
    assert {gate: share for gate, share in cover.items() if share} == {gate: 1.0 for gate in expected}
    assert not params.lvt or len(expected) == params.k * (params.stack if params.kind == "nor" else 1)


@pytest.mark.parametrize("cell", GATES)
def test_columns_wide_only_between_lvt_and_other_gates(built, extracted, cell):
    nfets, pfets = geometry.rows(extracted[cell].gates)
    cover = lvt_cover(built / "gds" / f"{cell}.gds", pfets)
    covered = {gate for gate, share in cover.items() if share}
    for row in (nfets, pfets):
        for left, right in zip(row, row[1:]):
            wide = (left in covered) != (right in covered)
            assert right.left - left.right == (rules.LVT_COLUMN if wide else rules.COLUMN)


@pytest.mark.parametrize("cell", LOW_GATES)
def test_extracted_lvt_devices_on_vin_pull_ups(cell):
    # Magic's extraction from the project's build, as signoff judges it
    device = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) ", re.MULTILINE)
    found = device.findall(extract(cell).read_text())
    assert found
    _, params = INSTANCES[cell]
    pull_ups = 0
    for drain, gate, source, body, model in found:
        if body == "VSS":
            assert model == "nfet_01v8"
        elif gate == "VIN":
            assert model == "pfet_01v8_lvt"
            pull_ups += 1
        else:
            assert model == "pfet_01v8" and gate in ("STBY", "VDD")
    assert pull_ups == params.k * (params.stack if params.kind == "nor" else 1)


@pytest.mark.parametrize("lvt, widths", [
    ((False, False, False, False), [290, 290, 290, 290, 290]),
    ((False, True, True, False),   [290, 415, 290, 415, 290]),
    ((False, False, True, False),  [290, 290, 415, 415, 290]),
    ((False, True, False, False),  [290, 415, 415, 290, 290]),
])
def test_column_widths(lvt, widths):
    fingers = [mos_row.Finger("G", "top", low) for low in lvt]
    assert mos_row.column_widths(fingers) == widths


# ----------------------------------------------------------------------------
# Bare drain columns
# ----------------------------------------------------------------------------

def folded_row(bare, polarity="n"):
    """A folded two-finger row with OUT between its fingers, drawn alone."""
    from mouse_ladder.flow.layout import Canvas

    rail = "VSS" if polarity == "n" else "VDD"
    fingers = [mos_row.Finger(rail, "dummy"), mos_row.Finger("G", "bottom"), mos_row.Finger("G", "bottom"),
               mos_row.Finger(rail, "dummy")]
    canvas = Canvas("row")
    row = mos_row.draw(canvas, polarity, 2000, 350, fingers, [rail, rail, "OUT", rail, rail], ["OUT"], ["G"],
                       rail, bare=bare)
    return canvas, row.columns[2], row.sides["OUT", "top"]


def over(canvas, layer, column, low, high):
    """Shapes of a layer that overlap the column between the two heights."""
    return [box for name, box in canvas.shapes if name == layer and box.left < column.right
            and column.left < box.right and box.bottom < high and low < box.top]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_bare_column_has_one_mcon_at_its_bus_end(polarity):
    canvas, column, bus = folded_row(("OUT",), polarity)
    mcons = over(canvas, "mcon", column, 0, column.top)
    assert [(cut.bottom, cut.top) for cut in mcons] == [(column.top - rules.DIFF_ENCLOSURE - rules.CONTACT,
                                                         column.top - rules.DIFF_ENCLOSURE)]
    metal = over(canvas, "m1", column, 0, column.top)
    assert min(box.bottom for box in metal) == mcons[0].bottom - rules.M1_MCON_END
    assert max(box.top for box in metal) >= bus.bottom


def test_strapped_column_carries_m1_over_its_length():
    canvas, column, _ = folded_row(())
    mcons = over(canvas, "mcon", column, 0, column.top)
    assert [(cut.bottom, cut.top) for cut in mcons] == [(rules.DIFF_ENCLOSURE, column.top - rules.DIFF_ENCLOSURE)]
    assert min(box.bottom for box in over(canvas, "m1", column, 0, column.top)) == 0


@pytest.mark.parametrize("out_side, bare", [(None, False), ("facing", True), ("far", True)])
def test_gate_output_bare_only_where_set_apart(out_side, bare):
    params = threshold_gate.Params("nor", 1, 1.0, 1.0, 0.15, 0.15, 1, clamp=out_side is None, out_side=out_side)
    drawn = threshold_gate.layout("gate", params)
    short = [box for layer, box in drawn.shapes if layer == "mcon" and box.height == rules.CONTACT]
    ends = [box for layer, box in drawn.shapes if layer == "ndc" and box.height > rules.CONTACT
            and any(cut.left == box.left and box.bottom <= cut.bottom and cut.top <= box.top for cut in short)]
    assert bool(ends) is bare


def test_small_pair_centroid_by_hand(extracted):
    # Dummy at 290 nm, then a 290 nm column before each 150 nm gate, so the
    # ABBA gates are centred at 805, 1245, 1685 and 2125 nm, and both devices
    # average to 1465 nm; every gate spans the 840 nm finger, centred at 420.
    gates = extracted["pair_n_small"].gates
    assert geometry.centroid(gates, "G1") == pytest.approx((1465, 420))
    assert geometry.centroid(gates, "G2") == pytest.approx((1465, 420))
    assert sorted(gate.net for gate in gates) == ["B", "B", "G1", "G1", "G2", "G2"]


# ----------------------------------------------------------------------------
# Damaged layouts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, rings", [("pair_n_small", 1), ("gate_nor2", 2)])
def test_opened_ring_is_found(built, tmp_path, cell, rings):
    # The cut opens the top ring, which is the pfet row's in a gate.
    source = built / "gds" / f"{cell}.gds"
    whole = geometry.extract(source)
    box = whole.tap.bbox()
    middle = (box.left + box.right) // 2
    target = rows.damaged(source, tmp_path / "open.gds", "tap", (middle - 100, box.top - 500, middle + 100, box.top))
    found = geometry.extract(target)
    assert geometry.ring_faults(found.tap, found.diff, rings) != []


def test_missing_left_dummy_is_found(built, tmp_path):
    source = built / "gds" / "tail_n_typical.gds"
    whole = geometry.extract(source)
    dummy = geometry.rows(whole.gates)[0][0]
    target = rows.damaged(source, tmp_path / "nodummy.gds", "poly",
                          (dummy.left - 5, -5000, dummy.right + 5, 50000))
    found = geometry.extract(target)
    assert geometry.end_dummy_faults(found.gates, "B") != []


# ----------------------------------------------------------------------------
# Centroid limit
# ----------------------------------------------------------------------------

def test_centroid_at_limit_passes():
    gates = rows.row(["B", "G1", "G2", "G2", "G1", "B"], shift={1: 10})
    assert geometry.centroid_faults(gates, "G1", "G2") == []


def test_centroid_just_past_limit_fails():
    gates = rows.row(["B", "G1", "G2", "G2", "G1", "B"], shift={1: 11})
    faults = geometry.centroid_faults(gates, "G1", "G2")
    assert len(faults) == 1 and "5.5 nm in x" in faults[0]


@pytest.mark.parametrize("first, second", [("G1", "G2"), ("G2", "G1")])
def test_centroid_offset_in_both_orders(first, second):
    gates = rows.row(["B", "G1", "G1", "G2", "G2", "B"])
    assert geometry.centroid_faults(gates, first, second) != []


def test_centroid_offset_in_y():
    gates = rows.row(["B", "G1", "G2", "G2", "G1", "B"])
    moved = [geometry.Gate(gate.net, gate.left, gate.bottom + 12, gate.right, gate.top + 12)
             if gate.net == "G2" else gate for gate in gates]
    faults = geometry.centroid_faults(moved, "G1", "G2")
    assert faults == ["G1 and G2 centroids differ by 12.0 nm in y"]


def test_centroid_of_absent_net_fails():
    with pytest.raises(GeometryError):
        geometry.centroid(rows.row(["B", "G1", "B"]), "G2")


# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nets, end", [(["G1", "G2", "B"], "left"), (["B", "G2", "G1"], "right")])
def test_device_at_row_end_fails(nets, end):
    faults = geometry.end_dummy_faults(rows.row(nets), "B")
    assert len(faults) == 1 and faults[0].startswith(f"the {end} end")


@pytest.mark.parametrize("outer, bad", [(("S", "B"), "left"), (("B", "D1"), "right")])
def test_dummy_source_off_rail_fails(outer, bad):
    gates = rows.row(["B", "G1", "B"])
    faults = geometry.dummy_tie_faults(rows.sides(gates, outer), "B")
    assert faults == [f"{bad} dummy source is on {outer[0] if bad == 'left' else outer[1]}, not B"]


def test_dummies_on_rail_pass():
    gates = rows.row(["B", "G1", "B"])
    assert geometry.dummy_tie_faults(rows.sides(gates, ("B", "B")), "B") == []


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(GeometryError, match="no layout"):
        geometry.extract(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(GeometryError):
        geometry.extract(path)


def test_layout_without_gates_fails(built, tmp_path):
    source = built / "gds" / "tail_n_small.gds"
    target = rows.damaged(source, tmp_path / "nogate.gds", "poly", (-100000, -100000, 100000, 100000))
    with pytest.raises(GeometryError, match="no gate"):
        geometry.extract(target)


# ----------------------------------------------------------------------------
# Mirror limit
# ----------------------------------------------------------------------------

def mirrored(left, right):
    """A row 0 to 1000 nm wide with net X drawn on m1 at two places."""
    import klayout.db as db

    wiring = {"X": {"m1": db.Region([db.Box(*left), db.Box(*right)])}}
    return geometry.Extraction([], [], db.Region(), db.Region(db.Box(0, 0, 1000, 500)), wiring)


def test_mirror_exact_passes():
    assert geometry.mirror_faults(mirrored((100, 0, 200, 500), (800, 0, 900, 500)), ["X"]) == []


def test_mirror_sliver_passes():
    assert geometry.mirror_faults(mirrored((100, 0, 200, 500), (800, 0, 904, 500)), ["X"]) == []


@pytest.mark.parametrize("left, right", [((100, 0, 200, 500), (800, 0, 905, 500)),
                                         ((95, 0, 200, 500), (800, 0, 900, 500))])
def test_mirror_one_grid_step_fails_on_either_side(left, right):
    assert len(geometry.mirror_faults(mirrored(left, right), ["X"])) == 1


def test_mirror_of_absent_net_fails():
    with pytest.raises(GeometryError, match="no net"):
        geometry.mirror_faults(mirrored((100, 0, 200, 500), (800, 0, 900, 500)), ["Y"])
