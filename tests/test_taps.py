import klayout.db as db
import pytest

from conftest import ROOT
from layout.taps import TapError, main, report, trace

TAP, PSDM, NSDM, NWELL, DNWELL, DIFF, POLY = (65, 44), (94, 20), (93, 44), (64, 20), (64, 18), (65, 20), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
MET1_LABEL = (68, 5)


# SYNTHETIC LAYOUTS (written to tmp_path; no GDS is committed)

def square(x, y, half):
    return (x - half, y - half, x + half, y + half)


def tap(x, y, implant=PSDM, contact=True):
    """A 1 um tap at (x, y), and with contact its licon, li, mcon and met1 up to a label point at (x, y)."""
    shapes = [(TAP, square(x, y, 0.5))]
    if implant:
        shapes.append((implant, square(x, y, 0.6)))
    if contact:
        shapes += [(LICON, square(x, y, 0.085)), (LI, square(x, y, 0.25)),
                   (MCON, square(x, y, 0.085)), (MET1, square(x, y, 0.3))]
    return shapes


def nfet(left, y=0.0):
    """An nfet whose 0.15 x 0.6 um channel has its left edge at x = left."""
    return [(DIFF, (left - 0.5, y - 0.3, left + 0.65, y + 0.3)), (POLY, (left, y - 0.5, left + 0.15, y + 0.5)),
            (NSDM, (left - 0.6, y - 0.4, left + 0.75, y + 0.4))]


