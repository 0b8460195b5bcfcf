"""`ipmarg mc` on the bitcell: the CI short form (--runs 40 --seed 11), reproducibility, the mismatch self-test and
its planted faults, and the bench's own guards (explicit draws = kit draws, one set of draws per sample, DRV)."""
import math

import numpy as np
import pandas as pd
import pytest

from conftest import ROOT, ipmarg
from ipmarg import spec as specmod, spice
from ipmarg.cells import bit6t
from ipmarg.characterize import CellView
from ipmarg.errors import IpmargError, SimulationError
from ipmarg.mc import bench, cluster, selftest, tasks
from ipmarg.mc.variables import Space

SHORT = ("--runs", "40", "--seed", "11")
FIGS = ("hold_snm", "read_snm", "wl_write_margin", "iread", "drv")


@pytest.fixture(scope="module")
def short_form(tmp_path_factory):
    out = tmp_path_factory.mktemp("mc")
    r = ipmarg("mc", *SHORT, "--out", out, "--jobs", "2", check=True)
    return out, r


@pytest.fixture(scope="module")
def cell():
    p = bit6t.default_params()
    return p, CellView.schematic(p), Space.of(p)


def _results(out):
    return pd.read_csv(out / "mc" / "results.csv")


def test_short_form_prints_the_table_and_writes_plots(short_form):
    out, r = short_form
    for f in FIGS:
        line = next(l for l in r.stdout.splitlines() if l.startswith(f))
        assert len(line.split()) == 13, line            # figure st n mu sigma unit limit eta Pf fails W lambda yield
    assert "eta for 99 % yield: 6.116" in r.stdout
    assert "self-test PD" in r.stderr and "ok" in r.stderr
    for name in ("hist_tt_27C_0p9V.png", "qq_tt_27C_0p9V.png"):
        assert (out / "mc" / "plots" / name).stat().st_size > 10_000
    df = _results(out)
    for f in FIGS[:-1]:
        for kind in ("mean", "sigma"):
            got = df[df.figure.str.startswith(f"mc_{f}_{kind}_")]
            assert len(got) == 2 and (got.value > 0).all(), (f, kind)
        assert len(df[df.figure == f"mc_{f}_yield"]) == 1
    # mismatch is on: sigmas of the right order for these device areas (hand analysis: tens of mV, ~2 uA)
    sig = df[df.figure == "mc_read_snm_sigma_mv"].value
    assert sig.between(5, 40).all()


def test_drv_mean_plus_3_sigma_is_held_against_the_spec(short_form):
    out, _ = short_form
    df = _results(out)
    row = df[df.figure == "drv_mean3sigma_mv"].iloc[0]
    limit = next(r for r in specmod.load(ROOT / "spec" / "sg13g2_6t.yaml").rows if r.id == "drv_mc").hi
    assert math.isfinite(row.value) and 0 < row.value <= limit
    chk = ipmarg("check", "--results", out)
    line = next(l for l in chk.stdout.splitlines() if l.startswith("DRV, mean + 3"))
    assert line.rstrip().endswith("PASS"), line


def test_same_seed_same_numbers_whatever_the_chunking(short_form, cell):
    """Every sample has its own draws: samples 3 and 17 simulated alone, in one job of one worker, match the
    short form (bit for bit), and another seed gives other numbers."""
    out, _ = short_form
    ref = pd.read_csv(out / "mc" / "samples_tt_27C_0p9V.csv").set_index("sample")
    p, cv, space = cell
    with cluster.Runner(1, warm=tasks.warm, quiet=True) as r:
        again, _ = tasks.run(r, cv, [bench.Conditions()], space, bench.ANALYSES, seed=11, indices=[17, 3])
        other, _ = tasks.run(r, cv, [bench.Conditions()], space, ["read"], seed=12, indices=[3])
    got = bench.samples_table(again[0]).set_index("sample")
    pd.testing.assert_frame_equal(got.loc[[3, 17]], ref.loc[[3, 17], got.columns], rtol=0, atol=1e-9)
    assert abs(other[0].figures["read_snm"][0, 0] - ref.loc[3, "read_snm_0_mv"]) > 1e-3


def test_self_test_passes_on_the_kit_and_fails_with_mismatch_off(cell):
    p, _, _ = cell
    res = selftest.run(p, "tt", 27.0, 11)
    selftest.require(res)
    for r in res:
        assert r.sigma_dvt_drawn_mv == pytest.approx(r.pair.expected_sigma_dvt_mv, rel=0.15)
    off = selftest.run(p, "tt", 27.0, 11, n=60, mos_lib=".lib cornerMOSlv.lib mos_tt")  # planted: no mismatch
    with pytest.raises(IpmargError, match="self-test failed"):
        selftest.require(off)


