import tempfile
import unittest
from pathlib import Path


class Folder(unittest.TestCase):
    """A test case with its own empty folder."""

    def setUp(self):
        self._temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self._temporary.name)

    def tearDown(self):
        self._temporary.cleanup()
