"""The one error the phase-domain model raises."""


class ModelError(Exception):
    """A loop cannot be evaluated: a missing, garbled or unphysical parameter, or no solution."""
