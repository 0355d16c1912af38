#!/usr/bin/env python3
"""Measurement code tests."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Tally:
    def __init__(self):
        self.collected = 0
        self.passed = 0
        self.failed = 0

    def pytest_collectreport(self, report):
        if report.failed:
            self.failed += 1
            print(f"meas: cannot collect {report.nodeid or 'tests'}", flush=True)

    def pytest_collection_finish(self, session):
        self.collected = len(session.items)
        print(f"meas: collected {self.collected} tests", flush=True)

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.failed += 1
            print(f"meas: {report.nodeid} failed in {report.when}", flush=True)
        elif report.passed and report.when == "call":
            self.passed += 1


def main():
    # keep caches and bytecode out of the work tree
    sys.dont_write_bytecode = True
    try:
        import pytest
    except ImportError:
        print("meas: pytest is not installed", file=sys.stderr)
        return 2

    # run quietly and count through the hooks
    print(f"meas: running pytest on {ROOT / 'tests'}", flush=True)
    tally = Tally()
    code = pytest.main(
        [
            "-p", "no:cacheprovider",
            "-p", "no:terminal",
            "--continue-on-collection-errors",
            f"--rootdir={ROOT}",
            str(ROOT / "tests"),
        ],
        plugins=[tally],
    )

    # report
    if code not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED) or tally.collected == 0:
        print(f"meas: pytest did not run the tests (exit code {int(code)})", file=sys.stderr)
        return 1
    print(f"meas: {tally.passed} of {tally.collected} tests passed", flush=True)
    if tally.failed:
        print("meas: run python3 -m pytest tests for the details", flush=True)
    print(f"failed = {tally.failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
