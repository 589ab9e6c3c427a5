"""Tests of the front end's calibration benches (benches/offset_cal.py,
benches/frontend.py): the logic's search replayed, the reductions of both
decks' logs, the offsets through the latch, the draw and the decks' alter
lines, the eye; known answers tight enough to catch a factor of 2, a
swapped edge or sign, worst picks in both orders, garbled inputs raising.
Two tests run the decks' own control scripts in ngspice on small stand-in
circuits with a known answer. Three tests apply a deliberate slip to a
copy of offset_cal.py and check that the known-answer test catches it.
"""
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import common as cm
from benches import frontend as fe
from benches import mismatch as mm
from benches import offset_cal as oc
from benches.common import BenchError

ROOT = Path(__file__).resolve().parent.parent
SRC = ROOT / "benches" / "offset_cal.py"


# ------------------------------------------------------------- the logic's search
def _offsets(zero_code, lsb_mv=3.7):
    """off(k) rising through zero between codes (V)."""
    return (np.arange(64) - zero_code) * lsb_mv * 1e-3


@pytest.mark.parametrize("zero", [20.3, 31.6, 44.0001, 3.2, 60.8])
def test_expected_code_is_the_highest_code_below_zero(zero):
    code, failed = oc.expected_code(_offsets(zero))
    assert not failed
    assert code == int(np.floor(zero))          # not round(): the tie keeps code


def test_expected_code_sign_and_reach():
    # a falling table (swapped sign) never splits the right way
    assert oc.expected_code(_offsets(20.2))[0] == 20
    assert oc.expected_code(-_offsets(20.2))[1]
    # beyond the DAC's reach either way: a failure, not a code
    assert oc.expected_code(_offsets(70.0))[1]
    assert oc.expected_code(_offsets(-5.0))[1]


def test_expected_code_garbled_raises():
    t = _offsets(30.0)
    with pytest.raises(BenchError):
        oc.expected_code(t[:63])
    t[5] = np.nan
    with pytest.raises(BenchError):
        oc.expected_code(t)


def _replay(zero, decisions=1):
    """The eight measurements the logic makes on a noiseless table."""
    off = _offsets(zero)
    trials, ones, c = [], [], 0
    for m in range(6):
        t = c | (1 << (5 - m))
        trials.append(t)
        ones.append(decisions if off[t] > 0 else 0)
        if ones[-1] < decisions / 2:
            c = t
    for t in (c, min(c + 1, 63)):
        trials.append(t)
        ones.append(decisions if off[t] > 0 else 0)
    return trials, ones, c


@pytest.mark.parametrize("zero", [20.3, 44.5, 0.4])
def test_check_search_accepts_the_logic(zero):
    trials, ones, c = _replay(zero)
    oc.check_search(trials, ones, c, False, 1)


def test_check_search_catches_wrong_steps():
    trials, ones, c = _replay(20.3)
    with pytest.raises(BenchError):                 # the bit kept on a one
        oc.check_search(trials[:1] + [trials[1] ^ 1] + trials[2:], ones, c, False, 1)
    with pytest.raises(BenchError):                 # another code chosen
        oc.check_search(trials, ones, c + 1, False, 1)
    with pytest.raises(BenchError):                 # a split reported as failed
        oc.check_search(trials, ones, c, True, 1)
    with pytest.raises(BenchError):
        oc.check_search(trials[:7], ones[:7], c, False, 1)


def test_check_search_nearer_count_picks_code_plus_one():
    # with several decisions a measurement, the count nearer half wins:
    # code gives 1 of 4 ones (1 from half), code + 1 gives 3 (1 from half):
    # a tie keeps code; 2 of 4 at code + 1 (0 from half) picks code + 1
    trials, ones, c = _replay(20.3, decisions=4)
    ones[6], ones[7] = 1, 3
    oc.check_search(trials, ones, c, False, 4)
    ones[7] = 2
    oc.check_search(trials, ones, c + 1, False, 4)
    with pytest.raises(BenchError):
        oc.check_search(trials, ones, c, False, 4)


