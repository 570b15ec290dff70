import os
from pathlib import Path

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
