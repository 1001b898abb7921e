import klayout.db as db

from conftest import ROOT

ARRAY = ROOT / "build" / "layout" / "array.gds"
BOUND_UM2 = 8.0  # the small cell's area bound


def origins(layout, parent, child):
    """Placement origins (um) of child's unmirrored instances in parent."""
    index = layout.cell(child).cell_index()
    return sorted((round(i.dcplx_trans.disp.x, 3), round(i.dcplx_trans.disp.y, 3))
                  for i in layout.cell(parent).each_inst()
                  if i.cell_index == index and not i.dcplx_trans.is_mirror() and i.dcplx_trans.angle == 0)


def test_bitcell_footprint_within_bound():
    """The cell's footprint is the column pitch times the row pitch, read from the placements of the
    drawn array, since mirrored neighbours share the cell's edges."""
    assert ARRAY.is_file(), f"{ARRAY} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(ARRAY))
    columns = [x for x, _ in origins(layout, "array", "column_unit")]
    rows = [y for _, y in origins(layout, "column_cells", "rw_bitcell")]
    assert len(columns) == 8 and len(rows) == 8, "expected eight unmirrored columns and rows"
    pitch = (columns[-1] - columns[0]) / 14
    height = (rows[-1] - rows[0]) / 14
    area = pitch * height
    print(f"bitcell footprint {pitch:.3f} x {height:.3f} um, {area:.3f} um2")
    assert 0 < area <= BOUND_UM2
