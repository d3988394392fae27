"""Pelif measurement code."""

from .measure import *  # noqa: F401,F403
from .measure import __all__  # noqa: F401
