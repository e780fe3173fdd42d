#!/usr/bin/env python3
"""Slack and violation figures of the routed mixer_control, read from the flow's reports."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

UNCONSTRAINED_NS = 1e29
CORNER_LINE = re.compile(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
ANTENNA_LINE = re.compile(r"antenna_violations (\d+)")
ROUTER_DETAIL = re.compile(r"\s+(srcs|bbox|congestion information|comment)\b")

# Global density and coverage rules of the minimal deck apply to a filled chip, not to a bare block.
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


class ReportError(Exception):
    pass


def read_slacks(text, corners):
    """Worst setup and hold slack over the corners, in ns."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"slack line cannot be read: {line!r}")
        name, setup_text, hold_text = match.groups()
        if name in found:
            raise ReportError(f"corner {name} reported twice")
        try:
            setup, hold = float(setup_text), float(hold_text)
        except ValueError:
            raise ReportError(f"slack line cannot be read: {line!r}") from None
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise ReportError(f"corner {name} has no constrained path: {line!r}")
        found[name] = (setup, hold)

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise ReportError(f"unexpected corner {', '.join(extra)}")
    return min(found[c][0] for c in corners), min(found[c][1] for c in corners)


def read_antenna_count(text):
    counts = [ANTENNA_LINE.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("antenna_violations")]
    if len(counts) != 1 or counts[0] is None:
        raise ReportError("no single antenna_violations line")
    return int(counts[0].group(1))


def count_router_violations(text):
    """Violations in a detailed router report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not ROUTER_DETAIL.match(line) or count == 0:
            raise ReportError(f"router report line cannot be read: {line!r}")
    return count


def count_klayout_violations(text):
    """Items of a KLayout report database, apart from density rules; returns (counted, density)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout report cannot be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("KLayout report has no categories or items")

    descriptions = {}
    for category in root.find("categories").iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name.strip("'")] = category.findtext("description") or ""

    counted = density = 0
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"KLayout item of unknown category {name!r}")
        if DENSITY_RULE.search(descriptions[name]):
            density += 1
        else:
            counted += 1
    return counted, density


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", required=True, help="log of flow/final_report.tcl")
    parser.add_argument("--router", required=True, nargs="+", help="detailed router reports")
    parser.add_argument("--klayout", required=True, help="KLayout DRC report database")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    try:
        sta_text = read_text(args.sta)
        setup, hold = read_slacks(sta_text, args.corners)
        violations = read_antenna_count(sta_text)
        for path in args.router:
            violations += count_router_violations(read_text(path))
        counted, density = count_klayout_violations(read_text(args.klayout))
        violations += counted
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    if density:
        print(f"note: {density} global density rules of the minimal deck are left to chip-level fill")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
