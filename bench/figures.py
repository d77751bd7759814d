"""Shared plumbing for the benches' figure scripts."""

import os
import sys
from pathlib import Path

from measure.waves import MeasureError, read_wrdata

FIN = 2.4e9
R_LOAD = 50.0


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def table(name):
    return read_wrdata(run_dir() / name)


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main(body):
    try:
        body()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
