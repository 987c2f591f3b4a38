class CheckError(Exception):
    """A layout check that cannot decide; its figures must not be trusted."""