# ------------------------------------------------------------- offsets through the latch
def _null(lsb_v=3.7e-3, off_seed_v=-0.045):
    # la null = -(offset without the latch): falls with the code
    return -(off_seed_v + lsb_v * (np.arange(64) - 31.5))


def offsets_known_answer(mod):
    """The known answer of offsets_v (used on the product and on a slip)."""
    null = _null()
    thr = 0.0013                       # the latch splits 1.3 mV above the null at 44 ...
    off = mod.offsets_v(null, 44, float(null[44]) + thr)
    assert off[44] == pytest.approx(-(null[44] + thr), abs=1e-12)
    assert np.all(np.diff(off) > 0)                        # rises with the code
    assert off[63] - off[0] == pytest.approx(63 * 3.7e-3)  # not twice, not negative
    assert off[0] == pytest.approx(-0.045 - 31.5 * 3.7e-3 - thr)


def test_offsets_v_known_answer():
    offsets_known_answer(oc)


def test_offsets_v_garbled_raises():
    with pytest.raises(BenchError):
        oc.offsets_v(_null()[:63], 40, 0.0)
    with pytest.raises(BenchError):
        oc.offsets_v(_null(), 64, 0.0)
    with pytest.raises(BenchError):
        oc.offsets_v(_null(), 40, float("nan"))
    bad = _null()
    bad[3] = np.inf
    with pytest.raises(BenchError):
        oc.offsets_v(bad, 40, 0.0)


# ------------------------------------------------------------- log reductions
def _latch_log(code=44, thr=1.327e-3, thw=2.9e-5, tfail=0, fail=0, trials=None, ones=None):
    trials = trials or [32, 48, 40, 44, 46, 45, 44, 45]
    ones = ones or [0, 1, 0, 0, 1, 1, 0, 1]
    rows = "\n".join(f"{i}\t{i * 1e-14:.6e}\t{t:.6e}\t{o:.6e}\t"
                     for i, (t, o) in enumerate(zip(trials, ones)))
    return (f"OFFCAL_SEARCH chosen {code} fail {fail} meta 0\n"
            "Index   time            sr_trial        sr_ones\n"
            f"{'-' * 40}\n{rows}\n"
            f"OFFCAL_THRESHOLD index 0 code {code} fail 0 meta 0\n"
            f"thr_t0 = {thr:.12e}\nthw_t0 = {thw:.12e}\n"
            f"OFFCAL_TIME fail {tfail}\nTotal analysis time (seconds) = 51.2\n")


def test_reduce_latch_log_known_answer():
    r = oc.reduce_latch_log(_latch_log(), oc.Plan())
    assert r.code == 44 and not r.search_failed
    assert r.thresholds == {44: pytest.approx(1.327e-3)}
    assert r.ngspice_cpu_s == pytest.approx(51.2)


@pytest.mark.parametrize("bad", [
    lambda s: s.replace("OFFCAL_TIME fail 0", "OFFCAL_TIME fail 3"),      # a stop missed
    lambda s: s.replace("OFFCAL_TIME fail 0\n", ""),                      # no time line
    lambda s: s.replace("chosen 44", "chosen 45"),                        # not the logic's code
    lambda s: s.replace("index 0 code 44 fail 0", "index 0 code 44 fail 1"),  # no bracket
    lambda s: s.replace("code 44 fail 0 meta 0\nthr", "code 43 fail 0 meta 0\nthr"),
    lambda s: s.replace("thw_t0 = 2.900000000000e-05", "thw_t0 = 2.9e-03"),  # bracket too wide
    lambda s: s.replace("thr_t0 = 1.327000000000e-03", "thr_t0 = abc"),   # garbled number
    lambda s: re.sub(r"^7\t.*$", "", s, flags=re.M),                      # a row missing
])
def test_reduce_latch_log_garbled_raises(bad):
    with pytest.raises(BenchError):
        oc.reduce_latch_log(bad(_latch_log()), oc.Plan())


