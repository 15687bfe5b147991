"""Shared test helpers: run an ngspice deck on the kit."""
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_ngspice(deck: pathlib.Path, workdir: pathlib.Path, params: dict | None = None,
                temp: float | None = None) -> str:
    """Run a copy of the deck in workdir; returns the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not SPICEINIT.is_file():
        pytest.fail(f"the kit's ngspice start-up file is missing: {SPICEINIT}")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    text = deck.read_text()
    text = text.replace("$ROOT", str(ROOT))
    if params:
        head, rest = text.split("\n", 1)
        text = head + "\n" + "".join(f".param {k}={v}\n" for k, v in params.items()) + rest
    if temp is not None:
        head, rest = text.split("\n", 1)
        text = head + f"\n.temp {temp}\n" + rest
    run = workdir / deck.name
    run.write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", run.name], cwd=workdir, env=env,
                         capture_output=True, text=True, timeout=300)
    log = out.stdout + out.stderr
    if out.returncode != 0 or "Error" in log or "error:" in log.lower():
        pytest.fail(f"ngspice failed on {deck.name}:\n{log[-3000:]}")
    return log
