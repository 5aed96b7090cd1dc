import gdstk
import pytest


@pytest.fixture
def layout_plot(load_script):
    return load_script("doc/layout_plot.py")


def write_gds(path, name="dco_core", shapes=True):
    library = gdstk.Library("pucon", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    if shapes:
        cell.add(gdstk.rectangle((0, 0), (10, 5), layer=68, datatype=20))
        cell.add(gdstk.rectangle((2, 1), (12, 8), layer=69, datatype=20))
    # a label outside the shapes must not widen the box
    cell.add(gdstk.Label("outp", (30, 30), layer=69, texttype=5))
    library.write_gds(str(path))
    return path


def test_plot_and_area(layout_plot, tmp_path):
    gds = write_gds(tmp_path / "tiny.gds")
    png = tmp_path / "tiny.png"
    layout_plot.main([str(gds), str(png)])
    assert png.stat().st_size > 1000
    (lower, upper), area = layout_plot.extent(layout_plot.read_cell(gds))
    assert lower == pytest.approx((0, 0), abs=1e-9)
    assert upper == pytest.approx((12, 8), abs=1e-9)
    assert area == pytest.approx(96, abs=1e-9)


def test_missing_gds_fails(layout_plot, tmp_path):
    with pytest.raises(SystemExit, match="no GDS"):
        layout_plot.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.png")])


def test_gds_without_cell_fails(layout_plot, tmp_path):
    gds = write_gds(tmp_path / "other.gds", name="coil")
    with pytest.raises(SystemExit, match="no dco_core cell"):
        layout_plot.main([str(gds), str(tmp_path / "out.png")])


def test_empty_cell_fails(layout_plot, tmp_path):
    gds = write_gds(tmp_path / "empty.gds", shapes=False)
    with pytest.raises(SystemExit, match="empty"):
        layout_plot.main([str(gds), str(tmp_path / "out.png")])
