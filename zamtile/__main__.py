# ----------------------------------------------------------------------
# __main__.py    python -m zamtile runs the command line
# ----------------------------------------------------------------------

import sys

from zamtile.cli import main

sys.exit(main())
