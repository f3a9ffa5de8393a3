"""The one kit module: a missing kit is named nokit; corners are the three the specification asks."""
import pytest

from orrery import kit


def test_missing_kit_is_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="nokit"):
        kit.pdk_root()


def test_corners():
    assert {c: (k.mos, k.cap, k.temp, k.vdd) for c, k in kit.CORNERS.items()} == {
        "tt": ("mos_tt", "cap_typ", 27.0, 1.2),
        "ss": ("mos_ss", "cap_wcs", 125.0, 1.2),
        "ff": ("mos_ff", "cap_bcs", -40.0, 1.2),
    }
    # each device corner with its metal corner: ss with the slow (hrhc), ff with the fast (lrlc)
    assert {c: (k.rc_style, k.tm2_rsq) for c, k in kit.CORNERS.items()} == {
        "tt": ("ngspice()", 0.011), "ss": ("ngspice(hrhc)", 0.015), "ff": ("ngspice(lrlc)", 0.007)}
    with pytest.raises(ValueError, match="unknown corner"):
        kit.corner("sf")
