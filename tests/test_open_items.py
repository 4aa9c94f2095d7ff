# =============================================================================
# test_open_items.py   datasheet table of the open items
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import open_items  # noqa: E402

CASE = ROOT / "tests" / "cases" / "open_items" / "pending"


def test_rows_go_to_their_sections():
    sections = open_items.read_pending(CASE)
    assert sections["Rows missed"] == [("grifo:spec:pump_match", "missed: 135.4 mV in sample 7"),
                                       ("grifo:spec:lock_correction", "missed at tt")]
    assert sections["Parts of the specification not built yet"] == [("loop_full", "not yet recorded")]


def test_table_names_commit_and_every_row():
    text = open_items.rst_text(open_items.read_pending(CASE), "abc1234")
    assert "signoff/pending at commit abc1234" in text.splitlines()[0]
    assert text.count("   * - ") == 5
    assert text.index("pump_match") < text.index("lock_correction") < text.index("loop_full")


@pytest.mark.parametrize("body", ["grifo:spec:x   reason\n",
                                  "# Rows missed\nkey-without-reason\n",
                                  "# Something else\nkey   reason\n",
                                  "# Rows missed\n"])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "pending"
    path.write_text(body)
    with pytest.raises(open_items.PendingError):
        open_items.read_pending(path)


def test_missing_file_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "open.rst"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "open_items.py"), str(tmp_path / "none"),
                           "abc", str(output)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no open items file" in done.stderr
    assert not output.exists()
