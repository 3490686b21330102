#!/usr/bin/env python3
"""Judge a Magic DRC log of the drawn core against the rules listed as open in signoff/pending."""

import re
import sys
from collections import Counter

RULE_LINE = re.compile(r"^rule: (.*) \(([A-Za-z0-9_.]+)(?:, [A-Za-z0-9_.]+)*\) at \(-?[0-9.]+, -?[0-9.]+\) um$")
TOTAL_LINE = re.compile(r"^magic drc errors: ([0-9]+)$")
PENDING_KEY = "magic-drc:"


class CheckError(Exception):
    pass


def read_log(path):
    """Errors per rule name, checked against the total line Magic's script prints last."""
    counts = Counter()
    total = None
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("rule: "):
                match = RULE_LINE.match(line)
                if not match:
                    raise CheckError(f"{path}: unreadable rule line {line!r}")
                counts[match.group(2)] += 1
            elif line.startswith("magic drc errors: "):
                match = TOTAL_LINE.match(line)
                if not match or total is not None:
                    raise CheckError(f"{path}: unreadable or repeated total line {line!r}")
                total = int(match.group(1))
    if total is None:
        raise CheckError(f"{path}: no total line, Magic did not finish its check")
    if total != sum(counts.values()):
        raise CheckError(f"{path}: total {total} but {sum(counts.values())} rule lines")
    return counts


def open_rules(path):
    """Rule names that signoff/pending lists under magic-drc:RULE, each with a reason."""
    rules = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith(PENDING_KEY):
                key, _, reason = line.rstrip("\n").partition(" ")
                if not reason.strip():
                    raise CheckError(f"{path}: {key} has no reason")
                rules[key[len(PENDING_KEY):]] = reason.strip()
    return rules


def main(argv):
    if len(argv) != 2:
        print("usage: magic_drc_check.py LOG PENDING", file=sys.stderr)
        return 2
    try:
        counts = read_log(argv[0])
        listed = open_rules(argv[1])
    except (CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    unlisted = sorted(rule for rule in counts if rule not in listed)
    for rule, count in sorted(counts.items()):
        state = "listed in signoff/pending" if rule in listed else "NOT LISTED"
        print(f"{rule}: {count} errors, {state}")
    for rule in sorted(set(listed) - set(counts)):
        print(f"{rule}: listed in signoff/pending but not found; remove the row")
    print(f"magic drc: {sum(counts.values())} errors, {len(unlisted)} rules not listed")
    return 1 if unlisted or set(listed) - set(counts) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
