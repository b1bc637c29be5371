import pytest

from linkchan.waves import WaveError, read_wrdata


def test_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n")
    waves = read_wrdata(path, required=["v(a)"])
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["v(a)"][1] == 0.2 and waves["i(vdd)"][0] == -1e-3


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 nonsense\n")
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9\n")
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(WaveError):
        read_wrdata(path, required=["v(b)"])


def test_header_required(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
