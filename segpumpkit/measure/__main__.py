# ------------------------------------------------------------------------------
# __main__.py    python3 -m segpumpkit.measure runs the measure command
# ------------------------------------------------------------------------------

import sys

from .command import main

sys.exit(main())
