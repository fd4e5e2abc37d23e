#!/usr/bin/env python3
"""Copy signoff's table of results into README.md, between the results markers."""
import sys
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def main(table_path, readme_path, run_label):
    table = Path(table_path).read_text().strip()
    if not table.startswith("|"):
        sys.exit(f"{table_path} holds no table")
    readme = Path(readme_path).read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit(f"{readme_path} has no results markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = f"{BEGIN}\n{run_label}\n\n{table}\n{END}"
    Path(readme_path).write_text(head + block + tail)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: readme_results.py TABLE.md README.md 'run label'")
    main(*sys.argv[1:])
