import subprocess

from conftest import ROOT


def simulate(bench, out, cells, config="signoff/meridian.toml", options=()):
    """One schematic run of a bench at tt on one core; the folder of that run."""
    for cell in cells:
        assert (ROOT / "build" / "spice" / f"{cell}.spice").exists(), f"build/spice/{cell}.spice is missing; run make build"
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--schematic", "--samples", "0", "-j", "1",
               "--out", str(out), *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folders = [log.parent for log in (out / "spec" / bench).glob("tt*/run.log")]
    assert folders, f"no run.log of {bench} at tt under {out}"
    return min(folders, key=lambda folder: len(folder.name))  # tt itself before tt at another supply
