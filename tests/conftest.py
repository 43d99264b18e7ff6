import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    result = subprocess.run(["make", "-s", "model", f"MODEL_BUILD={folder}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("ccii", "buffer"):
        assert (folder / f"{name}.osdi").is_file(), f"make model left no {name}.osdi"
    return folder