def _table_log(null=None, emf=None, newton=0, miss=0, gain=9.43, ratio=0.5):
    null = _null() if null is None else null
    emf = 2 * null if emf is None else emf
    rows = "\n".join(f"{i}\t{n:.12e}\t{e:.12e}\t" for i, (n, e) in enumerate(zip(null, emf)))
    return (f"OFFCAL_TABLE newton {newton} miss {miss}\ntb_gain = {gain:.12e}\n"
            f"tb_ratio = {ratio:.12e}\nIndex   tb_null         tb_emf\n{'-' * 40}\n{rows}\n")


def test_reduce_table_log_known_answer():
    null, emf, newton = oc.reduce_table_log(_table_log(newton=2))
    assert null == pytest.approx(_null())
    assert emf == pytest.approx(2 * _null())
    assert newton == 2


@pytest.mark.parametrize("kw", [dict(miss=1), dict(gain=0.5), dict(ratio=1.5),
                                dict(null=np.r_[_null()[:10], _null()[9], _null()[11:]])])
def test_reduce_table_log_failures_raise(kw):
    with pytest.raises(BenchError):
        oc.reduce_table_log(_table_log(**kw))


def test_reduce_table_log_garbled_raises():
    log = _table_log()
    with pytest.raises(BenchError):
        oc.reduce_table_log(log.replace("OFFCAL_TABLE newton 0 miss 0\n", ""))
    with pytest.raises(BenchError):
        oc.reduce_table_log(re.sub(r"^40\t.*$", "40\tnan-ish\t0.1\t", log, flags=re.M))
    with pytest.raises(BenchError):
        oc.reduce_table_log(log.replace("tb_gain", "tb_gone"))


def test_pause_lines_alone_are_allowed():
    lines = ("1 : condition met: stop  when time = 2e-10\ndoAnalyses: pause requested\n\n"
             "tran simulation interrupted\nError: something else\n").splitlines()
    assert oc.is_pause_line(lines, 1)
    assert not any(oc.is_pause_line(lines, k) for k in (0, 2, 3, 4))
    # a doAnalyses line that is not followed by the interruption is an error
    assert not oc.is_pause_line(["doAnalyses: bad", "Error: x"], 0)
    assert not oc.is_pause_line(["doAnalyses: bad"], 0)


