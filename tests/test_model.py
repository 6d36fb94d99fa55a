import os
import shutil
import subprocess

import numpy as np
import pytest

from kilonotch import measure, model
from kilonotch.loop import dbfs_to_fs, run_loop

F = model.SNDR_BIN / model.N_FFT
GAIN_60 = {f"ga{i}": 60.0 for i in range(5)}


@pytest.fixture(scope="module")
def sim():
    return model.build()


def _notch_pct(z):
    return (abs(np.angle(z[0])) / (np.pi / 2) - 1.0) * 100.0


def test_bits_equal_loop_equations(sim):
    # ideal parameters: from the first cycle out of reset the model's bits
    # and states are run_loop's on the same input
    n = model.CONVERT_AT + 8192
    a = dbfs_to_fs(-6.0)
    r = model.run(None, cycles=n, tones=[(a, model.SNDR_BIN)], states=True, sim=sim)
    assert np.all(r.ctl[:model.CONVERT_AT] & 4)                 # rst_int
    assert np.all(r.ctl[model.CONVERT_AT:] == 2)                # loop_en only
    bits, v1, v2 = run_loop(model.tone_input(n, a, model.SNDR_BIN)[model.CONVERT_AT:])
    np.testing.assert_array_equal(r.bits[model.CONVERT_AT:], bits)
    assert np.max(np.abs(r.v1[model.CONVERT_AT:] - v1)) < 1e-7
    assert np.max(np.abs(r.v2[model.CONVERT_AT:] - v2)) < 1e-7


def test_sndr_equals_loop_equations_at_peak(sim):
    w = slice(model.CONVERT_AT + model.SKIP, model.CONVERT_AT + model.SKIP + model.N_FFT)
    a = dbfs_to_fs(-1.0)
    r = model.run(None, cycles=w.stop, tones=[(a, model.SNDR_BIN)], sim=sim)
    bits, _, _ = run_loop(model.tone_input(w.stop, a, model.SNDR_BIN)[model.CONVERT_AT:])
    w0 = slice(model.SKIP, model.SKIP + model.N_FFT)
    assert measure.sndr_db(r.bits[w], F) == pytest.approx(measure.sndr_db(bits[w0], F), abs=0.1)


