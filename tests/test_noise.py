import math
import re
import subprocess
from pathlib import Path

import pytest

import kit
import measure as m
from model import noise as nz

ROOT = Path(__file__).resolve().parent.parent
STUB_CELLS = ROOT / "tests" / "cases" / "noise_stub_cells.spice"
STUB_TOP = ROOT / "tests" / "cases" / "noise_stub_top.spice"
KT4 = 4 * 1.380649e-23 * (27 + 273.15)      # 4kT at 27 C, V^2/Hz per ohm
STUB_R_OHMS = 10e3                          # plain resistor of the stub's buf
STUB_C_F = 100e-12                          # the bench's load on VREF


def log_grid(f_lo, f_hi, per_decade=10):
    n = round(per_decade * math.log10(f_hi / f_lo))
    return [f_lo * 10 ** (k / per_decade) for k in range(n + 1)]


# ---- INTEGRATION ------------------------------------------------------------------------

def test_white_density_over_a_band():
    """1e-14 V^2/Hz from 10 Hz to 100 kHz is sqrt(1e-14 * 99990) = 31.62 uV rms; ten points a
    decade read 0.22 % high."""
    freqs = log_grid(0.1, 1e5)
    power = [1e-14] * len(freqs)
    rms = math.sqrt(nz.band_power(freqs, power, 10.0, 1e5))
    assert rms == pytest.approx(math.sqrt(1e-14 * (1e5 - 10)), rel=3e-3)
    assert rms == pytest.approx(31.62e-6, rel=3e-3)


def test_one_over_f_over_a_decade():
    """K / f from 10 to 100 Hz is K ln 10 exactly: 1e-12 / f gives 1.517 uV rms."""
    freqs = log_grid(0.1, 1e5)
    power = [1e-12 / f for f in freqs]
    rms = math.sqrt(nz.band_power(freqs, power, 10.0, 100.0))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(10)), rel=1e-9)
    assert rms == pytest.approx(1.5174e-6, rel=1e-4)


def test_bands_split_the_power():
    """The two bands add up to the whole range, and a band edge off the grid fails."""
    freqs = log_grid(0.1, 1e5)
    power = [1e-12 / f + 1e-15 for f in freqs]
    whole = nz.band_power(freqs, power, 0.1, 1e5)
    parts = [nz.band_power(freqs, power, lo, hi) for _, lo, hi in nz.BANDS]
    assert sum(parts) == pytest.approx(whole, rel=1e-12)
    with pytest.raises(nz.NoiseError):
        nz.band_power(freqs, power, 15.0, 1e5)
    with pytest.raises(nz.NoiseError):
        nz.band_power(freqs, power, 1e5, 10.0)


# ---- ATTRIBUTION ----------------------------------------------------------------------------

LEAF = """\
.subckt core VDD VSS
xvtx VDD VSS vtx
X505 a VSS VSS rhigh l=11u w=0.5u b=0
Rfloat0 b 0 1e15
.ends
.subckt vtx VDD VSS
xm1 a a VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
.subckt v25gen VDD VSS
XR3 VDD s3 VSS rppd w=0.5e-6 l=720e-6 m=1 b=0
xm3 s3 s3 VDD VDD sg13_hv_pmos w=1u
+ l=4u ng=1
.ends
.subckt buf VDD VSS
xcc a b VSS cap_cmim w=10e-6 l=10e-6 m=1 ; Miller capacitor
.ends
"""
TOP = """\
.subckt alcvtref_open VDD VSS
xcore VDD VSS core
xv25 VDD VSS v25gen
xbuf VDD VSS buf
.ends
.subckt alcvtref VDD VSS
xi VDD VSS alcvtref_open
.ends
"""
DECK = "Rsup vsup vdd_ic 1\nxdut vdd_ic 0 alcvtref\n"

# device: (white power V^2/Hz, block, kind)
DEVICES = {
    "n.xdut.xi.xcore.xvtx.xm1.nsg13_hv_nmos": (4e-15, "core", "sg13_hv_nmos"),
    "n.xdut.xi.xcore.x505.nr1": (1e-15, "core", "rhigh"),
    "r.xdut.xi.xcore.rfloat0": (0.0, "core", "r"),
    "n.xdut.xi.xv25.xr3.nr1": (2e-15, "v25gen", "rppd"),
    "n.xdut.xi.xv25.xm3.nsg13_hv_pmos": (0.5e-15, "v25gen", "sg13_hv_pmos"),
    "r.xdut.xi.xbuf.xcc.r1": (0.25e-15, "buf", "cap_cmim"),
    "rsup": (0.25e-15, "bench", "r"),
}


