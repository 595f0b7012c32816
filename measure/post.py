import sys
from pathlib import Path


def dispatch(argv, figures, write_typical):
    """Print a run's figures, or with --table RUN TABLE write its typical table."""
    script = Path(argv[0]).name
    if len(argv) == 4 and argv[1] == "--table":
        write_typical(Path(argv[2]), Path(argv[3]))
    elif len(argv) == 1:
        figures()
    else:
        sys.exit(f"usage: {script} [--table RUN_FOLDER TABLE]")
