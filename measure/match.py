"""S11 figures of the match bench, computed in measure.sparams."""

import sys

from .sparams import main

if __name__ == "__main__":
    sys.exit(main())
