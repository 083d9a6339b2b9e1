"""Phase margin of every loop gain in loop.txt."""

import sys

from .cli import format_figures, input_path, parser, run
from .loop import stability_figures
from .wrdata import read_table


def main(argv=None):
    arguments = parser("measure.stability", "Phase margin of each complex loop gain in loop.txt.", "loop.txt")
    options = arguments.parse_args(argv)

    def body():
        path = input_path(options.file, "loop.txt")
        _, frequency, vectors = read_table(path)
        return format_figures(stability_figures(frequency, vectors))

    return run("measure.stability", body)


if __name__ == "__main__":
    sys.exit(main())
