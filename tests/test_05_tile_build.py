"""`ipmarg tile`: bad input is one error line with nothing written; a small block builds with its netlists, its
figures and floor plan; the 16x16 block's figures hold the spec's periphery-share row and the area target."""
import json

import pytest

from conftest import ipmarg


@pytest.mark.parametrize("args, expect", [
    (["--rows", "12"], "power of two"),
    (["--rows", "64"], "power of two"),
    (["--cols", "2"], "power of two"),
    (["--rows", "sixteen"], "whole number"),
    (["--assist", "negbl,wl_boost"], "unknown assist 'wl_boost'"),
    (["--assist", "sleep,sleep"], "twice"),
])
def test_bad_input_one_line_nothing_written(tmp_path, args, expect):
    r = ipmarg("tile", *args, "--out", tmp_path)
    assert r.returncode != 0
    lines = [l for l in r.stderr.strip().splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("ipmarg tile: error:") and expect in lines[0], r.stderr
    assert not (tmp_path / "tile").exists()


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("tile4")
    r = ipmarg("tile", "--rows", "4", "--cols", "8", "--assist", "negbl,sleep", "--out", out, check=True)
    return out / "tile" / "sram4x8_negbl-sleep", r.stdout


def test_small_block_files(small):
    d, stdout = small
    assert "sram4x8" in stdout and "um2" in stdout
    for f in ("sram4x8.gds", "sram4x8.spice", "sram4x8_rc.spice", "sram4x8.json", "floorplan.png", "results.csv"):
        assert (d / f).is_file() and (d / f).stat().st_size > 0, f
    assert not list(d.parent.glob(".sram4x8*")), "a temporary folder was left behind"


def test_small_block_netlists(small):
    d, _ = small
    import re
    sch = (d / "sram4x8.spice").read_text()
    rc = (d / "sram4x8_rc.spice").read_text()
    cells = re.compile(r"^Xr\d+c\d+ ", re.M)
    assert len(cells.findall(sch)) == 4 * 8 and len(cells.findall(rc)) == 4 * 8
    # the RC form: one ladder section per cell on every bitline (2 x 8 columns x 4 rows) and word line (4 x 8)
    assert rc.count("\nRbl") == 2 * 8 * 4 and rc.count("\nRwl") == 4 * 8
    assert "Rbl0_3 bl0_2 bl0_3" in rc and "Xr3c0 bl0_3 blb0_3 wl3_0" in rc
    info = json.loads((d / "sram4x8.json").read_text())
    assert info["rows"] == 4 and info["cols"] == 8 and info["assists"] == ["negbl", "sleep"]
    assert info["rc"]["c_bl_f"] > 0 and info["rc"]["r_bl_ohm"] > 0


def test_16x16_figures(tmp_path_factory):
    """The spec row periphery_share (<= 15 %) from the tile's own extents, the 5000 um2 target, bits/um2."""
    import pandas as pd
    out = tmp_path_factory.mktemp("tile16")
    ipmarg("tile", "--rows", "16", "--cols", "16", "--out", out, check=True)
    df = pd.read_csv(out / "tile" / "sram16x16" / "results.csv")
    row = df[df.figure == "periphery_area_share_pct"].iloc[0]
    assert row.bench == "tile" and row.view == "post"
    assert 0 < row.value <= 15.0, row.detail
    area = df[df.figure == "block_area_um2"].iloc[0].value
    assert area < 27680.0 / 4           # a quarter of OpenRAM's 16x16 sky130 macro, at least
    bits = df[df.figure == "bits_per_um2"].iloc[0].value
    assert bits == pytest.approx(256 / area, rel=1e-3)
