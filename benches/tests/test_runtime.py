# ----------------------------------------------------------------------------
# test_runtime.py  Processor and wall time of a bench run
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import runtime  # noqa: E402

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end:\n    pass\n"


def test_child_time_counts():
    before = runtime.cpu_seconds()
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    spent = runtime.cpu_seconds() - before
    assert 0.5 < spent < 1.2


def test_report_lines(capsys):
    runtime.report()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cpu_min", "wall_min"]
    assert all(re.fullmatch(r"[a-z_]+ = \d+\.\d\d", line) for line in lines)
