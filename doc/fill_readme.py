#!/usr/bin/env python3
"""Write the results tables and the CI time into README.md, and the per-corner tables into the
datasheet, between their markers."""

import pathlib
import re
import sys

import results

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fill(run, ci_time):
    """Each results block names its configuration and values file in its opening marker."""
    readme = ROOT / "README.md"
    text = readme.read_text()

    def block(match):
        config, values = match[2], match[3]
        return match[1] + results.table(config, ROOT / values, run) + "\n" + match[4]

    text = re.sub(r"(<!-- results: made by doc/results.py from (\S+) and (\S+) -->\n).*?(<!-- end of results -->)",
                  block, text, flags=re.S)
    text = re.sub(r"<!-- ci time -->\n.*?(\n\n|$)", lambda match: "<!-- ci time -->\n" + ci_time + match[1], text, flags=re.S)
    readme.write_text(text)

    datasheet = ROOT / "doc" / "datasheet.rst"
    text = datasheet.read_text()

    def corners(match):
        config, values = match[2], match[3]
        return match[1] + "\n" + results.corner_table(config, ROOT / values, run) + "\n\n" + match[4]

    text = re.sub(r"(\.\. results: made by doc/results.py from (\S+) and (\S+)\n).*?(\.\. end of results)",
                  corners, text, flags=re.S)
    datasheet.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fill_readme.py RUN CI_TIME")
    fill(*sys.argv[1:])
