# ----------------------------------------------------------------------------
# dacorner/__init__.py
# Standard-cell characteriser for IHP SG13G2
# ----------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DacornerError(Exception):
    """A fault in an input or a run that stops the build."""
