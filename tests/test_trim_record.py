import json
import math

import pytest

from tools import trim_record
from tools.trim_record import by_corner, legend_label, read_record


def write(runs, corner, sample, record):
    folder = runs / corner / "spec" / "cmrr" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    if record is not None:
        (folder / "record.json").write_text(record if isinstance(record, str) else json.dumps(record))


def ok(code, untrimmed, trimmed, status="ok"):
    return {"status": status, "code": code, "null": code, "untrimmed_db": untrimmed, "trimmed_db": trimmed}


@pytest.mark.parametrize("first, second", [((70.0, 80.0), (60.0, 65.5)), ((60.0, 65.5), (70.0, 80.0))])
def test_yield_and_worst_in_both_orders(tmp_path, first, second):
    write(tmp_path, "tt", 1, ok(3, *first))
    write(tmp_path, "tt", 2, ok(-7, *second))
    rows = trim_record.collect(tmp_path, [("tt", 2)])
    (entry,) = trim_record.summary(rows)
    assert entry["yield_pct"] == pytest.approx(50.0)
    assert entry["worst"]["trimmed_db"] == pytest.approx(65.5)
    assert entry["worst"]["code"] == (-7 if second[1] == 65.5 else 3)
    assert entry["untrimmed_worst_db"] == pytest.approx(60.0)


def test_missing_and_garbled_records_fail_and_count_against_yield(tmp_path):
    write(tmp_path, "ss_cold", 1, ok(0, 70.0, 80.0))
    write(tmp_path, "ss_cold", 2, None)
    write(tmp_path, "ss_cold", 3, "{not json")
    write(tmp_path, "ss_cold", 4, {"status": "ok", "code": 2})
    rows = trim_record.collect(tmp_path, [("ss_cold", 5)])
    assert [row["status"] for row in rows] == ["ok", "failed", "failed", "failed", "failed"]
    assert "garbled" in rows[2]["reason"] and "incomplete" in rows[3]["reason"]
    (entry,) = trim_record.summary(rows)
    assert entry["failed"] == 4
    assert entry["yield_pct"] == pytest.approx(20.0)
    assert ",failed" in trim_record.to_csv(rows, "make trim").splitlines()[-1]


def test_beyond_range_is_listed_even_when_it_meets_the_limit(tmp_path):
    write(tmp_path, "ff_hot", 1, ok(63, 50.0, 70.0, status="beyond_range"))
    rows = trim_record.collect(tmp_path, [("ff_hot", 1)])
    (entry,) = trim_record.summary(rows)
    assert entry["beyond_range"] == 1 and entry["yield_pct"] == pytest.approx(100.0)
    assert "null beyond the trim range" in trim_record.to_rst(rows, [entry], "make trim")


def test_bad_plan_is_refused():
    with pytest.raises(ValueError):
        trim_record.parse_plan(["tt"])
    with pytest.raises(ValueError):
        trim_record.parse_plan(["tt:0"])


# READING THE RECORD

CASE = "tests/cases/trim_record.csv"
HEADER = "corner,sample,code,untrimmed_db,trimmed_db,status\n"


def record_file(tmp_path, rows, first="# test\n", header=HEADER):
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
    lone = read_record(record_file(tmp_path, ["tt,1,,,,failed"]))[1]
    assert legend_label("tt", lone) == "tt, 1 sample, 1 failed (not drawn)"


def test_columns_are_read_by_name_not_swapped(tmp_path):
    _, samples = read_record(record_file(tmp_path, ["tt,1,3,70.5,58.0,ok", "tt,2,-3,58.0,70.5,ok"]))
    assert [(s.untrimmed_db, s.trimmed_db) for s in samples] == [(70.5, 58.0), (58.0, 70.5)]
    swapped = "corner,sample,code,trimmed_db,untrimmed_db,status\n"
    with pytest.raises(ValueError, match="header must read"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,58.0,ok"], header=swapped))


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        read_record(tmp_path / "none.csv")
    with pytest.raises(ValueError, match="first line must be a comment"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,80.0,ok"], first=""))
    with pytest.raises(ValueError, match="holds no samples"):
        read_record(record_file(tmp_path, []))
    with pytest.raises(ValueError, match="expected 6 fields"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,80.0"]))
    with pytest.raises(ValueError, match="status 'done'"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,80.0,done"]))
    with pytest.raises(ValueError, match="trimmed_db 'x' is not a number"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,x,ok"]))
    with pytest.raises(ValueError, match="untrimmed_db is nan"):
        read_record(record_file(tmp_path, ["tt,1,3,nan,80.0,ok"]))
    with pytest.raises(ValueError, match="untrimmed_db '' is not a number"):
        read_record(record_file(tmp_path, ["tt,1,3,,80.0,beyond_range"]))
    with pytest.raises(ValueError, match="must leave both dB fields empty"):
        read_record(record_file(tmp_path, ["tt,1,3,,80.0,failed"]))
    with pytest.raises(ValueError, match="appears twice"):
        read_record(record_file(tmp_path, ["tt,1,3,70.5,80.0,ok", "tt,1,4,70.5,80.0,ok"]))
    with pytest.raises(ValueError, match="not a whole number"):
        read_record(record_file(tmp_path, ["tt,one,3,70.5,80.0,ok"]))


def test_code_spread_is_the_sigma_of_the_codes(tmp_path):
    for sample, code in enumerate((-2, 0, 2, 0), 1):
        write(tmp_path, "tt", sample, ok(code, 70.0, 80.0))
    (entry,) = trim_record.summary(trim_record.collect(tmp_path, [("tt", 4)]))
    assert entry["code_sigma"] == pytest.approx(math.sqrt(2))
