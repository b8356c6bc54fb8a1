"""Runs the Python unit tests (tests/test_*.py) and ends with a line 'N passed, N failed'."""
import pathlib
import sys
import unittest

here = pathlib.Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here))
res = unittest.TextTestRunner(verbosity=1).run(suite)
bad = len(res.failures) + len(res.errors)
print("python: %d passed, %d failed" % (res.testsRun - bad, bad))
sys.exit(0 if bad == 0 and res.testsRun > 0 else 1)
