import pytest

from tools.trim_record import by_corner, legend_label, read_record

CASE = "tests/cases/trim_record.csv"
HEADER = "corner,sample,code,untrimmed_db,trimmed_db,status\n"


def record(tmp_path, rows, first="# test\n", header=HEADER):
    path = tmp_path / "record.csv"
    path.write_text(first + header + "".join(row + "\n" for row in rows))
    return path


def test_known_record():
    comment, samples = read_record(CASE)
    assert comment.startswith("Hand-written test record")
    assert len(samples) == 16
    first = samples[0]
    assert (first.corner, first.sample, first.code) == ("tt", 1, "-12")
    assert (first.untrimmed_db, first.trimmed_db, first.status) == (61.8, 79.4, "ok")
    failed = [sample for sample in samples if sample.status == "failed"]
    assert [(s.corner, s.sample, s.untrimmed_db, s.trimmed_db) for s in failed] == [("ss_hot", 2, None, None)]
    beyond, = [sample for sample in samples if sample.status == "beyond_range"]
    assert (beyond.corner, beyond.untrimmed_db, beyond.trimmed_db) == ("ff_cold", 52.3, 64.1)


def test_corners_keep_their_order_and_counts():
    groups = by_corner(read_record(CASE)[1])
    assert list(groups) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert [len(group) for group in groups.values()] == [4, 3, 3, 3, 3]


def test_legend_counts_failed_and_beyond_range(tmp_path):
    groups = by_corner(read_record(CASE)[1])
    assert legend_label("tt", groups["tt"]) == "tt, 4 samples"
    assert legend_label("ss_hot", groups["ss_hot"]) == "ss_hot, 3 samples, 1 failed (not drawn)"
    assert legend_label("ff_cold", groups["ff_cold"]) == "ff_cold, 3 samples, 1 beyond range"
    lone = read_record(record(tmp_path, ["tt,1,,,,failed"]))[1]
    assert legend_label("tt", lone) == "tt, 1 sample, 1 failed (not drawn)"


def test_columns_are_read_by_name_not_swapped(tmp_path):
    _, samples = read_record(record(tmp_path, ["tt,1,3,70.5,58.0,ok", "tt,2,-3,58.0,70.5,ok"]))
    assert [(s.untrimmed_db, s.trimmed_db) for s in samples] == [(70.5, 58.0), (58.0, 70.5)]
    swapped = "corner,sample,code,trimmed_db,untrimmed_db,status\n"
    with pytest.raises(ValueError, match="header must read"):
        read_record(record(tmp_path, ["tt,1,3,70.5,58.0,ok"], header=swapped))


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        read_record(tmp_path / "none.csv")
    with pytest.raises(ValueError, match="first line must be a comment"):
        read_record(record(tmp_path, ["tt,1,3,70.5,80.0,ok"], first=""))
    with pytest.raises(ValueError, match="holds no samples"):
        read_record(record(tmp_path, []))
    with pytest.raises(ValueError, match="expected 6 fields"):
        read_record(record(tmp_path, ["tt,1,3,70.5,80.0"]))
    with pytest.raises(ValueError, match="status 'done'"):
        read_record(record(tmp_path, ["tt,1,3,70.5,80.0,done"]))
    with pytest.raises(ValueError, match="trimmed_db 'x' is not a number"):
        read_record(record(tmp_path, ["tt,1,3,70.5,x,ok"]))
    with pytest.raises(ValueError, match="untrimmed_db is nan"):
        read_record(record(tmp_path, ["tt,1,3,nan,80.0,ok"]))
    with pytest.raises(ValueError, match="untrimmed_db '' is not a number"):
        read_record(record(tmp_path, ["tt,1,3,,80.0,beyond_range"]))
    with pytest.raises(ValueError, match="must leave both dB fields empty"):
        read_record(record(tmp_path, ["tt,1,3,,80.0,failed"]))
    with pytest.raises(ValueError, match="appears twice"):
        read_record(record(tmp_path, ["tt,1,3,70.5,80.0,ok", "tt,1,4,70.5,80.0,ok"]))
    with pytest.raises(ValueError, match="not a whole number"):
        read_record(record(tmp_path, ["tt,one,3,70.5,80.0,ok"]))
