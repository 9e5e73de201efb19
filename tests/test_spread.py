import pytest

from ricflat.spread import SpreadError, figures, main, spread

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_known_answer():
    mean, sigma, relative = spread([0.9, 1.0, 1.1])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.1)
    assert relative == pytest.approx(0.1)


def test_only_the_named_row_is_read(tmp_path):
    path = write(tmp_path, HEADER + "a,tt sample 1,1.0,MHz,extracted\nb,tt sample 1,5.0,MHz,extracted\n"
                                    "a,tt sample 2,3.0,MHz,extracted\n")
    assert figures(path, "a") == [1.0, 3.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpreadError):
        figures(tmp_path / "absent.csv", "a")


@pytest.mark.parametrize("text", ["", "row,where\na,tt\n", HEADER + "a,tt,abc,MHz,x\na,tt,1,MHz,x\n",
                                  HEADER + "a,tt,nan,MHz,x\na,tt,1,MHz,x\n", HEADER + "a,tt,1.0,MHz,x\n"])
def test_garbled_or_short_table_fails(tmp_path, text):
    with pytest.raises(SpreadError):
        figures(write(tmp_path, text), "a")


def test_command_exits_non_zero_on_a_missing_row(tmp_path, capsys):
    path = write(tmp_path, HEADER + "b,tt,1.0,MHz,x\nb,tt,2.0,MHz,x\n")
    assert main(["spread", str(path), "a"]) == 1
    assert main(["spread", str(path), "b"]) == 0
    assert "2 values" in capsys.readouterr().out
