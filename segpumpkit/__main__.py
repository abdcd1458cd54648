# ------------------------------------------------------------------------------
# __main__.py    python3 -m segpumpkit runs the segpump command
# ------------------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
