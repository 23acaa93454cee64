"""Read the production trim record: CMRR before and after trim for each mismatch sample."""

import csv
import math
from collections import namedtuple
from pathlib import Path

HEADER = ["corner", "sample", "code", "untrimmed_db", "trimmed_db", "status"]
STATUSES = ("ok", "beyond_range", "failed")

Sample = namedtuple("Sample", "corner sample code untrimmed_db trimmed_db status")


def _decibels(text, where, field):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {field} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {field} is {text}")
    return value


def read_record(path):
    """Samples of a record whose first line is a '#' comment and whose second is the header.

    Returns (comment, samples); the comment is the first line without its '#'.
    """
    path = Path(path)
    if not path.exists():
        raise ValueError(f"trim record {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line must be a comment starting with '#'")
    if len(lines) < 2 or [field.strip() for field in lines[1].split(",")] != HEADER:
        raise ValueError(f"{path}:2: the header must read '{','.join(HEADER)}'")

    samples = []
    seen = set()
    for number, row in enumerate(csv.reader(lines[2:]), 3):
        if not row or not "".join(row).strip():
            continue
        where = f"{path}:{number}"
        if len(row) != len(HEADER):
            raise ValueError(f"{where}: expected {len(HEADER)} fields, got {len(row)}")
        corner, sample, code, untrimmed, trimmed, status = (field.strip() for field in row)
        if not corner:
            raise ValueError(f"{where}: no corner")
        try:
            sample = int(sample)
        except ValueError:
            raise ValueError(f"{where}: sample '{sample}' is not a whole number") from None
        if (corner, sample) in seen:
            raise ValueError(f"{where}: sample {sample} at {corner} appears twice")
        seen.add((corner, sample))
        if status not in STATUSES:
            raise ValueError(f"{where}: status '{status}' is none of {', '.join(STATUSES)}")

        # A failed sample has no figures; any other must have both
        if status == "failed":
            if untrimmed or trimmed:
                raise ValueError(f"{where}: a failed sample must leave both dB fields empty")
            untrimmed = trimmed = None
        else:
            untrimmed = _decibels(untrimmed, where, "untrimmed_db")
            trimmed = _decibels(trimmed, where, "trimmed_db")
        samples.append(Sample(corner, sample, code, untrimmed, trimmed, status))

    if not samples:
        raise ValueError(f"{path} holds no samples")
    return lines[0][1:].strip(), samples


def by_corner(samples):
    """Samples grouped by corner, corners in the order in which they first appear."""
    groups = {}
    for sample in samples:
        groups.setdefault(sample.corner, []).append(sample)
    return groups


def legend_label(corner, samples):
    """'tt, 10 samples' with the failed and beyond-range counts added when there are any."""
    count = len(samples)
    label = f"{corner}, {count} sample{'s' if count != 1 else ''}"
    failed = sum(sample.status == "failed" for sample in samples)
    beyond = sum(sample.status == "beyond_range" for sample in samples)
    if beyond:
        label += f", {beyond} beyond range"
    if failed:
        label += f", {failed} failed (not drawn)"
    return label
