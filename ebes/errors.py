class EbesError(Exception):
    """A failure that the command reports in one line and exits on."""