def write(path, shapes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def only_tap(result):
    assert len(result.taps) == 1
    return result.taps[0]


# TRACE

def test_tied_substrate_tap_passes(tmp_path):
    result = trace(write(tmp_path / "tied.gds", tap(0, 0), [(MET1_LABEL, "vss", 0, 0)]))
    found = only_tap(result)
    assert (found.kind, found.verdict, found.labels, found.x, found.y) == ("substrate", "tied", ["vss"], 0, 0)
    assert result.faults == 0


def test_tied_taps_of_every_kind_pass(tmp_path):
    shapes = tap(0, 0) + tap(20, 0, NSDM) + [(NWELL, square(20, 0, 2))] + tap(40, 0) + [(DNWELL, square(40, 0, 3))]
    labels = [(MET1_LABEL, "VSS", 0, 0), (MET1_LABEL, "vdd", 20, 0), ((68, 20), "Vpw", 40, 0)]
    result = trace(write(tmp_path / "kinds.gds", shapes, labels))
    assert {(found.kind, found.verdict) for found in result.taps} == {
        ("substrate", "tied"), ("nwell", "tied"), ("vpw", "tied")}
    assert result.faults == 0


def test_floating_tap_fails(tmp_path):
    # the met1 line carries the label, but the tap has no contact up to it
    shapes = tap(0, 0, contact=False) + [(MET1, square(0, 0, 0.3))]
    result = trace(write(tmp_path / "floating.gds", shapes, [(MET1_LABEL, "vss", 0, 0)]))
    found = only_tap(result)
    assert (found.kind, found.verdict, found.labels) == ("substrate", "floating", [])
    assert result.faults == 1


def test_well_carries_nothing(tmp_path):
    # two n-taps in one n-well: the one without metal floats although the well joins them
    shapes = tap(0, 0, NSDM) + tap(5, 0, NSDM, contact=False) + [(NWELL, (-2, -2, 7, 2))]
    result = trace(write(tmp_path / "well.gds", shapes, [(MET1_LABEL, "vdd", 0, 0)]))
    assert [(found.x, found.verdict) for found in result.taps] == [(0, "tied"), (5, "floating")]


def test_vpw_tap_on_vss_is_on_the_wrong_rail(tmp_path):
    shapes = tap(0, 0) + [(DNWELL, square(0, 0, 3))]
    found = only_tap(trace(write(tmp_path / "wrong.gds", shapes, [(MET1_LABEL, "vss", 0, 0)])))
    assert (found.kind, found.verdict, found.labels) == ("vpw", "wrong rail", ["vss"])


def test_tap_without_implant_is_unclassified(tmp_path):
    found = only_tap(trace(write(tmp_path / "bare.gds", tap(0, 0, implant=None), [(MET1_LABEL, "vss", 0, 0)])))
    assert (found.kind, found.verdict, found.reason) == ("unknown", "unclassified", "no implant")


def test_tap_across_the_dnwell_edge_is_unclassified(tmp_path):
    shapes = tap(0, 0) + [(DNWELL, (0, -3, 6, 3))]
    found = only_tap(trace(write(tmp_path / "edge.gds", shapes, [(MET1_LABEL, "vpw", 0, 0)])))
    assert (found.verdict, found.reason) == ("unclassified", "straddles the dnwell edge")


def test_net_with_two_rails_is_unclassified(tmp_path):
    shapes = tap(0, 0) + [(MET1, (0, -0.3, 5, 0.3))]
    labels = [(MET1_LABEL, "vss", 0, 0), (MET1_LABEL, "vdd", 4.5, 0)]
    found = only_tap(trace(write(tmp_path / "short.gds", shapes, labels)))
    assert (found.verdict, found.labels) == ("unclassified", ["vdd", "vss"])


def test_net_with_a_signal_label_is_unclassified(tmp_path):
    labels = [(MET1_LABEL, "vss", 0, 0), (MET1_LABEL, "wl0", 0.2, 0)]
    found = only_tap(trace(write(tmp_path / "signal.gds", tap(0, 0), labels)))
    assert found.verdict == "unclassified"


# DISTANCE

def test_nfet_20_um_from_the_tied_tap_fails(tmp_path):
    result = trace(write(tmp_path / "far.gds", tap(0, 0) + nfet(0.5 + 20), [(MET1_LABEL, "vss", 0, 0)]))
    assert only_tap(result).verdict == "tied"
    assert len(result.channels) == 1
    assert [channel.well for channel in result.far] == ["substrate"]
    assert result.faults == 1


def test_nfet_10_um_from_the_tied_tap_passes(tmp_path):
    result = trace(write(tmp_path / "near.gds", tap(0, 0) + nfet(0.5 + 10), [(MET1_LABEL, "vss", 0, 0)]))
    assert [channel.nearest for channel in result.channels] == [pytest.approx(10.0)]
    assert result.far == [] and result.faults == 0


def test_nfet_near_a_floating_tap_only_fails(tmp_path):
    shapes = tap(0, 0) + tap(15, 0, contact=False) + nfet(16)
    result = trace(write(tmp_path / "untied.gds", shapes, [(MET1_LABEL, "vss", 0, 0)]))
    assert [channel.nearest for channel in result.far] == [pytest.approx(15.5)]


def test_nfet_in_dnwell_needs_a_vpw_tap(tmp_path):
    # the tied substrate tap is 10 um away, but the channel sits in the deep n-well
    shapes = tap(0, 0) + nfet(10.5) + [(DNWELL, (9, -3, 14, 3))]
    result = trace(write(tmp_path / "vpw.gds", shapes, [(MET1_LABEL, "vss", 0, 0)]))
    assert [(channel.well, channel.nearest) for channel in result.far] == [("vpw", float("inf"))]


# ERRORS

def test_missing_gds_is_an_error(tmp_path, capsys):
    with pytest.raises(TapError, match="no such file"):
        trace(tmp_path / "missing.gds")
    assert main([str(tmp_path / "missing.gds")]) != 0


def test_unreadable_gds_is_an_error(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_text("not a stream")
    with pytest.raises(TapError, match="unreadable"):
        trace(path)


def test_gds_without_taps_is_an_error(tmp_path):
    with pytest.raises(TapError, match="no tap"):
        trace(write(tmp_path / "none.gds", [(MET1, square(0, 0, 1))]))


def test_command_exit_status(tmp_path, capsys):
    tied = write(tmp_path / "tied.gds", tap(0, 0), [(MET1_LABEL, "vss", 0, 0)])
    floating = write(tmp_path / "floating.gds", tap(0, 0))
    assert main([str(tied)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")
    assert main([str(tied), str(floating)]) == 1
    assert "substrate tap at (0.000, 0.000) um, no label: floating" in capsys.readouterr().out


# BUILT LAYOUT (make layout first; a missing GDS fails here)

@pytest.mark.parametrize("name", ["column.gds", "array.gds"])
def test_built_layout_has_every_tap_tied(name):
    result = trace(ROOT / "build" / "layout" / name)
    assert result.faults == 0, "\n".join(report(result))
