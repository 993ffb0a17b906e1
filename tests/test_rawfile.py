# ------------------------------------------------------------------
# test_rawfile.py  ASCII raw reader on good and broken files
# ------------------------------------------------------------------
import pytest

from calla import rawfile


def test_reads_every_vector_and_point(noise_raw):
    plot = rawfile.read(noise_raw)
    assert len(plot["frequency"]) == 25
    assert plot["frequency"][0] == pytest.approx(0.5)
    assert {"inoise_spectrum", "onoise_r1", "onoise_r2_thermal"} <= set(plot)


def test_truncated_file_fails(tmp_path, noise_raw):
    text = noise_raw.read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "cut.raw")


def test_garbled_value_fails(tmp_path, noise_raw):
    text = noise_raw.read_text()
    assert "e-12" in text
    text = text.replace("e-12", "e-1x", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "bad.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