def made_up():
    cells = nz.parse_subckts(DECK + LEAF + TOP)
    leaf = set(nz.parse_subckts(LEAF)) - {""}
    return cells, leaf


def test_devices_are_placed_by_their_path():
    cells, leaf = made_up()
    assert leaf == {"core", "vtx", "v25gen", "buf"}
    for device, (_, block, kind) in DEVICES.items():
        assert nz.locate(device, cells, leaf) == (block, kind), device


def test_shares_of_a_made_up_device_list():
    """Powers 4, 1, 0, 2, 0.5, 0.25, 0.25 (8 in all): core 62.5 %, v25gen 31.25 %, buf and bench
    3.125 % each, rhigh 12.5 %, rppd 25 %, poly 37.5 %, in both bands."""
    cells, leaf = made_up()
    freqs = log_grid(0.1, 1e5)
    devices = {d: [p] * len(freqs) for d, (p, _, _) in DEVICES.items()}
    total = [8e-15] * len(freqs)
    shares, groups = nz.attribute(freqs, total, devices, cells, leaf)
    want = {"core": 62.5, "v25gen": 31.25, "buf": 3.125, "bench": 3.125,
            "rhigh": 12.5, "rppd": 25.0, "poly": 37.5}
    for band, _, _ in nz.BANDS:
        for name, pct in want.items():
            assert shares["%s_pct_%s" % (name, band)] == pytest.approx(pct, rel=1e-9), name
    assert set(shares) == {"%s_pct_%s" % (n, b) for n in want for b, _, _ in nz.BANDS}


@pytest.mark.parametrize("device", ["n.xdut.xi.xsum.xmpf.nsg13_hv_pmos",     # no such block
                                    "n.xdut.xi.xcore.x999.nsg13_hv_nmos",    # no such instance
                                    "n.xdut.xmystery.nr1"])                  # outside every leaf cell
def test_unknown_device_path_fails(device):
    cells, leaf = made_up()
    with pytest.raises(nz.NoiseError):
        nz.locate(device, cells, leaf)


# ---- RAW FILE ------------------------------------------------------------------------------

def raw_text(names, rows, plot=nz.PLOT_NAME):
    """An ngspice ASCII raw file of real vectors, as `write` lays it out."""
    out = ["Title: * test", "Date: today", "Plotname: %s" % plot, "Flags: real",
           "No. Variables: %d" % len(names), "No. Points: %d" % len(rows), "Variables:"]
    out += ["\t%d\t%s\t%s" % (k, n, "frequency grid=3" if k == 0 else "voltage-density")
            for k, n in enumerate(names)]
    out.append("Values:")
    for p, row in enumerate(rows):
        out.append(" %d\t%.15e" % (p, row[0]))
        out += ["\t%.15e" % v for v in row[1:]]
        out.append("")
    return "\n".join(out) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.x1.nr1", "onoise_n.x1.nr1_body thermal noise",
         "onoise_n.x1.nr1_end 1 parasitic shot noise", "onoise_n.x2.nm1", "onoise_n.x2.nm1_flicker",
         "onoise_n.x2.nm1_flicker", "onoise_spectrum"]


def rows_of(freqs, a=3e-8, b=4e-8):
    """Device x1 white at a, x2 at b (V/rtHz), the total 5e-8 at a = 3e-8, b = 4e-8."""
    return [[f, 1.0, a, a, 0.0, b, b, 0.0, math.hypot(a, b)] for f in freqs]


