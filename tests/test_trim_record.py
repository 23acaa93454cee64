import json

import pytest

from tools import trim_record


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
