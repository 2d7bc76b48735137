# ============================================================================
# errors.py : errors that end a command with a message
# ============================================================================


class CrosspointError(Exception):
    """An input or kit problem that stops a command with a clear message."""
