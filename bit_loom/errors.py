class BitLoomError(Exception):
    """Base of every error that the command reports as one line."""
