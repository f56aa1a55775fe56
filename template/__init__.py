"""Vuscel template: the single source of truth for site, rails, VDDL track and well rules."""
from .template import *  # noqa: F401,F403
