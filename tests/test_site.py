import pytest

from deft_ring import cli


def site(tmp_path, *args):
    out = tmp_path / "dr_site.lef"
    status = cli.main([*args, "--out", str(out)])
    return status, out


@pytest.mark.parametrize("pitch, size", [("80", "80.000"), ("80.0", "80.000"), ("81", "81.000")])
def test_site_written(pdk_root, tmp_path, pitch, size):
    status, out = site(tmp_path, "site", "--pitch", pitch)
    assert status == 0
    text = out.read_text()
    assert "SITE dr_ioSite" in text
    assert "    CLASS PAD ;" in text
    assert f"    SIZE {size} BY 180.000 ;" in text


def test_site_default_pitch(pdk_root, tmp_path):
    status, out = site(tmp_path, "site")
    assert status == 0
    assert "    SIZE 80.000 BY 180.000 ;" in out.read_text()


@pytest.mark.parametrize("pitch, why", [
    ("80.5", "pitch 80.5 um is not a whole number of sg13g2_ioSite widths"),
    ("80.001", "pitch 80.001 um is not a whole number of sg13g2_ioSite widths"),
    ("0", "pitch 0.0 um is not a positive length"),
    ("-80", "pitch -80.0 um is not a positive length"),
    ("nan", "pitch nan um is not a positive length"),
    ("inf", "pitch inf um is not a positive length"),
])
def test_site_refused(pdk_root, tmp_path, capsys, pitch, why):
    status, out = site(tmp_path, "site", "--pitch", pitch)
    assert status == 2
    assert not out.exists()
    error = capsys.readouterr().err
    assert why in error
    assert "sg13g2_ioSite width (1 um)" in error


def test_site_nokit(tmp_path, capsys):
    status, out = site(tmp_path, "--kit", "nokit", "site")
    assert status == 2
    assert not out.exists()
    assert "kit nokit is not supported" in capsys.readouterr().err
