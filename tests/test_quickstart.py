import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import quickstart  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_missing_tool_is_named():
    present = {"ngspice": "/usr/bin/ngspice"}
    assert quickstart.missing_tools(("ngspice", "signoff"), present.get) == ["signoff"]
    assert quickstart.missing_tools(("signoff", "ngspice"), present.get) == ["signoff"]


def test_no_tool_missing():
    assert quickstart.missing_tools(("ngspice",), lambda tool: "/bin/" + tool) == []


def test_progress_lines_skip_unfinished_and_foreign_lines():
    lines = quickstart.progress_lines(os.path.join(CASES, "quick_log_partial.txt"))
    assert lines == ["cycle 1 of 22", "cycle 2 of 22"]


def test_progress_of_absent_log_is_empty():
    assert quickstart.progress_lines(os.path.join(CASES, "no_such_log.txt")) == []
