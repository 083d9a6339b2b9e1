"""Shared plumbing of the post scripts that signoff runs after a bench."""

import argparse
import math
import os
import sys
from pathlib import Path

from .wrdata import DataError


def input_path(argument, default_name):
    """The file given on the command line, or default_name in $SIGNOFF_DIR."""
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError(f"no input file given and SIGNOFF_DIR is not set (looking for {default_name})")
    return Path(folder) / default_name


def logic_level(given):
    """The given threshold, or half the corner's supply from $SIGNOFF_VDD."""
    if given is not None:
        return given
    if "SIGNOFF_VDD" not in os.environ:
        raise DataError("no --level given and SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"]) / 2


def format_figures(figures):
    """Lines 'name = number' for signoff, refusing any value that is not a finite number."""
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise DataError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {value:.6g}")
    return lines


def parser(prog, description, default_name):
    """An argument parser with the optional input file as its one positional argument."""
    result = argparse.ArgumentParser(prog=prog, description=description)
    result.add_argument("file", nargs="?", help=f"input table (default $SIGNOFF_DIR/{default_name})")
    return result


def run(prog, body):
    """Call body() for its figure lines and print them, or report a data error and return 1."""
    try:
        lines = body()
    except DataError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