def test_raw_file_round_trip():
    freqs = log_grid(0.1, 1e5)
    names, cols = nz.parse_raw(raw_text(NAMES, rows_of(freqs)))
    assert names == NAMES and len(cols[0]) == 61
    f, total, devices = nz.spectra(names, cols)
    assert set(devices) == {"n.x1.nr1", "n.x2.nm1"}
    assert devices["n.x1.nr1"][5] == pytest.approx(9e-16, rel=1e-12)
    assert total[5] == pytest.approx(25e-16, rel=1e-12)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("edit", [
    lambda t: t[:len(t) // 2],                                           # cut short
    lambda t: garble(t, "\t4.000000000000000e-08", "\t4.0e-08x"),        # not a number
    lambda t: garble(t, nz.PLOT_NAME, "Integrated Noise"),               # the wrong plot
    lambda t: garble(t, "No. Points: 61", "No. Points: 62"),
    lambda t: garble(t, "\t5\tonoise_n.x2.nm1\t", "\t7\tonoise_n.x2.nm1\t"),
    lambda t: garble(t, "Values:\n", ""),
    lambda t: "",
])
def test_garbled_raw_file_fails(edit):
    text = raw_text(NAMES, rows_of(log_grid(0.1, 1e5)))
    with pytest.raises(nz.NoiseError):
        nz.spectra(*nz.parse_raw(edit(text)))


@pytest.mark.parametrize("rows", [
    [[r[0]] + r[1:-1] + [1e-7] for r in rows_of(log_grid(0.1, 1e5))],      # devices short of the total
    [r[:2] + [float("nan")] + r[3:] for r in rows_of(log_grid(0.1, 1e5))],  # NaN
    [r[:2] + [-3e-8] + r[3:] for r in rows_of(log_grid(0.1, 1e5))],         # negative
    rows_of(log_grid(0.1, 1e5), a=0.0, b=0.0),                             # zero total
])
def test_bad_spectra_fail(rows):
    with pytest.raises(nz.NoiseError):
        nz.spectra(*nz.parse_raw(raw_text(NAMES, rows)))


@pytest.mark.parametrize("drop", ["onoise_spectrum", "onoise_n.x2.nm1"])
def test_missing_vector_fails(drop):
    k = NAMES.index(drop)
    names = NAMES[:k] + NAMES[k + 1:]
    rows = [r[:k] + r[k + 1:] for r in rows_of(log_grid(0.1, 1e5))]
    with pytest.raises(nz.NoiseError):
        nz.spectra(*nz.parse_raw(raw_text(names, rows)))


# ---- KIT POLY RESISTORS ----------------------------------------------------------------------

def kit_resistor(tmp_path, kind, w, l):
    """(ohms from a 1 nA op, density V/rtHz at 1 kHz) of one kit resistor at tt, 27 C, no bias."""
    kit.write_spiceinit(tmp_path)
    (tmp_path / "r.sp").write_text(
        "* one %s\n" % kind + kit.model_header()
        + "Iprobe 0 out dc 0\nVin in 0 dc 0 ac 1\nCin in out 1p\n"
        + "XR out 0 0 %s w=%g l=%g b=0\n" % (kind, w, l)
        + ".control\nset num_threads=1\noption sparse\n"
        + "alter Iprobe dc = 1e-9\nop\nlet rop = v(out) / 1e-9\necho \"OHMS $&rop\"\n"
        + "alter Iprobe dc = 0\nnoise v(out) Vin dec 1 100 1e4 1\nsetplot previous\n"
        + "let dens = onoise_spectrum[1]\necho \"DENSITY $&dens\"\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    values = {}
    for key in ("OHMS", "DENSITY"):
        found = re.findall(r"^%s (\S+)$" % key, p.stdout, re.M)
        assert len(found) == 1, p.stdout + p.stderr
        values[key] = float(found[0])
    return values["OHMS"], values["DENSITY"]


@pytest.mark.parametrize("kind,w,l", [("rppd", 0.5e-6, 58e-6), ("rhigh", 0.5e-6, 11e-6)])
def test_kit_poly_resistor_makes_thermal_noise(tmp_path, kind, w, l):
    """The r3_cmc resistor is not silent in .noise: at 1 kHz and no current its density is
    sqrt(4kTR) within 10 %."""
    ohms, density = kit_resistor(tmp_path, kind, w, l)
    want = math.sqrt(KT4 * ohms)
    print("%s w=%g l=%g: R %.1f ohm, %.4g V/rtHz against sqrt(4kTR) %.4g (ratio %.4f)"
          % (kind, w, l, ohms, density, want, density / want))
    assert 1e3 < ohms < 1e6
    assert density == pytest.approx(want, rel=0.10)


# ---- WHOLE DECK ON THE STUB ------------------------------------------------------------------

def stub_run(tmp_path, monkeypatch, cells=STUB_CELLS):
    header, run = kit.signoff_folders(tmp_path, monkeypatch)
    return nz.vref_noise(header, cells, STUB_TOP, run, code=16), run


def pole_power(r_ohms, f_lo, f_hi):
    """4kTR through one pole at 1 / (2 pi R C), integrated from f_lo to f_hi."""
    fp = 1 / (2 * math.pi * r_ohms * STUB_C_F)
    return KT4 * r_ohms * fp * (math.atan(f_hi / fp) - math.atan(f_lo / fp))


def test_stub_reference_known_noise(tmp_path, monkeypatch):
    """The stub's VREF noise is 4kT (Rppd + 10k) through one pole: its rms in both bands, its
    density, and the shares Rppd : 10k between v25gen (all of it rppd) and buf."""
    ohms, _ = kit_resistor(tmp_path / "r", "rppd", 0.5e-6, 58e-6)
    total = ohms + STUB_R_OHMS
    f, run = stub_run(tmp_path, monkeypatch)
    assert f["icore_ua"] == pytest.approx(0.94, rel=1e-3)
    assert f["vref_v"] == pytest.approx(0.97, rel=1e-6)
    assert f["noise_uv_01_10"] == pytest.approx(math.sqrt(pole_power(total, 0.1, 10)) * 1e6, rel=5e-3)
    assert f["noise_uv_10_100k"] == pytest.approx(math.sqrt(pole_power(total, 10, 1e5)) * 1e6, rel=5e-3)
    fp = 1 / (2 * math.pi * total * STUB_C_F)
    for name, fr in (("10hz", 10.0), ("1khz", 1e3)):
        want = math.sqrt(KT4 * total / (1 + (fr / fp) ** 2)) * 1e9
        assert f["density_nv_" + name] == pytest.approx(want, rel=1e-3)
    for band, _, _ in nz.BANDS:
        for name in ("v25gen", "rppd", "poly"):
            assert f["%s_pct_%s" % (name, band)] == pytest.approx(100 * ohms / total, rel=1e-3)
        assert f["buf_pct_" + band] == pytest.approx(100 * STUB_R_OHMS / total, rel=1e-3)
        assert f["vsum_pct_" + band] < 1e-6 and f["bench_pct_" + band] < 1e-6
        assert f["rhigh_pct_" + band] == 0.0

    density = [ln.split() for ln in (run / "noise_density.txt").read_text().splitlines()[1:]]
    blocks = (run / "noise_blocks.txt").read_text().splitlines()
    assert len(density) == 61 and float(density[0][0]) == pytest.approx(0.1)
    assert "bench buf v25gen vsum poly" in blocks[0] and len(blocks) == 62


def test_stub_with_core_current_out_of_window_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(STUB_CELLS.read_text().replace("Iib d1 VSS 0.94e-6", "Iib d1 VSS 0.3e-6"))
    with pytest.raises(nz.NoiseError, match="core current"):
        stub_run(tmp_path, monkeypatch, cells)


@pytest.mark.parametrize("log", [
    "Error: no such plot named noise2\n%s\n" % m.END_MARK,
    "ALCVTREF_VDD 3.3\n",                                                  # stopped early
])
def test_ngspice_error_or_early_stop_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(nz.m, "run_ngspice", lambda workdir, name, deck: log)
    with pytest.raises(m.MeasureError):
        stub_run(tmp_path, monkeypatch)


def test_no_raw_file_fails(tmp_path, monkeypatch):
    """A clean log with the reference up but no spectra written fails."""
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nALCVTREF_VDD 3.3\n"
           "ALCVTREF_OP 0.97 9.4e-07\nALCVTREF_NOISE_OP 9.4e-07\n%s\n" % m.END_MARK)
    monkeypatch.setattr(nz.m, "run_ngspice", lambda workdir, name, deck: log)
    with pytest.raises(nz.NoiseError, match="wrote no"):
        stub_run(tmp_path, monkeypatch)