def test_ideal_notch_at_fs4(sim):
    ring, _ = model.ringdown(None, sim)
    assert ring["kick_cycle"] == model.KICK_AT
    assert abs(ring["notch_model_pct"]) < 1e-4
    assert ring["pole_radius"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("params, sign", [
    (GAIN_60, -1),                                   # finite gain pulls the notch low
    ({**GAIN_60, "cp2": 0.3, "es2": 0.01}, -1),      # parasitic and settling the same way
    ({"cd2": 17 / 8}, +1),                           # one Cd unit too many: about +4.3 %
])
def test_notch_follows_resonator_equations(sim, params, sign):
    ring, _ = model.ringdown(params, sim)
    z = model.model_poles(params)
    assert ring["notch_model_pct"] == pytest.approx(_notch_pct(z), abs=1e-6)
    assert ring["pole_radius"] == pytest.approx(abs(z[0]), abs=1e-6)
    assert np.sign(ring["notch_model_pct"]) == sign


def test_notch_at_60db_as_the_budget_says(sim):
    # the architecture: 60 dB of gain alone gives a radius of about 0.996
    ring, _ = model.ringdown(GAIN_60, sim)
    assert ring["pole_radius"] == pytest.approx(0.996, abs=0.001)
    assert -0.2 < ring["notch_model_pct"] < -0.1


def test_gain_table_against_swing(sim):
    # the ring stays under 0.4 V: gains beyond it do not act; a table that
    # falls inside it puts the notch between its ends' notches
    lo = {**GAIN_60, "ga3": 20.0, "ga4": 20.0}
    assert model.ringdown(lo, sim)[0]["notch_model_pct"] == pytest.approx(
        model.ringdown(GAIN_60, sim)[0]["notch_model_pct"], abs=1e-9)
    slope = {"ga0": 70.0, "ga1": 50.0, "ga2": 50.0, "ga3": 50.0, "ga4": 50.0}
    n = model.ringdown(slope, sim)[0]["notch_model_pct"]
    n70 = _notch_pct(model.model_poles({f"ga{i}": 70.0 for i in range(5)}))
    n50 = _notch_pct(model.model_poles({f"ga{i}": 50.0 for i in range(5)}))
    assert n50 < n < n70


def _kick_step(params, sim):
    r = model.run(params, cycles=model.KICK_AT + 4, mode="ringdown", states=True, sim=sim)
    k = int(np.flatnonzero(r.ctl & 1)[0])
    assert r.v1[k] == 0.0
    return r.v1[k + 1]


def test_slewing_residual_of_the_kick(sim):
    # the kick's step is -cb1 VREF = -0.125 V on v1: under vsl1 = 1 V it settles with
    # es alone; over vsl1 = 0.05 V the residual is es (vsl1/|d|) exp(|d|/vsl1 - 1)
    assert _kick_step({"es1": 0.01, "vsl1": 1.0}, sim) == pytest.approx(-0.125 * 0.99, abs=1e-9)
    slewed = 0.01 * (0.05 / 0.125) * np.exp(0.125 / 0.05 - 1.0)
    assert _kick_step({"es1": 0.01, "vsl1": 0.05}, sim) == pytest.approx(-0.125 * (1 - slewed), abs=1e-9)
    # A2's onset does not act on A1's step
    assert _kick_step({"es1": 0.01, "vsl1": 1.0, "vsl2": 0.05}, sim) == pytest.approx(-0.125 * 0.99, abs=1e-9)
    # a residual above 1 is held at 1: nothing is transferred
    assert _kick_step({"es1": 0.5, "vsl1": 0.01}, sim) == 0.0


def test_ota_offsets_charge_every_top_plate(sim):
    # opened loop, no input: the first update out of reset is the offsets'
    # charge alone, (ca1 + cb1 + cr1) os1 and (cx2 + cd2) os2
    r = model.run({"os1": 1e-3, "os2": -2e-3}, cycles=model.CONVERT_AT + 2, mode="ringdown",
                  states=True, sim=sim)
    first = model.CONVERT_AT
    assert r.v1[first] == 0.0 and r.v2[first] == 0.0
    assert r.v1[first + 1] == pytest.approx(1.5e-3, abs=1e-10)
    assert r.v2[first + 1] == pytest.approx(-8e-3, abs=1e-10)


def test_noise_generator_statistics(sim):
    # with every ratio zero each update adds only the noise: the states'
    # steps are the Gaussian samples
    p = dict(ca1=0, cb1=0, cr1=0, cx2=0, cd2=0, sn1=1e-3, sn2=2e-3, vclip=1e3, seed=5)
    r = model.run(p, cycles=20000, states=True, sim=sim)
    d1 = np.diff(r.v1[model.CONVERT_AT:])
    d2 = np.diff(r.v2[model.CONVERT_AT:])
    for d, s in ((d1, 1e-3), (d2, 2e-3)):
        assert np.std(d) == pytest.approx(s, rel=0.03)
        assert abs(np.mean(d)) < 4 * s / np.sqrt(d.size)
    assert abs(np.corrcoef(d1, d2)[0, 1]) < 0.03
    assert abs(np.corrcoef(d1[1:], d1[:-1])[0, 1]) < 0.03
    other = model.run({**p, "seed": 6}, cycles=200, states=True, sim=sim)
    assert not np.array_equal(other.v1, r.v1[:200])


def test_noise_same_in_icarus_and_verilator(sim, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    vvp = tmp_path / "top.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vvp), *model.SOURCES], check=True)
    args = ["+cycles=300", "+states=1", "+a1=0.5", "+sn1=1e-3", "+sn2=2e-3", "+seed=7"]
    subprocess.run([sim, f"+out={tmp_path / 'v.txt'}", *args], check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+out={tmp_path / 'i.txt'}", *args], check=True,
                   capture_output=True)
    v, i = (tmp_path / "v.txt").read_text(), (tmp_path / "i.txt").read_text()
    assert len(v.splitlines()) == 300
    assert v == i


def test_sndr_peak_near_architecture(sim):
    # the budget's ideal loop: 52.83 dB at -1 dBFS (another bin and record
    # start: single records scatter by about a dB)
    sweep, _ = model.sndr_sweep(None, sim)
    assert sweep["sndr_peak_db"] == pytest.approx(52.8, abs=1.5)
    assert -3.0 <= sweep["sndr_peak_level_dbfs"] <= 0.0
    assert 42.0 < sweep["sndr_m6_db"] < 47.0


def test_modes_through_reset_match_lone_runs(sim):
    ring, _ = model.ringdown(None, sim)
    m = model.mode_changes(None, sim)
    assert m["convert2_bits_equal_convert1"]
    assert m["notch_ringdown_pct"] == pytest.approx(ring["notch_model_pct"], abs=1e-9)
    assert m["radius_ringdown"] == pytest.approx(ring["pole_radius"], abs=1e-9)


def test_overload_recovers(sim):
    o, _ = model.overload(None, sim)
    assert o["recovered"]
    assert o["v2_peak_overload_v"] > o["v2_range_v"]             # the overload did leave the range
    assert o["tail_sndr_db"] == pytest.approx(o["clean_sndr_db"], abs=1.5)
    assert abs(o["tail_stf_err_db"]) < 0.1


def test_model_lints_clean():
    res = subprocess.run(["verilator", "--lint-only", "-Wall", os.path.join(model.ROOT, "model", "kn_model.sv")],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr


def test_bad_parameter_raises(sim):
    with pytest.raises(ValueError, match="unknown model parameter"):
        model.run({"cd3": 2.0}, cycles=10, sim=sim)


def test_spectrum_scale_and_plots(sim, tmp_path):
    from kilonotch import spectrum
    n = np.arange(model.N_FFT)
    f, db = spectrum.spectrum_dbfs(0.5 * np.cos(2 * np.pi * model.SNDR_BIN / model.N_FFT * n))
    assert f[model.SNDR_BIN] == pytest.approx(model.SNDR_BIN / model.N_FFT * measure.FS_HZ)
    assert db[model.SNDR_BIN] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    res = model.figures(None, tmp_path, sim)
    assert all(isinstance(v, float) for v in res.values())
    assert spectrum.main([str(tmp_path)]) == 0
    for name in ("spectrum.png", "sndr_level.png"):
        size = (tmp_path / name).stat().st_size
        assert 5e3 < size < 2e5
    assert res["sndr_peak_db"] > 50
    assert res["overload_recovered"] == 1.0
