"""The model bench's pieces (pohtap.model): lock_ns on synthetic traces, the decks' inputs, and the
analog model's step response against the loop gain it is given (needs openvaf and ngspice)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from pohtap import model

T = 400e-12


def trace(d_of_t, tstop=800e-9, n=8001):
    t = np.linspace(0.0, tstop, n)
    return t, d_of_t(t)


def test_lock_ns_settles():
    # D = T - 40 ps e^(-t / 20 ns): |D - T| = 4 ps at t = 20 ns ln 10
    t, d = trace(lambda t: T - 40e-12 * np.exp(-t / 20e-9))
    assert model.lock_ns(t, d, T) == pytest.approx(20 * np.log(10), abs=0.01)


def test_lock_ns_never_settles():
    t, d = trace(lambda t: T - 10e-12 + 0 * t)
    assert model.lock_ns(t, d, T) is None


def test_lock_ns_leaves_again_after_settling():
    # inside from 50 ns, out from 300 to 320 ns, inside after: the lock time is the last entry
    t, d = trace(lambda t: T + np.where((t > 300e-9) & (t < 320e-9), 6e-12,
                                        np.where(t < 50e-9, -8e-12, 1e-12)))
    assert model.lock_ns(t, d, T) == pytest.approx(320.0, abs=0.2)
    # leaving at the very end: no lock
    t, d = trace(lambda t: T + np.where(t > 790e-9, 5e-12, 0.0))
    assert model.lock_ns(t, d, T) is None


def test_lock_ns_inside_from_the_start():
    t, d = trace(lambda t: T + 0 * t)
    assert model.lock_ns(t, d, T) == pytest.approx(0.0)


@pytest.mark.parametrize("bad", ["short", "nan", "backwards", "lengths", "2d"])
def test_lock_ns_garbled_input_raises(bad):
    t, d = trace(lambda t: T + 0 * t)
    if bad == "short":
        t, d = t[:1000], d[:1000]                  # 100 ns: shorter than the row's 600 ns
    elif bad == "nan":
        d = d.copy()
        d[100] = np.nan
    elif bad == "backwards":
        t = t.copy()
        t[100] = t[99]
    elif bad == "lengths":
        d = d[:-1]
    else:
        d = np.c_[d, d]
    with pytest.raises(ValueError):
        model.lock_ns(t, d, T)


def synthetic_params(kd=560.0, icp=40e-6, tau_b=0.5e-9):
    """A model whose loop gain is known: D linear in vctrl (kd ps/V), a flat pump current."""
    v = np.arange(0.0, 0.701, 0.01)
    i = icp * np.ones_like(v)
    return dict(corner="test", fin=1 / T, tper=T, vdd=0.7, tau_b=tau_b, line_vm=0.35, line_vlo=0.15,
                line_vhi=0.6, line_coef={b: np.array([330.0 + 50 * b, -kd, 0, 0]) for b in range(8)},
                pump_v=v, pump_iup=i, pump_idn=i, kpd=1.0, kpdn=1.0, eknee=0.0, eoff=0.0, vfast=0.44,
                vslow=0.26, vifast=0.40, vislow=0.30, vtrip_lo=0.19, vtrip_hi=0.55, rsw=2e3,
                cloop=0.4e-12, tsoff=0.0, vcl=0.18, vch=0.56, dtc_coef=np.array([0.01, 1e-4, 0.0]),
                band=2)


def test_params_inc_names_every_parameter_of_the_deck():
    text = model.params_inc(synthetic_params())
    names = {w.split("=")[0] for ln in text.splitlines() if ln.startswith(".param")
             for w in ln.split("$")[0].split()[1:]}
    used = set()
    for ln in (model.MODEL / "analog.cir").read_text().splitlines():
        for part in ([] if ln.startswith("*") else ln.split("{")[1:]):
            used.add(part.split("}")[0])
    assert used - {"vdd"} <= names


def test_params_inc_passes_the_charge_law():
    p = synthetic_params()
    p.update(kpd=1.02, kpdn=1.31, eknee=1.75e-12, eoff=0.37e-12)
    text = model.params_inc(p)
    assert ".param kpd=1.02 kpdn=1.31 eknee=1.75 eoff=0.37 " in text
    card = (model.MODEL / "analog.cir").read_text()
    for name in ("kpd", "kpdn", "eknee", "eoff"):
        assert f"{name}={{{name}}}" in card


def test_estim_source_missing_pulse_and_step():
    src = model.estim_source(T, model.Stimulus(missing=[10e-9], steps=[(20e-9, 20.0)]))
    assert "-400" in src and "-20" in src
    assert model.estim_source(T, model.Stimulus()) == "Vestim estim 0 0\n"


def test_regs_txt_bits_msb_first():
    rows = model.regs_txt(model.Stimulus(regs=[(8e-9, 0x3, 0xA5)]), T).splitlines()
    assert rows[2].split()[1:] == ["1s", "1s", "0s", "1s", "0s", "0s", "1s", "0s", "1s",
                                   "0s", "0s", "1s", "1s"]
    assert rows[3].split()[1] == "0s"


class _Corner:
    def __init__(self, folder):
        self.folder, self.T, self.fin, self.name = Path(folder), T, 1 / T, "test"


needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                 reason="openvaf or ngspice missing")


@needs_tools
def test_step_response_follows_the_loop_gain(tmp_path):
    """r(n) peaks near g x 20 ps (the bias's pole takes a little) and decays with time constant
    about T/g; twice the gain gives about twice the peak (design review F6)."""
    c = _Corner(tmp_path)
    p = synthetic_params()
    g = p["kpd"] * 40e-6 * 560e-12 / 0.4e-12           # 0.056 a cycle
    r = model.run_step(p, c, folder=tmp_path / "g1")
    assert r.size == model.STEP_CYCLES
    peak = np.max(np.abs(r))
    assert 0.7 * g * 20e-12 < peak < 1.05 * g * 20e-12
    k = int(np.argmax(np.abs(r)))
    tail = r[k + 10:k + 40] / peak
    slope = np.polyfit(np.arange(tail.size), np.log(tail), 1)[0]
    assert -slope == pytest.approx(g, rel=0.25)
    p2 = synthetic_params(icp=80e-6)
    r2 = model.run_step(p2, c, folder=tmp_path / "g2")
    assert np.max(np.abs(r2)) / peak == pytest.approx(2.0, rel=0.2)


@needs_tools
def test_step_response_kick_and_tail_take_their_own_gains(tmp_path):
    """model/pump.va's two-slope law: the 20 ps kick is charged at the gain beyond the knee (kpd) plus
    the knee's extra, the tail (within the knee) decays at the near-lock gain kpdn."""
    c = _Corner(tmp_path)
    one = synthetic_params()
    r1 = model.run_step(one, c, folder=tmp_path / "one")
    two = synthetic_params()
    two.update(kpdn=1.6, eknee=2.0e-12)                  # kpd stays 1.0
    r2 = model.run_step(two, c, folder=tmp_path / "two")
    p1, p2 = np.max(np.abs(r1)), np.max(np.abs(r2))
    # the kick: h(-20 ps) = -(20 + 0.6 x 2) ps against -20 ps; the faster tail takes a little of
    # the peak while the bias's pole delays it
    assert 0.9 < p2 / p1 < 21.2 / 20

    def tail_slope(r):
        k = int(np.argmax(np.abs(r)))
        peak = np.max(np.abs(r))
        a = np.abs(r[k + 10:])
        keep = a > 0.05 * peak
        return -np.polyfit(np.arange(a.size)[keep], np.log(a[keep]), 1)[0]
    assert tail_slope(r2) / tail_slope(r1) == pytest.approx(1.6, rel=0.15)
