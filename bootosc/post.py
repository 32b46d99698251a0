"""Shared parts of the bench post scripts"""

import os
import sys
from pathlib import Path

from .measure import MeasureError


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def run_folder():
    return Path(setting("DIR"))


def supply():
    return float(setting("VDD"))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Print the figures that measure() returns, or fail with its reason."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
