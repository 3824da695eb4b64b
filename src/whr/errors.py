"""One exception type for every user-facing failure: the CLI prints it on one line and exits 2."""


class WhrError(Exception):
    """A clear, one-line error naming the file or object and the cause."""
