import importlib.util
import json
import os
import subprocess
import sys
import unittest
from pathlib import Path

from workspace import Folder

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "logic" / "flow.py"

_spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

PATH_REPORT = """Startpoint: enable_sync[0]$_DFF_PN0_
Path Type: min
             0.2082   slack (MET)

"""

# Stands in for ORFS: answers the flow's queries, and finish and drc copy the reports beside it
FAKE_MAKEFILE = """FAKE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RESULTS_DIR = $(WORK_HOME)/results
LOG_DIR = $(WORK_HOME)/logs
REPORTS_DIR = $(WORK_HOME)/reports
OPENROAD_EXE = $(FAKE)/openroad
KLAYOUT_DRC_FILE = $(FAKE)/deck.lydrc
SLOW_LIB_FILES = $(FAKE)/slow.lib
FAST_LIB_FILES = $(FAKE)/fast.lib

print-%:
	$(info $*: $($*))
	@true

finish:
	@test -z "$$FAKE_FAIL"
	mkdir -p $(RESULTS_DIR) $(LOG_DIR) $(REPORTS_DIR)
	touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef $(LOG_DIR)/6_report.log
	cp $(FAKE)/5_2_route.json $(LOG_DIR)

drc:
	test ! -f $(FAKE)/6_drc.lyrdb || cp $(FAKE)/6_drc.lyrdb $(REPORTS_DIR)
"""


def timing_log(setup, hold):
    return f"Found 0 partially unannotated drivers.\n{PATH_REPORT}worst slack max {setup}\nworst slack min {hold}\n"


def drc_report(count):
    items = "".join(f"  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>\n"
                    for _ in range(count))
    return f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories/>\n <items>\n{items} </items>\n</report-database>\n'


# TIMING LOGS
class SlackTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.corner_slacks(timing_log("47.5529", "-0.0312"), "slow.log"), (47.5529, -0.0312))

    def test_worst_of_both_corners_in_either_order(self):
        corners = {"slow": (47.1686, 0.6947), "fast": (-1.25, 0.2082)}
        for order in (["slow", "fast"], ["fast", "slow"]):
            with self.subTest(order=order):
                setup, hold = flow.worst({corner: corners[corner] for corner in order})
                self.assertEqual(setup, (-1.25, "fast"))
                self.assertEqual(hold, (0.2082, "fast"))

    def test_negative_hold_at_slow(self):
        setup, hold = flow.worst({"slow": (3.0, -0.05), "fast": (5.0, 0.1)})
        self.assertEqual((setup, hold), ((3.0, "slow"), (-0.05, "slow")))

    def test_missing_slack_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no worst min slack"):
            flow.corner_slacks(PATH_REPORT + "worst slack max 47.5529\n", "slow.log")

    def test_garbled_slack_fails(self):
        for line in ("worst slack max 4x.55", "worst slack max INF", "worst slack max 1e+30", "worst slack max"):
            with self.subTest(line=line):
                with self.assertRaises(flow.FlowError):
                    flow.corner_slacks(f"{line}\nworst slack min 0.2\n", "slow.log")

    def test_repeated_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(timing_log("1.0", "0.2") + "worst slack min 0.3\n", "slow.log")

    def test_warning_or_error_fails(self):
        for line in ("Warning: clk has no clock source.", "[WARNING STA-1551] net not found", "Error: spef.tcl, 5 cannot read"):
            with self.subTest(line=line):
                with self.assertRaises(flow.FlowError):
                    flow.corner_slacks(line + "\n" + timing_log("1.0", "0.2"), "slow.log")

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst({})


