import pytest

from ricflat.records import RecordError, nonlinearity, part_frequencies, points, replace_table

HEADING = "# ricflat carrier model parameters\n# point corner={corner} process=ss vdd={vdd} temp={temp}\n"


def test_points_reads_each_file_by_its_heading(tmp_path):
    for folder, corner, vdd, temp in (("a", "slow", 1.08, -40.0), ("b", "slow", 1.2, 27.0)):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "ricflat_parameters.txt").write_text(HEADING.format(corner=corner, vdd=vdd, temp=temp))
    found = points(tmp_path)
    assert sorted(found) == [("slow", 1.08, -40.0), ("slow", 1.2, 27.0)]


def test_points_refuses_unnamed_repeated_and_missing(tmp_path):
    with pytest.raises(RecordError):
        points(tmp_path)
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "ricflat_parameters.txt").write_text(HEADING.format(corner="tt", vdd=1.2, temp=27.0))
    with pytest.raises(RecordError):
        points(tmp_path)
    (tmp_path / "b" / "ricflat_parameters.txt").write_text("# no point\n")
    with pytest.raises(RecordError):
        points(tmp_path)


def test_part_frequencies_in_part_order():
    text = "part 1 1.01e6\nnoise\npart 0 0.99e6\n"
    assert part_frequencies(text, 2, "test") == [0.99e6, 1.01e6]


def test_part_frequencies_refuses_garbled_and_missing():
    for text in ("part 0 0.99e6\n", "part 0 0.99e6\npart 1 fast\n", "part 0 0.99e6\npart 1\n",
                 "part 0 0.99e6\npart 0 1e6\n", "part 0 -1e6\npart 1 1e6\n"):
        with pytest.raises(RecordError):
            part_frequencies(text, 2, "test")


def test_nonlinearity_over_the_chosen_range():
    rows = [(share, 0.35 + 0.004 * share, share + (3.0 if share > 95 else 0.0)) for share in range(101)]
    assert nonlinearity(rows) == pytest.approx(0.0, abs=1e-9)
    assert nonlinearity(rows, 0, 100) > 2.5


TABLE_HEADING = "| A | B |\n|---|---|\n"


def test_replace_table_keeps_what_follows_the_table():
    text = "intro\n\n" + TABLE_HEADING + "| 1 | 2 |\n| 3 | 4 |\n\nafter\n"
    assert replace_table(text, TABLE_HEADING, ["| 5 | 6 |"]) == "intro\n\n" + TABLE_HEADING + "| 5 | 6 |\n\nafter\n"


def test_replace_table_fills_an_empty_table_and_one_at_the_end():
    empty = TABLE_HEADING + "\nafter\n"
    assert replace_table(empty, TABLE_HEADING, ["| 1 | 2 |"]) == TABLE_HEADING + "| 1 | 2 |\n\nafter\n"
    last = TABLE_HEADING + "| 1 | 2 |"
    assert replace_table(last, TABLE_HEADING, ["| 3 | 4 |", "| 5 | 6 |"]) == TABLE_HEADING + "| 3 | 4 |\n| 5 | 6 |"


def test_replace_table_without_its_heading_fails():
    with pytest.raises(RecordError):
        replace_table("no table here\n", TABLE_HEADING, ["| 1 | 2 |"])
