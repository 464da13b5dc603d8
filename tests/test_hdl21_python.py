import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CHOOSER = ROOT / "scripts" / "hdl21-python"

# The fake runs the chooser's own query against a made-up sys.version_info,
# so the test does not depend on how the chooser phrases the question.
FAKE_PYTHON = """#!{executable}
import collections
import os
import sys

Version = collections.namedtuple("Version", "major minor micro releaselevel serial")
version = Version({major}, {minor}, 4, "final", 0)

if sys.argv[1] == "-V":
    print("Python %d.%d.%d" % version[:3])
elif sys.argv[1] == "-c":
    sys.version_info = version
    exec(sys.argv[2])
elif sys.argv[1:3] == ["-m", "venv"]:
    venv = sys.argv[3]
    os.makedirs(os.path.join(venv, "bin"))
    with open(os.path.join(venv, "made-by"), "w") as made_by:
        made_by.write(os.path.basename(sys.argv[0]))
    pip = os.path.join(venv, "bin", "pip")
    with open(pip, "w") as script:
        script.write("#!/bin/sh\\n")
    os.chmod(pip, 0o755)
else:
    sys.exit(2)
"""

FAILING = '#!/bin/sh\necho "pyenv: $(basename "$0"): command not found" >&2\nexit 127\n'
GARBAGE = "#!/bin/sh\necho 'Python three'\n"


def write(path, text):
    path.write_text(text)
    path.chmod(0o755)


def fake_bin(tmp_path, interpreters):
    """interpreters maps a name to (major, minor), FAILING or GARBAGE."""
    folder = tmp_path / "bin"
    folder.mkdir(parents=True)
    for name, kind in interpreters.items():
        if isinstance(kind, tuple):
            text = FAKE_PYTHON.format(executable=sys.executable, major=kind[0], minor=kind[1])
        else:
            text = kind
        write(folder / name, text)
    return folder


def choose(tmp_path, interpreters, *preferred):
    folder = fake_bin(tmp_path, interpreters)
    return subprocess.run(
        ["/bin/sh", str(CHOOSER), *preferred],
        env={"PATH": str(folder)},
        capture_output=True,
        text=True,
        timeout=60,
    ), folder


def chosen(tmp_path, interpreters, *preferred):
    result, folder = choose(tmp_path, interpreters, *preferred)
    assert result.returncode == 0, result.stderr
    path = result.stdout.strip()
    assert os.path.dirname(path) == str(folder)
    return os.path.basename(path)


# CHOICE

def test_newer_default_gives_way_to_python312(tmp_path):
    interpreters = {"python3": (3, 13), "python3.12": (3, 12), "python3.11": (3, 11)}
    assert chosen(tmp_path, interpreters, "python3") == "python3.12"


def test_newer_default_gives_way_to_python311(tmp_path):
    interpreters = {"python3": (3, 13), "python3.11": (3, 11)}
    assert chosen(tmp_path, interpreters, "python3") == "python3.11"


@pytest.mark.parametrize("minor", [11, 12])
def test_usable_default_is_kept(tmp_path, minor):
    interpreters = {"python3": (3, minor), "python3.12": (3, 12), "python3.11": (3, 11)}
    assert chosen(tmp_path, interpreters, "python3") == "python3"


def test_default_given_as_path(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    write(folder / "python", FAKE_PYTHON.format(executable=sys.executable, major=3, minor=11))
    result, _ = choose(tmp_path, {"python3.12": (3, 12)}, str(folder / "python"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(folder / "python")


def test_order_after_the_default(tmp_path):
    interpreters = {"python3.11": (3, 11), "python3.12": (3, 12)}
    assert chosen(tmp_path, interpreters, "python3") == "python3.12"


def test_versions_just_outside_are_passed_over(tmp_path):
    interpreters = {
        "python3": (3, 10),
        "python3.12": (3, 13),
        "python3.11": (3, 11),
    }
    assert chosen(tmp_path, interpreters, "python3") == "python3.11"
    interpreters = {"python3": (3, 13), "python3.12": (4, 12), "python3.11": (2, 11)}
    result, _ = choose(tmp_path / "other", interpreters, "python3")
    assert result.returncode != 0


def test_failing_and_garbled_candidates_are_passed_over(tmp_path):
    interpreters = {
        "python3": FAILING,
        "python3.12": FAILING,
        "python3.11": GARBAGE,
        "python3.10": (3, 10),
    }
    result, _ = choose(tmp_path, interpreters, "python3")
    assert result.returncode != 0
    interpreters = {"python3": FAILING, "python3.12": GARBAGE, "python3.11": (3, 11)}
    assert chosen(tmp_path / "other", interpreters, "python3") == "python3.11"


def test_none_usable_fails_naming_the_range(tmp_path):
    interpreters = {
        "python3": (3, 13),
        "python3.12": FAILING,
        "python3.11": GARBAGE,
        "python3.10": (3, 10),
    }
    result, _ = choose(tmp_path, interpreters, "python3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Python 3.11 or 3.12" in result.stderr


def test_empty_path_fails(tmp_path):
    result, _ = choose(tmp_path, {}, "python3")
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr


# MAKEFILE RULE

def make_venv(tmp_path, interpreters, python="python3"):
    folder = fake_bin(tmp_path, interpreters)
    for tool in ("make", "rm", "touch"):
        os.symlink(shutil.which(tool), folder / tool)

    work = tmp_path / "work"
    (work / "scripts").mkdir(parents=True)
    for name in ("Makefile", "requirements-hdl21.txt", "scripts/hdl21-python"):
        shutil.copy2(ROOT / name, work / name)

    return subprocess.run(
        ["make", f"PYTHON={python}", ".venv-hdl21/.done"],
        cwd=work,
        env={"PATH": str(folder), "HOME": str(tmp_path)},
        capture_output=True,
        text=True,
        timeout=60,
    ), work / ".venv-hdl21"


def test_rule_builds_with_the_chosen_python(tmp_path):
    interpreters = {"python3": (3, 13), "python3.12": FAILING, "python3.11": (3, 11)}
    result, venv = make_venv(tmp_path, interpreters)
    assert result.returncode == 0, result.stderr
    assert (venv / "made-by").read_text() == "python3.11"
    assert (venv / ".done").exists()
    assert ".venv-hdl21: " in result.stdout
    assert "python3.11 (Python 3.11.4)" in result.stdout


def test_rule_stops_before_removing_the_venv(tmp_path):
    interpreters = {"python3": (3, 13), "python3.12": FAILING, "python3.11": GARBAGE}
    existing = tmp_path / "work" / ".venv-hdl21" / "keep"
    existing.parent.mkdir(parents=True)
    existing.write_text("")
    result, venv = make_venv(tmp_path, interpreters)
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr
    assert existing.exists()
    assert not (venv / ".done").exists()
