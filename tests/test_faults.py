"""The planted faults of the sign-off ([[fault]] entries, tests/faults/*.patch):
each patch says in its first lines that it is a deliberate test bug and
applies cleanly (patch -p1 --dry-run, no fuzz) to the project as it is now;
the circuit slip of the model's fault (lpf-ccm-unit.patch) changes only the
two values it names, as the model bench reads them
(benches/characterize.py lpf_values), and the ring's (vco-coupling-cap.patch)
only vco_cell's coupling capacitor, tenfold. The checks themselves are tested on
known answers and on a changed tree, a missing file and a patch without its
header, which must fail."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import characterize as ch
from benches.common import ROOT, BenchError

FAULTS = ROOT / "tests" / "faults"
WORDS = "deliberate test bug"
FIRST_LINES = 2          # the words must stand in the patch's first two lines
CCM_FAULT = FAULTS / "lpf-ccm-unit.patch"


def header_lines(text: str) -> list[str]:
    """The lines before the patch's first file header ('--- ' followed by
    '+++ '); raises ValueError when the text holds no unified diff."""
    lines = text.splitlines()
    for k in range(len(lines) - 1):
        if lines[k].startswith("--- ") and lines[k + 1].startswith("+++ "):
            return lines[:k]
    raise ValueError("no unified diff in the patch")


def says_deliberate(text: str, first: int = FIRST_LINES) -> bool:
    """True when the patch's first FIRST lines (wrapped lines joined) say
    that it is a deliberate test bug."""
    head = " ".join(header_lines(text)[:first])
    return WORDS in re.sub(r"\s+", " ", head).lower()


def touched_files(text: str) -> list[str]:
    """The files a -p1 patch changes (its '+++ b/PATH' lines)."""
    out = [ln[4:].split("\t")[0].strip() for ln in text.splitlines() if ln.startswith("+++ ")]
    if not out:
        raise ValueError("no '+++' file line in the patch")
    return [p[2:] if p.startswith("b/") else p for p in out]


def dry_run(patch: Path, root: Path) -> subprocess.CompletedProcess:
    """patch -p1 --dry-run in ROOT: no fuzz allowed, an already applied
    (reversed) patch refused, no question asked."""
    return subprocess.run(["patch", "-p1", "--dry-run", "--forward", "--fuzz=0", "-d", str(root),
                           "-i", str(patch)], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=60)


def apply_to_copy(patch: Path, files: list[str], tmp: Path) -> Path:
    """Copy FILES of the project into TMP and apply PATCH there for real."""
    for f in files:
        (tmp / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp / f)
    r = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-d", str(tmp), "-i", str(patch)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    return tmp


PATCHES = sorted(FAULTS.glob("*.patch"))


def test_the_faults_are_there():
    assert CCM_FAULT in PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_each_fault_says_it_is_a_deliberate_test_bug(patch):
    assert says_deliberate(patch.read_text()), f"{patch.name}: first lines do not say '{WORDS}'"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_each_fault_applies_cleanly_to_the_tree_now(patch):
    r = dry_run(patch, ROOT)
    assert r.returncode == 0, f"{patch.name}: {r.stdout}{r.stderr}"
    assert "fuzz" not in r.stdout.lower() and "reversed" not in r.stdout.lower()


def test_header_check_known_answers():
    diff = "--- a/x.sp\n+++ b/x.sp\n@@ -1 +1 @@\n-a\n+b\n"
    assert says_deliberate("This is a deliberate test bug, for a fault.\n\n" + diff)
    assert says_deliberate("This is a deliberate\ntest bug, wrapped.\n" + diff)
    assert not says_deliberate("A fault.\nMore.\nThis is a deliberate test bug.\n" + diff)
    assert not says_deliberate(diff)                     # no header at all
    assert not says_deliberate("This is a deliberate fix.\n" + diff)
    with pytest.raises(ValueError):                      # no diff in it
        says_deliberate("This is a deliberate test bug.\n")
    assert touched_files("x\n" + diff) == ["x.sp"]
    with pytest.raises(ValueError):
        touched_files("no diff\n")


def test_dry_run_refuses_a_changed_tree_and_a_missing_file(tmp_path):
    (tmp_path / "circuits").mkdir()
    text = (ROOT / "circuits" / "lpf.sp").read_text()
    changed = text.replace("Ccm_n vc_n vss {25f*cscale}", "Ccm_n vc_n vss {30f*cscale}")
    assert changed != text
    (tmp_path / "circuits" / "lpf.sp").write_text(changed)
    assert dry_run(CCM_FAULT, tmp_path).returncode != 0
    (tmp_path / "circuits" / "lpf.sp").unlink()
    assert dry_run(CCM_FAULT, tmp_path).returncode != 0
    (tmp_path / "circuits" / "lpf.sp").write_text(text)  # the tree as it is: applies
    assert dry_run(CCM_FAULT, tmp_path).returncode == 0


def test_dry_run_refuses_an_applied_patch(tmp_path):
    apply_to_copy(CCM_FAULT, ["circuits/lpf.sp"], tmp_path)
    assert dry_run(CCM_FAULT, tmp_path).returncode != 0


def test_ccm_fault_changes_only_the_pair_as_the_model_reads_it(tmp_path):
    text = CCM_FAULT.read_text()
    assert touched_files(text) == ["circuits/lpf.sp"]
    before = ch.lpf_values((ROOT / "circuits" / "lpf.sp").read_text())
    after = ch.lpf_values(apply_to_copy(CCM_FAULT, ["circuits/lpf.sp"], tmp_path)
                          .joinpath("circuits", "lpf.sp").read_text())
    assert set(before) == set(after)
    moved = {k for k in before if before[k] != after[k]}
    assert moved == {"ccm_p", "ccm_n"}
    for k in moved:
        assert before[k] == (pytest.approx(25e-15), "cscale")
        assert after[k] == (pytest.approx(25e-12), "cscale")   # a factor of 1000, same scale
    # across the filter: C2 and the pair in series, 62.5 fF before, 12.55 pF after (> Cz)
    def across(v):
        cp, cn = v["ccm_p"][0], v["ccm_n"][0]
        return v["c2"][0] + cp * cn / (cp + cn)
    assert across(before) == pytest.approx(62.5e-15)
    assert across(after) == pytest.approx(12.55e-12) and across(after) > after["cz"][0]


def test_lpf_reader_refuses_a_garbled_value():
    text = (ROOT / "circuits" / "lpf.sp").read_text().replace("{25f*cscale}", "{25f*cscal}", 1)
    with pytest.raises(BenchError):
        ch.lpf_values(text)


VCO_FAULT = FAULTS / "vco-coupling-cap.patch"


def vco_param(text: str, name: str) -> str:
    """The value of NAME on vco_cell's one .param line. Raises when the line
    or the name is missing."""
    m = re.search(r"^\.param\s+(.*)$", text, re.M)
    if not m:
        raise ValueError("vco_cell has no .param line")
    vals = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
    if name not in vals:
        raise ValueError(f"vco_cell's .param line sets no {name}")
    return vals[name]


def test_vco_fault_changes_only_the_coupling_cap_tenfold(tmp_path):
    text = VCO_FAULT.read_text()
    assert touched_files(text) == ["circuits/vco_cell.sp"]
    before = (ROOT / "circuits" / "vco_cell.sp").read_text()
    after = apply_to_copy(VCO_FAULT, ["circuits/vco_cell.sp"], tmp_path).joinpath(
        "circuits", "vco_cell.sp").read_text()
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert len(before.splitlines()) == len(after.splitlines()) and len(changed) == 1
    assert ch.spice_number(vco_param(before, "cc")) == pytest.approx(55e-15)
    assert ch.spice_number(vco_param(after, "cc")) == pytest.approx(5.5e-15)
    for name in ("r0", "nbase", "npair", "nvar", "rb", "nswp", "nswn", "rsw"):
        assert vco_param(before, name) == vco_param(after, name)


def test_vco_param_reader_refuses_a_missing_line_or_name():
    with pytest.raises(ValueError):
        vco_param("* no parameters here\n", "cc")
    with pytest.raises(ValueError):
        vco_param(".param r0=2.85k\n", "cc")
