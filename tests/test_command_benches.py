"""The command benches refuse to run outside signoff."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("module", ["scora.model_bench", "scora.terms_bench", "scora.trim_bench"])
def test_bench_as_a_module_outside_signoff(module):
    print(f"command bench: python3 -m {module} with no signoff variables")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "must run under signoff" in result.stdout
    assert " = " not in result.stdout
