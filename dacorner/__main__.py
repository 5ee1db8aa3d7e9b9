# ----------------------------------------------------------------------------
# dacorner/__main__.py
# Entry point for python -m dacorner
# ----------------------------------------------------------------------------

import os
import sys

# One thread a process, set before numpy loads its BLAS, since the pool and
# signoff already run one process a core.
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

from dacorner.cli import main  # noqa: E402

sys.exit(main())
