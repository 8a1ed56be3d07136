#!/usr/bin/env python3
# Own-test summary

import pathlib
import re
import sys

RESULT = re.compile(r"^(\d+) passed, (\d+) failed$")
LISTED = re.compile(r'"([A-Za-z0-9_]+): ([^"]+)"')


def listed_misses(pending_text):
    """Quoted 'part: case' labels of signoff/pending, by part."""
    misses = {}
    for line in pending_text.splitlines():
        for part, label in LISTED.findall(line):
            misses.setdefault(part, []).append(label.strip())
    return misses


def summarise(parts, folder, pending_text):
    """Passed, unlisted failures and listed misses over every part, with one line a part."""
    misses = listed_misses(pending_text)
    passed = failed = listed = 0
    lines = []
    for part in parts:
        result = (folder / f"{part}.result")
        match = RESULT.match(result.read_text().strip()) if result.is_file() else None
        if not match:
            lines.append(f"check: {part}: no result line, counted as one failure")
            failed += 1
            continue
        part_passed, part_failed = int(match.group(1)), int(match.group(2))
        log = folder / f"{part}.log"
        fails = [line[4:].strip() for line in log.read_text(errors="replace").splitlines()
                 if line.startswith("FAIL")] if log.is_file() else []
        labels = misses.get(part, [])
        known = [text for text in fails if any(text.startswith(label) for label in labels)]
        stale = [label for label in labels if not any(text.startswith(label) for text in fails)]

        # A listed case that passes again must leave the list
        for label in stale:
            lines.append(f"check: {part}: listed miss '{label}' no longer fails; remove it from signoff/pending")
        if len(fails) != part_failed and labels:
            lines.append(f"check: {part}: {part_failed} failures but {len(fails)} FAIL lines")
            known = []
        passed += part_passed
        listed += len(known)
        failed += part_failed - len(known) + len(stale)
        lines.append(f"check: {part}: {part_passed} passed, {part_failed - len(known)} failed"
                     + (f", {len(known)} listed misses" if known else ""))
    return passed, failed, listed, lines


def main(argv):
    if len(argv) < 3:
        print("usage: check_summary.py FOLDER PENDING PART...", file=sys.stderr)
        return 2
    folder, pending = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    if not pending.is_file():
        print(f"check: error: {pending} is missing", file=sys.stderr)
        return 2
    passed, failed, listed, lines = summarise(argv[2:], folder, pending.read_text())
    print("\n".join(lines))
    if listed:
        print(f"check: {listed} listed misses, each on signoff/pending")
    print(f"check: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
