#!/usr/bin/env python3
"""The follower_step bench on the netlist that the run holds: the deck benches/follower_step.sp, with
the firing pair's well junction added to the sense core."""

import os
import sys
from pathlib import Path

import deck_bench
from deck_bench import BenchError
from tail_well import well_junction

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "follower_step.sp"
NAMES = ("settle_ns", "level_error_mv", "tail_headroom_mv")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        extra, netlist = well_junction(os.environ["SIGNOFF_NETLIST"], work, os.environ["SIGNOFF_PROCESS"])
        text = deck_bench.deck(DECK, os.environ["SIGNOFF_HEADER"], netlist, extra)
        result = deck_bench.figures(*deck_bench.run(work, "follower_step", text), NAMES)
    except (OSError, ValueError, BenchError) as error:
        print(f"follower_step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
