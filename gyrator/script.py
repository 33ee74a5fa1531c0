# Script entry and figures

import sys


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def run_main(program, main, errors=()):
    """Exit with the status main returns, or with 1 after one line for an expected error."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"gyrator.{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
