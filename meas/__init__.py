"""Measurements for the npath_rx testbenches."""


class MeasError(Exception):
    """A record that cannot give a figure."""


def run_command(args):
    """Runs the chosen subcommand; a record that cannot give a figure exits with code 1."""
    import sys

    try:
        args.run(args)
    except MeasError as error:
        print(f"meas: {error}", file=sys.stderr)
        return 1
    return 0
