# ----------------------------------------------------------------------------
# tally.py    pass and fail counts of one test file
# ----------------------------------------------------------------------------
import sys

counts = {"passed": 0, "failed": 0}


def report(ok, text):
    counts["passed" if ok else "failed"] += 1
    print(("ok   " if ok else "FAIL ") + text)


def finish():
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    sys.exit(1 if counts["failed"] else 0)
