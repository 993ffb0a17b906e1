# ------------------------------------------------------------------
# conftest.py  shared fixtures of the calla tests
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def noise_raw(tmp_path_factory):
    """The raw file of tests/cases/noise_density.sp, simulated afresh.

    Raw files are simulation output and are not kept in the repository.
    """
    folder = tmp_path_factory.mktemp("noise_case")
    shutil.copy(CASES / "noise_density.sp", folder)
    subprocess.run(["ngspice", "-b", "noise_density.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder / "noise_density.raw"
