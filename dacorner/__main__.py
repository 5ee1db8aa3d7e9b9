# ----------------------------------------------------------------------------
# dacorner/__main__.py
# Entry point for python -m dacorner
# ----------------------------------------------------------------------------

import sys

from dacorner.cli import main

sys.exit(main())
