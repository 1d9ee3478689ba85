"""The corner set: defined once, the brief's three sign-off corners exactly, and the kit sections exist."""
import re

import pytest

from ubrio import corners, env


def test_signoff_corners_are_the_briefs():
    c = corners.load()
    assert (c["typ"].mos, c["typ"].cap, c["typ"].res, c["typ"].temp, c["typ"].vdd) == ("mos_tt", "cap_typ", "res_typ", 27, 1.20)
    assert (c["ff"].mos, c["ff"].cap, c["ff"].res, c["ff"].temp, c["ff"].vdd) == ("mos_ff", "cap_bcs", "res_bcs", -40, 1.26)
    assert (c["ss"].mos, c["ss"].cap, c["ss"].res, c["ss"].temp, c["ss"].vdd) == ("mos_ss", "cap_wcs", "res_wcs", 85, 1.14)
    assert c["mc"].mos.endswith("_mismatch") and c["mc"].cap.endswith("_mismatch") and c["mc"].res.endswith("_mismatch")


def test_every_section_named_exists_in_the_kit():
    models = env.kit_models()
    sections = {lib: set(re.findall(r"^\.lib\s+(\S+)", (models / lib).read_text(errors="replace"), re.I | re.M))
                for lib in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib")}
    for c in corners.load().values():
        assert c.mos in sections["cornerMOSlv.lib"]
        assert c.cap in sections["cornerCAP.lib"]
        assert c.res in sections["cornerRES.lib"]


def test_include_files_written(tmp_path):
    folder = corners.write_includes(tmp_path)
    text = (folder / "ss.spice").read_text()
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 85" in text and ".param vdd=1.14" in text


def test_missing_kit_names_what_is_missing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(env.MissingTool, match="ihp-sg13g2 not found under PDK_ROOT=/nonexistent"):
        env.require("ngspice")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(env.MissingTool, match="PDK_ROOT is not set.*'no-such-tool' is not on PATH"):
        env.require("no-such-tool")