# VIOLATION REPORTS
class ViolationTest(Folder):
    def test_router_and_antenna_add_up(self):
        path = self.folder / "5_2_route.json"
        path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
                                    "detailedroute__route__drc_errors__iter:0": 19}))
        self.assertEqual(flow.router_violations(path), 4)

    def test_router_metrics_missing_or_garbled_fail(self):
        path = self.folder / "5_2_route.json"
        with self.assertRaises(flow.FlowError):
            flow.router_violations(path)
        for text in ('{"detailedroute__route__drc_errors": 0}', '{"detailedroute__route__drc_errors": "0", '
                     '"detailedroute__antenna__violating__nets": 0}', '{"detailedroute__route__drc_errors": 0,'):
            with self.subTest(text=text):
                path.write_text(text)
                with self.assertRaises(flow.FlowError):
                    flow.router_violations(path)

    def test_drc_items_counted(self):
        for count in (0, 3):
            with self.subTest(count=count):
                path = self.folder / "6_drc.lyrdb"
                path.write_text(drc_report(count))
                self.assertEqual(flow.drc_items(path), count)

    def test_drc_report_missing_or_garbled_fails(self):
        path = self.folder / "6_drc.lyrdb"
        with self.assertRaises(flow.FlowError):
            flow.drc_items(path)
        for text in (drc_report(2)[:-30], "<report-database><categories/></report-database>"):
            with self.subTest(text=text[-40:]):
                path.write_text(text)
                with self.assertRaises(flow.FlowError):
                    flow.drc_items(path)


# WHOLE SCRIPT ON A STAND-IN FLOW
class ScriptTest(Folder):
    def setUp(self):
        super().setUp()
        self.fake = self.folder / "orfs"
        self.fake.mkdir()
        (self.fake / "Makefile").write_text(FAKE_MAKEFILE)
        (self.fake / "deck.lydrc").write_text("deep\nthreads(4)\n")
        openroad = self.fake / "openroad"
        openroad.write_text('#!/bin/sh\ncat "${FLOW_LIBERTY%.lib}.log"\n')
        openroad.chmod(0o755)
        for corner in ("slow", "fast"):
            (self.fake / f"{corner}.lib").write_text("library (fake) {}\n")
        (self.fake / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2,
                                                              "detailedroute__antenna__violating__nets": 1}))
        (self.fake / "6_drc.lyrdb").write_text(drc_report(3))

    def run_script(self, **extra):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        environment |= {"FLOW_HOME": str(self.fake), **extra}
        return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(self.folder / "run")], cwd=ROOT,
                              capture_output=True, text=True, env=environment)

    def test_figures_whichever_corner_is_worse(self):
        for slow, fast in ((("47.2", "0.69"), ("-0.4", "0.21")), (("-0.4", "0.21"), ("47.2", "0.69"))):
            with self.subTest(slow=slow):
                (self.fake / "slow.log").write_text(timing_log(*slow))
                (self.fake / "fast.log").write_text(timing_log(*fast))
                result = self.run_script()
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(result.stdout, "setup_slack_ns = -0.4000\nhold_slack_ns = 0.2100\ndrc_errors = 6\n")
                self.assertEqual((self.folder / "run" / "orfs" / "deck.lydrc").read_text(), "deep\nthreads(1)\n")

    def assert_fails(self, says, **extra):
        result = self.run_script(**extra)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(says, result.stderr)

    def test_missing_drc_report_fails(self):
        (self.fake / "slow.log").write_text(timing_log("47.2", "0.69"))
        (self.fake / "fast.log").write_text(timing_log("49.2", "0.21"))
        (self.fake / "6_drc.lyrdb").unlink()
        self.assert_fails("can't read the DRC report")

    def test_missing_timing_report_fails(self):
        (self.fake / "slow.log").write_text(timing_log("47.2", "0.69"))
        self.assert_fails("OpenSTA exited with 1 at corner fast")

    def test_garbled_timing_line_fails(self):
        (self.fake / "slow.log").write_text(timing_log("47.2", "0.69"))
        (self.fake / "fast.log").write_text(timing_log("49.2", "0.2l"))
        self.assert_fails("can't read 'worst slack min 0.2l'")

    def test_failed_flow_fails(self):
        self.assert_fails("the flow exited with", FAKE_FAIL="1")

    def test_no_flow_fails(self):
        self.assert_fails("holds no OpenROAD flow", FLOW_HOME=str(self.folder / "nowhere"))


if __name__ == "__main__":
    unittest.main()
