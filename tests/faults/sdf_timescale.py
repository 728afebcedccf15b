#!/usr/bin/env python3
# Deliberate test bug: SDF TIMESCALE off by 1000.
# Rewrites (TIMESCALE 1ps) as (TIMESCALE 1ns) in one SDF file and leaves every number as it is,
# so that a reader which applies TIMESCALE (OpenSTA does) takes every delay 1000 times too large.

import re
import sys
from pathlib import Path

LINE = re.compile(r"^([ \t]*)\(TIMESCALE 1ps\)([ \t]*\r?)$", re.M)


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FILE.sdf", file=sys.stderr)
        return 2
    path = Path(argv[1])

    # Read the file as it is, line endings included
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        print(f"sdf_timescale: cannot read {path}: {error}", file=sys.stderr)
        return 1

    # Find exactly one TIMESCALE line of 1ps
    found = list(LINE.finditer(text))
    if len(found) != 1:
        print(f"sdf_timescale: {path} holds {len(found)} lines '(TIMESCALE 1ps)', expected 1; file left as it is",
              file=sys.stderr)
        return 1
    match = found[0]
    number = text.count("\n", 0, match.start()) + 1

    # Write the rewritten line back
    edited = f"{text[:match.start()]}{match.group(1)}(TIMESCALE 1ns){match.group(2)}{text[match.end():]}"
    with open(path, "w", encoding="utf-8", newline="") as handle:
        handle.write(edited)
    print(f"sdf_timescale: {path} line {number}: (TIMESCALE 1ps) rewritten as (TIMESCALE 1ns), every number left as it is")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
