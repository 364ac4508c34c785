#!/usr/bin/env python3
"""Write the results table and the CI time into README.md between their markers."""

import pathlib
import re
import sys

import results

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fill(values, run, ci_time):
    readme = ROOT / "README.md"
    text = readme.read_text()
    table = results.table(values, run)
    text = re.sub(r"(<!-- results:[^\n]*-->\n).*?(<!-- end of results -->)", lambda match: match[1] + table + "\n" + match[2], text, flags=re.S)
    text = re.sub(r"<!-- ci time -->\n.*?(\n\n|$)", lambda match: "<!-- ci time -->\n" + ci_time + match[1], text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: fill_readme.py VALUES.csv RUN CI_TIME")
    fill(*sys.argv[1:])
