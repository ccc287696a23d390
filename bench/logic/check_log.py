# ==============================================================================
# check_log.py  figures of a logic simulation log
# ==============================================================================
import re
import sys

FIGURE = re.compile(r"^(\w+) = (.*)$")


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = value

    counts = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} is missing")
        if not re.fullmatch(r"\d+", found[name]):
            raise ValueError(f"{name} is not a count: {found[name]!r}")
        counts[name] = int(found[name])
    return counts


def main(argv):
    if len(argv) < 3:
        print("usage: check_log.py LOG NAME...", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as log:
            figures(log.read(), argv[2:])
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"check_log: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
