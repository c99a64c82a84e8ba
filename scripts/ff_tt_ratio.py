#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tempfile
from dataclasses import dataclass, field

HEADER = ["cell", "arc", "timing_sense", "table", "slew_ns", "load_pf", "own_ps", "kit_ps"]
TABLE_KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SET_NAME = re.compile(r"[A-Za-z0-9_]+")


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


@dataclass
class Comparison:
    name: str
    tt_path: str
    ff_path: str
    excesses: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    tt_alone: int = 0
    ff_alone: int = 0
    left_out: int = 0


def read_entries(path):
    try:
        with open(path, encoding="utf-8", newline="") as stream:
            return parse_entries(path, stream)
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot be read ({error.__class__.__name__})") from None


def parse_entries(path, stream):
    reader = csv.reader(stream)
    try:
        return parse_rows(path, reader)
    except csv.Error as error:
        raise Failure(f"{path} line {reader.line_num}: {error}") from None


def parse_rows(path, reader):
    header = next(reader, None)
    if header is None:
        raise Failure(f"{path}: the header is missing")
    if header != HEADER:
        raise Failure(f"{path} line {reader.line_num}: the header is not {','.join(HEADER)}")

    entries = {}
    lines = {}
    for row in reader:
        line = reader.line_num
        if len(row) != len(HEADER):
            raise Failure(f"{path} line {line}: {len(row)} fields where {len(HEADER)} are expected")
        cell, arc, sense, table, slew, load, own, kit = row
        if not all((cell, arc, sense)):
            raise Failure(f"{path} line {line}: the cell, arc or timing sense is empty")
        if table not in TABLE_KINDS:
            raise Failure(f"{path} line {line}: table '{table}' is none of {', '.join(TABLE_KINDS)}")
        parse_number(path, line, slew)
        parse_number(path, line, load)
        # Entries pair by their slew and load as written, since the tt and ff tables of a run may hold different
        # points where a check centre was added at one condition only.
        key = (cell, arc, sense, table, slew, load)
        if key in entries:
            raise Failure(f"{path} line {line}: {'/'.join(key)} stands twice, first at line {lines[key]}")
        entries[key] = (parse_number(path, line, own), parse_number(path, line, kit))
        lines[key] = line
    return entries


def parse_number(path, line, text):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise Failure(f"{path} line {line}: '{text}' is not a finite number")
    return value


def compare(name, tt_path, ff_path):
    tt = read_entries(tt_path)
    ff = read_entries(ff_path)
    result = Comparison(name, tt_path, ff_path)
    result.tt_alone = sum(1 for key in tt if key not in ff)
    result.ff_alone = sum(1 for key in ff if key not in tt)

    for key, (own_tt, kit_tt) in tt.items():
        if key not in ff:
            continue
        own_ff, kit_ff = ff[key]
        # Delays go negative at fast input slews, where a ratio means nothing, so such entries are counted instead.
        if min(own_tt, kit_tt, own_ff, kit_ff) <= 0:
            result.left_out += 1
            continue
        excess = 100 * ((own_ff / own_tt) / (kit_ff / kit_tt) - 1)
        result.excesses.append(excess)
        cell, _, _, table, _, _ = key
        result.groups.setdefault((cell, table), []).append(excess)

    if not result.excesses:
        found = "no common entry" if result.left_out == 0 else "no common entry with four positive values"
        raise Failure(f"{tt_path} and {ff_path}: set {name} has {found}")
    return result


def percent(value):
    text = f"{value:.1f}"
    return ("0.0" if text == "-0.0" else text) + "%"


def counted(count, noun="entry"):
    return f"{count:,} {noun}" if count == 1 else f"{count:,} {noun[:-1]}ies"


def set_section(result):
    median = percent(statistics.median(result.excesses))
    lines = [
        f"## {result.name}",
        "",
        f"The median excess of set {result.name} is {median} over {counted(len(result.excesses))}.",
        f"{counted(result.tt_alone)} of the tt file and {result.ff_alone:,} of the ff file have no partner.",
        f"{counted(result.left_out, 'matched entry')} {'was' if result.left_out == 1 else 'were'} left out, "
        "since a value of zero or less among the four values of an entry gives no ratio.",
    ]

    lines += ["", "| cell | table | entries | median | least | greatest |", "|---|---|---|---|---|---|"]
    order = {kind: place for place, kind in enumerate(TABLE_KINDS)}
    for cell, table in sorted(result.groups, key=lambda group: (group[0], order[group[1]])):
        values = result.groups[(cell, table)]
        lines.append(
            f"| {cell} | {table} | {len(values):,} | {percent(statistics.median(values))} "
            f"| {percent(min(values))} | {percent(max(values))} |"
        )
    return lines


def report(label, results):
    sources = [f"set {one.name} from `{one.tt_path}` (tt) and `{one.ff_path}` (ff)" for one in results]
    listed = sources[0] if len(sources) == 1 else ", ".join(sources[:-1]) + " and " + sources[-1]
    lines = [
        "# ff over tt delay ratio against the kit",
        "",
        "This file is generated by scripts/ff_tt_ratio.py.",
        "",
        f"It covers the {label}, reading {listed}.",
        "The excess of an entry is 100 * ((own ff / own tt) / (kit ff / kit tt) - 1) percent.",
    ]
    for result in results:
        lines += [""] + set_section(result)
    return "\n".join(lines) + "\n"


def figure_phrase(result):
    return f"{result.name} {percent(statistics.median(result.excesses))} over {counted(len(result.excesses))}"


def check_listed(path, key, results):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot be read ({error.__class__.__name__})") from None
    rows = [line[len(key):] for line in lines if line.startswith(key) and line[len(key):len(key) + 1].isspace()]
    if len(rows) != 1:
        raise Failure(f"{path}: {len(rows)} rows {key} where one is expected")
    for result in results:
        phrase = figure_phrase(result)
        if not re.search(r"(?<!\w)" + re.escape(phrase) + r"(?!\w)", rows[0]):
            raise Failure(f"{path}: the row {key} does not give the run's figure '{phrase}'")


def write_atomically(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{os.path.basename(path)}.", dir=folder)
    except OSError as error:
        raise Failure(f"{path}: cannot be written ({error.__class__.__name__})") from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError as error:
        os.unlink(temporary)
        raise Failure(f"{path}: cannot be written ({error.__class__.__name__})") from None


def main(arguments):
    parser = Parser(prog="ff_tt_ratio.py")
    parser.add_argument("--label", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--set", nargs=3, action="append", required=True, metavar=("NAME", "TT_CSV", "FF_CSV"))
    parser.add_argument("--listed", nargs=2, metavar=("PENDING", "KEY"))
    options = parser.parse_args(arguments)

    names = [name for name, _, _ in options.set]
    for name in names:
        if not SET_NAME.fullmatch(name):
            raise Failure(f"set name '{name}' is not a word")
        if names.count(name) > 1:
            raise Failure(f"set {name} is given more than once")
    if not options.label.strip():
        raise Failure("the label is empty")

    results = [compare(*one) for one in options.set]
    if options.listed:
        check_listed(*options.listed, results)
    write_atomically(options.output, report(options.label.strip(), results))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"ff_tt_ratio: {failure}", file=sys.stderr)
        sys.exit(1)
