import pytest

from meas.data import MeasureError, print_figure, read_columns, read_complex


def test_reads_complex_table(tmp_path):
    path = tmp_path / "z.dat"
    path.write_text(" 5e9 1.0 2.0\n 6e9 3.0 -4.0\n")
    freq, z = read_complex(path)
    assert freq == [5e9, 6e9]
    assert z == [complex(1, 2), complex(3, -4)]


@pytest.mark.parametrize("text", ["", "5e9 1.0\n6e9 2.0 3.0\n", "5e9 nan 1\n6e9 1 1\n", "5e9 x 1\n6e9 1 1\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_complex(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_columns(tmp_path / "absent.dat", 2)


def test_figure_format(capsys):
    print_figure("nf_db", 9.87654321)
    assert capsys.readouterr().out == "nf_db = 9.87654\n"
    with pytest.raises(MeasureError):
        print_figure("nf_db", float("nan"))
