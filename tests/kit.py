import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE / "models"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """A .spiceinit in folder that loads the kit's compiled models."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(
        "setcs sourcepath = ( $sourcepath %s )\n" % MODELS
        + "".join("osdi '%s'\n" % (NGSPICE / "osdi" / name) for name in OSDI))


def model_header(temp=27, seed=""):
    """Model and corner lines as sign-off writes them at tt, 3.3 V (mismatch models with a seed)."""
    mos = "mos_tt_mismatch" if seed else "mos_tt"
    return (".lib %s/cornerMOShv.lib %s\n.lib %s/cornerRES.lib res_typ\n.lib %s/cornerCAP.lib cap_typ\n"
            "%s.temp %g\n.param vdd=3.3\n"
            % (MODELS, mos, MODELS, MODELS, ".option seed=%s\n" % seed if seed else "", temp))


def parse_figures(text):
    """{name: value} of the lines 'name = number' in a bench's output."""
    figs = {}
    for ln in text.splitlines():
        hit = re.fullmatch(r"([a-z0-9_]+) = (\S+)", ln.strip())
        if hit:
            figs[hit.group(1)] = float(hit.group(2))
    return figs


def run_bench(tmp_path, bench, top, seed="", env_extra=None):
    """Run a command bench as sign-off does, on the stand-in top, at tt, 3.3 V, 27 C; return
    (exit code, {figure: value}, output)."""
    init = tmp_path / "init"
    write_spiceinit(init)
    header = tmp_path / "header.spice"
    header.write_text(model_header(seed=seed))
    netlist = tmp_path / "leaf.spice"
    netlist.write_text("* leaf cells: none, the stub top holds its own\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
               SIGNOFF_SEED=seed, SPICE_USERINIT_DIR=str(init), ALCVTREF_TOP=str(top), **(env_extra or {}))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    for ln in p.stdout.splitlines():
        if not re.fullmatch(r"([a-z0-9_]+) = (\S+)", ln):
            raise AssertionError("unparsed bench line %r" % ln)
    return p.returncode, parse_figures(p.stdout), p.stdout + p.stderr


def run_deck(tmp_path, deck, top, temp=27, changes=()):
    """A plain deck of benches/ on a stand-in top at tt, 3.3 V, with the (old, new) text changes
    made, each exactly once; returns ({figure: value}, log)."""
    write_spiceinit(tmp_path)
    title, body = deck.read_text().split("\n", 1)
    for old, new in ((".include ../cells/alcvtref.spice", ".include %s" % top),
                     (".include icore_window.inc", ".include %s" % (ROOT / "benches" / "icore_window.inc")),
                     *changes):
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    (tmp_path / "run.sp").write_text(title + "\n" + model_header(temp=temp) + body)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    log = p.stdout + p.stderr
    return parse_figures(log), log


def signoff_folders(tmp_path, monkeypatch):
    """Start-up file, model header and run folder as sign-off gives them to a command; returns
    (header, run folder)."""
    init = tmp_path / "init"
    write_spiceinit(init)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text(model_header())
    run = tmp_path / "run"
    run.mkdir()
    return header, run