def test_a_device_without_mismatch_is_caught(cell):
    """Planted fault: mm_ok=0 on one pull-down; the cell's own draws (the kit's, mc_source) show a constant
    parameter. (The fast benches apply numpy draws and check that ngspice holds them: test_03_mc_fast.py.)"""
    p, cv, space = cell
    bad = CellView(cv.name, cv.netlist.replace("XPDL Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u",
                                               "XPDL Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u mm_ok=0"))
    assert bad.netlist != cv.netlist
    s = bench.run_kit(bad, bench.Conditions(), space, 11, range(6), ["iread"], workers=1)
    with pytest.raises(IpmargError, match="mismatch is off"):
        selftest.check_draws(s.z)
    ok = bench.run_kit(cv, bench.Conditions(), space, 11, range(6), ["iread"], workers=1)
    selftest.check_draws(ok.z)


def test_explicit_draws_reproduce_the_kit_draws(cell):
    """The tail estimator's explicit draws (alter on the nominal library) give the kit's own figures."""
    p, cv, space = cell
    kit = bench.run_kit(cv, bench.Conditions("ss", 125.0), space, 11, range(3), bench.ANALYSES, workers=2, chunk=2)
    exp = bench.run_explicit(cv, bench.Conditions("ss", 125.0), space, kit.z, bench.ANALYSES, workers=2, chunk=2)
    for f in FIGS:
        np.testing.assert_allclose(exp.figures[f], kit.figures[f], atol=0.02, rtol=0, err_msg=f)


def test_draws_must_not_change_within_a_sample(cell):
    """Planted fault: an mc_source between two analyses of a sample re-draws the devices; the bench refuses."""
    p, cv, space = cell
    cond = bench.Conditions()
    job = bench.build_job(cv, cond, space, "planted", ["hold", "read"], seeds=bench.sample_seeds(11, [0, 1]))
    job.deck = job.deck.replace("* read butterfly", "  mc_source\n* read butterfly", 1)
    res = spice.run_job(job)
    with pytest.raises(SimulationError, match="changed within a sample"):
        bench.analyse(res, cond, space, ["hold", "read"], 2, [0, 1])


def test_drv_by_continuation_matches_the_signed_snm_zero_crossing(cell):
    """DRV of a mismatched sample by the falling-VDDc continuation = where its weaker hold lobe (BL = 0) reaches
    zero SNM (measure/drv.py's definition), within 3 mV."""
    p, cv, space = cell
    s = bench.run_kit(cv, bench.Conditions(), space, 11, [0], ["drv"], workers=1)
    st = int(np.argmax(s.figures["drv"][0]))
    drv = s.figures["drv"][0, st] * 1e-3
    levels = np.round(drv + np.arange(-0.008, 0.0081, 0.002), 4)
    jobs = [bench.build_job(cv, bench.Conditions(hold_vdd=float(v)), space, f"drvchk{i}", ["hold"], z=s.z,
                            overrides={"hold": {"bl": 0.0}}) for i, v in enumerate(levels)]
    res = spice.run_jobs(jobs, 2, on_done=lambda *a: None)
    snm = np.array([bench.analyse(r, bench.Conditions(hold_vdd=float(v)), space, ["hold"], 1, [0],
                                  overrides={"hold": {"bl": 0.0}}).figures["hold_snm"][0, st]
                    for r, v in zip(res, levels)])
    k = np.flatnonzero(np.diff(np.sign(snm)) > 0)
    assert k.size == 1, snm
    k = k[0]
    zero = levels[k] - snm[k] * (levels[k + 1] - levels[k]) / (snm[k + 1] - snm[k])
    assert abs(zero - drv) < 0.003, (zero, drv)


@pytest.mark.parametrize("args, msg", [
    (("--assist", "boost=0.1"), "bad --assist"),
    (("--limit", "read_snm=abc"), "bad --limit"),
    (("--runs", "2"), "--runs must be at least 3"),
    (("--figures", "snm"), "unknown figure"),
    (("--corner", "xx"), "unknown corner"),
])
def test_bad_input_is_one_line(tmp_path, args, msg):
    r = ipmarg("mc", *args, "--out", tmp_path)
    assert r.returncode == 2 and msg in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
