# ==============================================================================
# test_setup.py              Set-up steps of make on a fresh machine
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# A stand-in for apt-get that logs its calls, and refuses an install before the lists are read.
FAKE_APT = """#!/bin/sh
echo "$*" >> "{log}"
case "$1" in
  update)  [ "{update}" = pass ] || exit 100; touch "{lists}" ;;
  install) [ -e "{lists}" ] || {{ echo "E: Unable to locate package patch" >&2; exit 100; }} ;;
esac
"""


def make(*arguments, build):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"BUILD={build}", *arguments],
                          capture_output=True, text=True, timeout=120)


def fake_apt(tmp_path, update="pass"):
    log, lists = tmp_path / "apt.log", tmp_path / "lists"
    script = tmp_path / "apt-get"
    script.write_text(FAKE_APT.format(log=log, lists=lists, update=update))
    script.chmod(0o755)
    return script, log


# ------------------------------------------------------------------------------
# patch, from Debian's lists
# ------------------------------------------------------------------------------

def test_missing_patch_reads_the_lists_before_installing(tmp_path):
    apt, log = fake_apt(tmp_path)
    done = make("tools", "PATCH=absent-patch-tool", f"APT_GET={apt}", build=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert log.read_text().splitlines() == ["update", "install -y --no-install-recommends patch"]


def test_present_patch_installs_nothing(tmp_path):
    apt, log = fake_apt(tmp_path)
    done = make("tools", f"APT_GET={apt}", build=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert not log.exists()


def test_failed_update_stops_the_set_up(tmp_path):
    apt, log = fake_apt(tmp_path, update="fail")
    done = make("tools", "PATCH=absent-patch-tool", f"APT_GET={apt}", build=tmp_path / "build")
    assert done.returncode != 0
    assert log.read_text().splitlines() == ["update"]


# ------------------------------------------------------------------------------
# Python packages, before their first use
# ------------------------------------------------------------------------------

# A dry run of test would still run its recursive make lines, so its rule is read from make's database.

@pytest.mark.parametrize("target, install, first_use", [
    ("all",    "-m pip install",                   "bluprim.cli gallery"),
    ("pytest", "-e \".[test]\"",                   "-m pytest"),
])
def test_each_command_installs_its_packages_first(target, install, first_use, tmp_path):
    done = make("-n", target, build=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    text = done.stdout
    assert install in text and first_use in text, text
    assert text.index(install) < text.index(first_use)


def test_test_needs_patch_and_the_test_packages(tmp_path):
    build = tmp_path / "build"
    done = make("-p", "-n", "pending", build=build)
    rules = {line.split(":")[0]: line.split(":", 1)[1].split() for line in done.stdout.splitlines()
             if ":" in line and not line.startswith(("#", "\t")) and "=" not in line}
    assert {"all", "tools", f"{build}/test-package.stamp"} <= set(rules["test"])
    assert f"{build}/package.stamp" in rules[f"{build}/gallery.stamp"]
