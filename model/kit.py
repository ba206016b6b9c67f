"""Corners of the kit in ngspice and the op-amp's fixed parts, shared by the derivation and its loop model"""

import math
import os
import subprocess

TWO_PI = 2.0 * math.pi

# output common mode
VCM = 1.4

# fixed parts of the op-amp
RCM = 100e3
RFB = 30e3
CFB = 0.15e-12
CL = 2e-12
CMIM_DENSITY = 1.5e-3
RPPD_SHEET = 260.0
RC_WIDTH = 2e-6


CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 3.3, 27.0),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 3.0, -40.0),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 3.6, 85.0),
}
LOOP_CORNERS = ("tt", "ss_cold", "ff_hot")


def kit_paths():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    models, osdi = os.path.join(base, "models"), os.path.join(base, "osdi")
    if not os.path.isdir(models):
        raise RuntimeError(f"no ngspice models of the kit under {models}")
    return models, osdi


def write_spiceinit(folder):
    _, osdi = kit_paths()
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            init.write(f"osdi {os.path.join(osdi, name)}\n")


def corner_libs(corner):
    models, _ = kit_paths()
    mos, res, cap = CORNERS[corner][:3]
    return [f".lib {os.path.join(models, 'cornerMOShv.lib')} {mos}",
            f".lib {os.path.join(models, 'cornerRES.lib')} {res}",
            f".lib {os.path.join(models, 'cornerCAP.lib')} {cap}"]


def run_ngspice(folder, deck, timeout=300):
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    if run.returncode != 0 or "error" in run.stdout.lower() and "no such" in run.stdout.lower():
        raise RuntimeError(f"ngspice failed on {deck} ({run.returncode}): {(run.stdout + run.stderr)[-600:]}")
    return run.stdout

