"""Copy the specification table of a sign-off run into the documents.

Usage: python3 -m naicap.report RUN_NAME [FILE ...]

The table between the results markers of each file is replaced by
build/signoff/naicap/spec/table.md, headed by the run's name.
"""

import re
import sys
from pathlib import Path

TABLE = Path("build/signoff/naicap/spec/table.md")
BEGIN = "<!-- results: written by python3 -m naicap.report from a sign-off run -->"
END = "<!-- end of results -->"


def render(run_name):
    if not TABLE.exists():
        raise SystemExit(f"missing {TABLE}: run signoff first")
    table = TABLE.read_text().strip()
    if not table.startswith("| Row |"):
        raise SystemExit(f"{TABLE} is not a specification table")
    return (f"{BEGIN}\nFrom {run_name}, with the OTA and the feedback arrays extracted "
            f"from their layouts (capacitance only) and the other cells on their schematics. "
            f"signoff calls a row met on the schematic while any cell of its bench is one.\n\n"
            f"{table}\n{END}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    block = render(argv[0])
    for name in argv[1:] or ["README.md"]:
        path = Path(name)
        text = path.read_text()
        pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
        if not pattern.search(text):
            raise SystemExit(f"{path} has no results markers")
        path.write_text(pattern.sub(lambda match: block, text))
        print(f"updated {path}")


if __name__ == "__main__":
    main()