def test_run_ngspice_allows_only_the_lines_it_is_told(tmp_path, monkeypatch):
    """run_ngspice_cpu with a stand-in ngspice: the pause report passes only
    with the rule, another error line never; the run's CPU comes back."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nprintf 'doAnalyses: pause requested\\n\\n"
                                  "tran simulation interrupted\\nUSLOCK_DONE\\n'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path / "slots"))
    with pytest.raises(BenchError, match="doAnalyses"):
        cm.run_ngspice("* x\n", tmp_path / "r", "a")
    log, cpu = cm.run_ngspice_cpu("* x\n", tmp_path / "r", "b", allowed=oc.is_pause_line)
    assert "USLOCK_DONE" in log and 0 <= cpu < 5
    (fake / "ngspice").write_text("#!/bin/sh\nprintf 'Error: unknown subckt\\nUSLOCK_DONE\\n'\n")
    with pytest.raises(BenchError, match="unknown subckt"):
        cm.run_ngspice("* x\n", tmp_path / "r", "c", allowed=oc.is_pause_line)
    (fake / "ngspice").write_text("#!/bin/sh\necho half\n")
    with pytest.raises(BenchError, match="USLOCK_DONE"):
        cm.run_ngspice("* x\n", tmp_path / "r", "d")


# ------------------------------------------------------------- draw and decks
def test_prefixes_cover_the_same_devices_as_the_lane():
    text = mm.netlist_text(cm.leaf_netlist_text(), ROOT / "circuits",
                           [n for n in cm.COMPOSITES if (ROOT / "circuits" / f"{n}.sp").exists()])
    lane = mm.group(mm.flatten("lane", text), within=oc.frontend_mismatch_prefixes())
    ours = oc.mismatch_groups()
    assert set(lane) == set(ours)
    assert all(sorted(lane[k]) == sorted(ours[k]) for k in ours)
    for must in ("xctle.nin_p", "xctle.ntail", "xctle.nsh_p", "xdac.nsk_t1_p", "xla.xs1.nin_p",
                 "xbias.ndio_c00", "xbias.ndio_c10", "xpd.xl1.ntrk_p", "xpd.xl2.nhld_n"):
        assert must in ours


def draw_known_answer(mod):
    c = cm.corner("tt")
    g = mod.mismatch_groups()
    d = mod.seed_draws(c, 3, g)
    assert set(d) == set(g)
    assert mm.drawn_sigma_v(d) == pytest.approx(c["vtsigma"], rel=1e-9)   # 12 mV, not 0 or 24
    assert d == mod.seed_draws(c, 3, g) and d != mod.seed_draws(c, 4, g)
    assert mod.seed_draws(c, None, g) is None


def test_seed_draws_known_answer():
    draw_known_answer(oc)


def decks_known_answer(mod):
    c = cm.corner("tt")
    sysc = cm.system()
    g = mod.mismatch_groups()
    d = mod.seed_draws(c, 5, g)
    latch = mod.latch_deck(c, sysc, mod.Plan(), d, g)
    table = mod.table_deck(c, sysc, d, g)
    for deck, held in ((latch, g), (table, mod._held(g, mod.TABLE_PREFIXES))):
        alters = dict(re.findall(r"^alter n\.(\S+) delvtrand=(\S+)$", deck, re.M))
        back = set(re.findall(r"^print @n\.(\S+)\[delvtrand\]$", deck, re.M))
        for name, insts in held.items():
            for inst in insts:
                assert float(alters[inst]) == pytest.approx(d[name], rel=1e-5)
                assert inst in back
        assert "tran" in deck if deck is latch else "dc vset" in deck


def test_decks_carry_every_alter_and_read_back():
    decks_known_answer(oc)


def test_decks_refuse_a_netlist_without_their_cells(tmp_path, monkeypatch):
    text = cm.leaf_netlist_text()
    cut = re.sub(r"(?is)^\.subckt phbuf .*?^\.ends[^\n]*\n", "", text, flags=re.M)
    bad = tmp_path / "leaves.sp"
    bad.write_text(cut)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bad))
    with pytest.raises(BenchError):
        oc.latch_deck(cm.corner("tt"), cm.system(), oc.Plan(), None, {})


def test_plan_checks():
    with pytest.raises(BenchError):
        oc.Plan(search=False, thresholds=((None, None),)).check()
    with pytest.raises(BenchError):
        oc.Plan(search=False, thresholds=((64, 0.0),)).check()
    with pytest.raises(BenchError):
        oc.Plan(search=False, thresholds=((3, None),)).check()
    with pytest.raises(BenchError):
        oc.Plan(decisions=0).check()
    oc.Plan(search=False, thresholds=((32, 0.01),)).check()


def test_term_default_is_the_config_pad_capacitance():
    with open(ROOT / "config" / "system.toml", "rb") as fh:
        cpad = tomllib.load(fh)["channel"]["c_pad_f"]
    m = re.search(r"^\.subckt term .*\bcpad=(\S+)", (ROOT / "circuits" / "term.sp").read_text(),
                  re.M)
    assert m, "term has no cpad parameter"
    val = float(m.group(1).lower().replace("f", "e-15"))
    assert val == pytest.approx(cpad)
    deck = oc.latch_deck(cm.corner("tt"), cm.system(), oc.Plan(), None, {})
    assert f"term cpad={cpad:g}" in deck


# ------------------------------------------------------------- slips in a copy
def _mutant(tmp_path, old: str, new: str, what: str):
    """A copy of offset_cal.py with OLD replaced by NEW, imported."""
    src = SRC.read_text()
    assert src.count(old) == 1, f"the slip's text is not in offset_cal.py once: {old!r}"
    body = (f"# deliberate test bug: {what} (tests/test_frontend.py applies it to a copy)\n"
            + src.replace(old, new))
    p = tmp_path / "offset_cal_slip.py"
    p.write_text(body)
    spec = importlib.util.spec_from_file_location("offset_cal_slip", p)
    mod = importlib.util.module_from_spec(spec)
    sys.modules["offset_cal_slip"] = mod
    spec.loader.exec_module(mod)
    return mod


def test_slip_offset_sign_flipped_is_caught(tmp_path):
    mod = _mutant(tmp_path, "return -(null + (float(thr_v) - null[int(thr_code)]))",
                  "return (null + (float(thr_v) - null[int(thr_code)]))",
                  "the offset's sign flipped in the reduction")
    with pytest.raises(AssertionError):
        offsets_known_answer(mod)


def test_slip_sigma_zero_is_caught(tmp_path):
    mod = _mutant(tmp_path, 'return draw(seed, c["vtsigma"], groups)',
                  'return draw(seed, 0.0 * c["vtsigma"], groups)',
                  "the mismatch sigma set to 0")
    with pytest.raises((AssertionError, mm.MismatchError)):
        draw_known_answer(mod)


def test_slip_alter_lines_dropped_is_caught(tmp_path):
    mod = _mutant(tmp_path, 'alters = mm.alter_lines(draws, groups) if draws else ""',
                  'alters = ""', "the alter lines dropped from the latch deck")
    with pytest.raises((AssertionError, KeyError)):
        decks_known_answer(mod)


# ------------------------------------------------------------- control scripts in ngspice
def _ngspice(deck: str, folder: Path, name: str) -> str:
    if subprocess.run(["which", "ngspice"], capture_output=True).returncode:
        pytest.fail("ngspice is not installed: the control-script tests cannot run")
    return oc.run_deck(deck, folder, name)


MOCK_HEAD = """* stand-in for the control scripts' test: pads from the servo EMF, a code
* voltage from the bits, a 'latch' and an 'la' deciding on a known offset
.param vdd=0.7
Vset vset 0 0
Vcalb calb 0 {cal0}
{bits}Bcode code 0 V = 32*v(os5b) + 16*v(os4b) + 8*v(os3b) + 4*v(os2b) + 2*v(os1b) + v(os0b)
Bpad_p pad_p 0 V = 0.55 + 0.25*v(vset)
Bpad_n pad_n 0 V = 0.55 - 0.25*v(vset)
* off(code) = (code - ZERO) * LSB; the pads add while cal = 0
Boff x 0 V = (v(code) - {zero})*{lsb} + (1 - v(calb))*(v(pad_p) - v(pad_n))
Rx x 0 1e6
.subckt mockpd x
Bq l1_p 0 V = 0.5 + 0.15*tanh(v(x)/1e-6)
Bqn l1_n 0 V = 0.5 - 0.15*tanh(v(x)/1e-6)
Rq l1_p l1_n 1e6
.ends mockpd
xpd x mockpd
* la: gain 9 around the null, limiting at +-0.35 V
Bla_p la_p 0 V = 0.5 + 0.175*tanh(9*v(x)/0.175)
Bla_n la_n 0 V = 0.5 - 0.175*tanh(9*v(x)/0.175)
"""


def _mock(zero, lsb, code0, cal0):
    bits = "".join(f"Vos{b}b os{b}b 0 {(code0 >> b) & 1}\n" for b in range(5, -1, -1))
    return MOCK_HEAD.format(cal0=cal0, bits=bits, zero=zero, lsb=lsb)


def test_latch_script_finds_the_logics_code_and_the_threshold(tmp_path):
    # off(k) = (k - 20.4) * 3.7 mV: the logic keeps code 20, where off = -1.48 mV;
    # the latch splits at pad = +1.48 mV there
    plan = oc.Plan(prbs_in_cal=False)
    script = oc.latch_script(cm.system(), plan, "", "")
    log = _ngspice(_mock(20.4, 3.7e-3, 32, 1) + script, tmp_path, "mock_latch")
    r = oc.reduce_latch_log(log, plan)
    assert r.code == 20 and not r.search_failed
    assert r.trials[:6] == [32, 16, 24, 20, 22, 21]
    assert r.thresholds[20] == pytest.approx(0.4 * 3.7e-3, abs=1e-4)   # sign: above zero; ~0.2 mV bracket


def test_latch_script_band_edges_of_a_latch_without_memory(tmp_path):
    # the stand-in latch has no hysteresis: both edges sit at the threshold
    plan = oc.Plan(prbs_in_cal=False, band=True)
    log = _ngspice(_mock(20.4, 3.7e-3, 32, 1) + oc.latch_script(cm.system(), plan, "", ""),
                   tmp_path, "mock_band")
    r = oc.reduce_latch_log(log, plan)
    dn, up = r.band
    assert dn == pytest.approx(0.4 * 3.7e-3, abs=3e-5) and up == pytest.approx(dn, abs=3e-5)
    with pytest.raises(BenchError):                                   # edges swapped
        oc.reduce_latch_log(log.replace("edg_up", "edg_tmp").replace("edg_dn", "edg_up")
                            .replace("edg_tmp", "edg_dn").replace(f"edg_dn = ", "edg_dn = 9"), plan)


def test_table_script_finds_known_nulls(tmp_path):
    # the la null at code k is -(k - 31.2) * 3.7 mV, with a 0.3 mV step error at 31 -> 32
    zero, lsb = 31.2, 3.7e-3
    deck = _mock(zero, lsb, 32, 0).replace(
        "Boff x 0 V = (v(code) - 31.2)*0.0037",
        "Boff x 0 V = (v(code) - 31.2)*0.0037 + (v(code) > 31.5 ? 0.0003 : 0)")
    deck += oc.table_script("", "")
    log = _ngspice(deck, tmp_path, "mock_table")
    null, emf, _ = oc.reduce_table_log(log)
    k = np.arange(64)
    want = -((k - zero) * lsb + 0.0003 * (k > 31.5))
    assert null == pytest.approx(want, abs=2e-6)
    assert emf == pytest.approx(2 * want, abs=4e-6)            # pad = EMF / 2 here
    assert np.diff(null)[31] == pytest.approx(-lsb - 0.0003, abs=3e-6)


# ------------------------------------------------------------- eye and isolation
def _nrz(bits, ui=125e-12, dt=1e-12, amp=0.2, delay=410e-12, t0=125e-12):
    t = np.arange(0.0, t0 + (len(bits) + 2) * ui, dt)
    k = np.floor((t - t0 - delay) / ui).astype(int)
    v = np.where((k >= 0) & (k < len(bits)), np.where(np.asarray(bits)[np.clip(k, 0, len(bits) - 1)]
                                                      == 1, amp, -amp), -amp)
    return t, v


def test_eye_known_answer_and_polarity():
    bits = fe.prbs7(200, 0x7F)
    t, v = _nrz(bits)
    h, w, d = fe.eye_known_bits(t, v, bits, 125e-12, 125e-12, 40)
    assert h == pytest.approx(0.4, rel=1e-6)          # the full 2 x 0.2 V, not 0.2
    assert w > 0.95
    hi, wi, _ = fe.eye_known_bits(t, -v, bits, 125e-12, 125e-12, 40)
    assert hi < 0 and wi == 0.0                       # inverted data reads closed


def test_eye_garbled_raises():
    bits = fe.prbs7(100, 0x7F)
    t, v = _nrz(bits)
    with pytest.raises(BenchError):
        fe.eye_known_bits(t, v[:-1], bits, 125e-12, 125e-12, 40)
    v2 = v.copy()
    v2[50] = np.nan
    with pytest.raises(BenchError):
        fe.eye_known_bits(t, v2, bits, 125e-12, 125e-12, 40)
    with pytest.raises(BenchError):
        fe.eye_known_bits(t, v, np.full(100, 2), 125e-12, 125e-12, 40)


def test_iso_figures_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    g = 1e-6 * np.sin(2 * np.pi * 4e9 * t)
    la = 2e-3 + 3e-4 * np.sin(2 * np.pi * 4e9 * t)
    gpp, lpp = fe.iso_figures(t, g, la, 0.0)
    assert gpp == pytest.approx(2e-6, rel=1e-3) and lpp == pytest.approx(6e-4, rel=1e-3)
    with pytest.raises(BenchError):
        fe.iso_figures(t, g[:-1], la, 0.0)
    with pytest.raises(BenchError):
        fe.iso_figures(t, g, la, 2e-9)
