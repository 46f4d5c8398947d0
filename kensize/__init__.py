# ============================================================================
# __init__.py  kensize, sizing of capless LDO regulators
# ============================================================================

__version__ = "0.1.0"


class KensizeError(Exception):
    """An error that kensize reports to the user in one plain line."""

    status = 1
