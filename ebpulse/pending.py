import argparse
import re
import sys
from pathlib import Path

# signoff's own accuracy items, the results of the project's accuracy checks, and a whole library
# left out, whose kit median then goes unjudged
ACCURACY_KEY = re.compile(
    r"^(?:[^:\s]+:(?:goals|reference)(?::|$)|ebpulse:(?:check-unseen|check-paths|library)(?::|$))"
)
KEY = re.compile(r"^[A-Za-z0-9_*.\-]+:[^\s]+$")


class PendingError(Exception):
    pass


def rows(text, source="signoff/pending"):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, _, reason = stripped.partition(" ")
        if not KEY.match(key):
            raise PendingError(f"{source}:{number}: {key!r} is not a key of the form NAME:CHECK[:ITEM]")
        if not reason.strip():
            raise PendingError(f"{source}:{number}: {key} gives no reason")
        found.append((key, reason.strip()))
    return found


def accuracy_rows(found):
    return [(key, reason) for key, reason in found if ACCURACY_KEY.match(key)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpulse.pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        found = rows(Path(arguments.path).read_text(), arguments.path)
    except (PendingError, OSError) as error:
        print(f"ebpulse.pending: {error}", file=sys.stderr)
        return 1
    accuracy = accuracy_rows(found)
    for key, _ in accuracy:
        print(f"ebpulse.pending: {key} is an accuracy check, which may never stand on the pending list", file=sys.stderr)
    return 1 if accuracy else 0


if __name__ == "__main__":
    sys.exit(main())
