import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Raw files written by ngspice from tests/cases/raw_cases.sp, once a session."""
    folder = tmp_path_factory.mktemp("raw_cases")
    shutil.copy(ROOT / "tests" / "cases" / "raw_cases.sp", folder)
    run = subprocess.run(["ngspice", "-b", "raw_cases.sp"], cwd=folder, text=True,
                         stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError("ngspice failed on raw_cases.sp\n" + run.stdout[-2000:])
    return folder
