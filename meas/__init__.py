"""Measurements for the npath_rx testbenches."""


class MeasError(Exception):
    """A record that cannot give a figure."""
