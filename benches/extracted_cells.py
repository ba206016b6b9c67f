#!/usr/bin/env python3
"""Drawn cells of a deck bench, checked extracted"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    cells = sys.argv[1:]
    if not cells:
        raise measure.MeasureError("no cell named")
    path = os.environ.get("SIGNOFF_NETLIST") or os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")
    measure.require_extracted(path, cells)
    print(f"extracted: {' '.join(cells)}")


if __name__ == "__main__":
    measure.run_bench(main, "extracted_cells")
