import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "test_model.py"


class Count:
    def __init__(self):
        self.failed = 0
        self.passed = 0

    def pytest_collectreport(self, report):
        if report.failed:
            self.failed += 1

    def pytest_runtest_logreport(self, report):
        if report.failed:
            self.failed += 1
        elif report.passed and report.when == "call":
            self.passed += 1


def main():
    count = Count()
    # pytest's report goes to pytest.log in the run folder (to stderr by hand): its tracebacks hold
    # "name = value" lines, which sign-off would read as figures from either stream. pytest writes
    # to file descriptor 1 itself, so the descriptor is moved, not sys.stdout.
    folder = os.environ.get("SIGNOFF_DIR")
    report = os.open(Path(folder) / "pytest.log", os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644) \
        if folder else os.dup(2)
    sys.stdout.flush()
    stdout = os.dup(1)
    os.dup2(report, 1)
    try:
        status = pytest.main(["-q", "-p", "no:cacheprovider", str(TESTS)], plugins=[count])
    finally:
        sys.stdout.flush()
        os.dup2(stdout, 1)
        os.close(stdout)
        os.close(report)
    if status not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED, pytest.ExitCode.INTERRUPTED) \
            or count.passed + count.failed == 0:
        sys.stderr.write("modeltests: FAILED: pytest ended with %s\n" % status)
        return 1
    print("failed = %d" % count.failed)
    print("passed = %d" % count.passed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
