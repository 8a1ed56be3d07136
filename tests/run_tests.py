#!/usr/bin/env python3
# Project test runner

import os
import sys
import unittest

# Run every test module named on the command line
here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
suite = unittest.TestSuite()
loader = unittest.defaultTestLoader
for name in sys.argv[1:]:
    suite.addTests(loader.loadTestsFromName(name))
result = unittest.TextTestRunner(verbosity=1, stream=sys.stdout).run(suite)

# Count an error as a failure, and an empty run as one failure
failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
passed = result.testsRun - failed - len(result.skipped)
if result.testsRun == 0:
    failed = 1
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
