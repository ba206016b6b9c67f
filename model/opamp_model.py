"""Op-amp devices and small-signal model"""

import math
import os
import tempfile

import numpy as np

from kit import CFB, CL, CORNERS, RCM, RFB, VCM, corner_libs, run_ngspice, write_spiceinit
from loop_model import measure_networks, measure_passives, measure_switches, rppd_length, switch_size

# Equation numbers refer to "A Power Optimization Method to Design Butterworth
# Filter on SiGe Process" (R. Tang, Y.-B. Kim, B. McDaniel), Section III.

# device lengths
L1 = 0.5e-6
L14 = 1.0e-6
L11 = 0.5e-6
WREF = 40e-6

# frequencies of the open-loop responses
FREQ = np.logspace(5, 10, 1500)


# ---------------------------------------------------------------------------
# device parameters from ngspice
# ---------------------------------------------------------------------------

DEVICES = {
    # name: (model, length, vds, diode)
    "m1": ("pmos", L1, None, False),
    "m14": ("nmos", L14, 1.4, False),
    "m3": ("nmos", L14, None, True),
    "m11": ("pmos", L11, None, False),
}
FIELDS = ("ids", "gm", "gds", "cgs", "cgsol", "cgd", "cgdol", "cjd", "cds", "cdb")
# gate total, drain-from-gate transcapacitance and drain self-capacitance
EXTRA_FIELDS = ("cgg", "cdg", "cdd")
REF_FINGERS = 4


def spice_deck(corner, temps, folder):
    vdd = CORNERS[corner][3]
    write_spiceinit(folder)

    # input pair: source near its tail, drain at the first-stage output
    # second stage and its load at the output common mode
    w, ng = WREF, REF_FINGERS
    lines = ["* device parameters for model/opamp_model.py", *corner_libs(corner),
             ".option method=gear reltol=1e-4",
             f"vsp sp 0 {vdd - 1.2}",
             "vdp dp 0 0.93",
             f"vgp gp 0 {vdd - 2.2}",
             f"xm1 dp gp sp sp sg13_hv_pmos w={w} l={L1} ng={ng}",
             "vdn dn 0 1.4",
             "vgn gn 0 0.9",
             f"xm14 dn gn 0 0 sg13_hv_nmos w={w} l={L14} ng={ng}",
             "vgd gd 0 0.9",
             f"xm3 gd gd 0 0 sg13_hv_nmos w={w} l={L14} ng={ng}",
             f"vsl sl 0 {vdd}",
             f"vdl dl 0 {VCM}",
             f"vgl gl 0 {vdd - 1.0}",
             f"xm11 dl gl sl sl sg13_hv_pmos w={w} l={L11} ng={ng}",
             ".control",
             "set wr_singlescale"]
    sweeps = {
        "m1": f"dc vgp {vdd - 0.3} {vdd - 2.2} -5m",
        "m14": "dc vgn 0.3 2.0 5m",
        "m3": "dc vgd 0.3 2.0 5m",
        "m11": f"dc vgl {vdd - 0.3} {vdd - 2.2} -5m",
    }
    for temp in temps:
        lines.append(f"option temp={temp}")
        for name, (kind, _, _, _) in DEVICES.items():
            vectors = " ".join(f"@n.x{name}.nsg13_hv_{kind}[{f}]" for f in FIELDS + EXTRA_FIELDS)
            lines.append(f"save {vectors}")
            lines.append(sweeps[name])
            lines.append(f"wrdata {name}_{int(temp)}.dat {vectors}")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    with open(os.path.join(folder, "devices.sp"), "w") as deck:
        deck.write("\n".join(lines))


class DeviceTable:
    """Per-width small-signal parameters against drain current density."""

    def __init__(self, data, width, length, fields=FIELDS):
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[1] != len(fields) + 1 or data.shape[0] < 10:
            raise ValueError(f"device table needs {len(fields) + 1} columns and 10 rows")
        columns = dict(zip(fields, data.T[1:]))
        ids = np.abs(columns["ids"])
        keep = ids > 1e-9
        order = np.argsort(ids[keep])
        self.length = length
        self.density = ids[keep][order] / width
        self.sweep = data[:, 0][keep][order]
        self.per_width = {}
        self.per_width["gm"] = np.abs(columns["gm"][keep][order]) / width
        self.per_width["gds"] = np.abs(columns["gds"][keep][order]) / width
        self.per_width["cgs_int"] = columns["cgs"][keep][order] / width
        self.per_width["cgs"] = (columns["cgs"] + columns["cgsol"])[keep][order] / width
        self.per_width["cgd"] = (columns["cgd"] + columns["cgdol"])[keep][order] / width
        self.per_width["cdb"] = columns["cjd"][keep][order] / width
        for key in ("cgsol", "cgdol", "cjd") + tuple(f for f in fields if f in EXTRA_FIELDS):
            self.per_width[key] = columns[key][keep][order] / width
        self.per_width["cgd_int"] = columns["cgd"][keep][order] / width
        for key, value in self.per_width.items():
            if not np.all(np.isfinite(value)):
                raise ValueError(f"device parameter {key} is not finite")
        if np.any(np.diff(self.density) <= 0):
            raise ValueError("drain current does not rise along the sweep")

    def at(self, density):
        if not (np.isfinite(density) and self.density[0] <= density <= self.density[-1]):
            raise ValueError(f"current density {density:.3g} A/m outside the table")
        x = np.log(self.density)
        return {k: float(np.interp(math.log(density), x, v)) for k, v in self.per_width.items()}

    def density_for_gm_id(self, gm_id):
        ratio = self.per_width["gm"] / self.density
        # gm/ID falls with density, so search the reversed arrays
        return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(self.density)[::-1])))

    def sweep_at(self, density):
        """Swept gate voltage at a current density."""
        if not (np.isfinite(density) and self.density[0] <= density <= self.density[-1]):
            raise ValueError(f"current density {density:.3g} A/m outside the table")
        return float(np.interp(math.log(density), np.log(self.density), self.sweep))

    def density_at(self, sweep):
        """Current density at a swept gate voltage."""
        values = self.sweep if self.sweep[-1] > self.sweep[0] else self.sweep[::-1]
        densities = self.density if self.sweep[-1] > self.sweep[0] else self.density[::-1]
        if not (np.isfinite(sweep) and values[0] <= sweep <= values[-1]):
            raise ValueError(f"gate voltage {sweep:.3g} V outside the table")
        return float(np.exp(np.interp(sweep, values, np.log(densities))))


def measure_devices(corner, temps=(27.0,)):
    tables = {}
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        spice_deck(corner, temps, folder)
        run_ngspice(folder, "devices.sp", timeout=120)
        for temp in temps:
            for name, (_, length, _, _) in DEVICES.items():
                path = os.path.join(folder, f"{name}_{int(temp)}.dat")
                if not os.path.exists(path):
                    raise RuntimeError(f"ngspice wrote no data for {name} at {temp} C")
                data = np.loadtxt(path, ndmin=2)
                fields = FIELDS + EXTRA_FIELDS
                if data.shape[1] != len(fields) + 1 or data.shape[0] < 10:
                    raise RuntimeError(f"data for {name} at {temp} C is incomplete")
                tables[(name, temp)] = DeviceTable(data, WREF, length, fields)
    return tables


def effective_factors(params, length, density):
    """Cox from (28), Lov from (26), mu Cox from (25) and (27)."""
    cox = 1.5 * params["cgs_int"] / length
    mu_cox = params["gm"] ** 2 * length / (2.0 * density)
    lov = params["cgd"] / cox
    return {"cox": cox, "mu": mu_cox / cox, "mu_cox": mu_cox, "lov": lov}


# ---------------------------------------------------------------------------
# small-signal model, equations (1) to (13)
# ---------------------------------------------------------------------------

def impedances(s, m, yload=0.0):
    """Equations (9) to (12) at complex frequencies s."""
    z1 = m["R1"] / (m["R1"] * m["C1"] * s + 1.0)
    y2 = 1.0 / m["R2"] + m["C2"] * s + yload
    z2 = 1.0 / y2
    zc = (m["Rc"] * m["Cc"] * s + 1.0) / (m["Rc"] * m["Cc"] * m["Cgd2"] * s * s
                                           + (m["Cgd2"] + m["Cc"]) * s)
    zgd1 = 1.0 / (m["Cgd1"] * s)
    return z1, z2, zc, zgd1


def transfer_13(s, m, yload=0.0):
    """Equation (13), exact."""
    z1, z2, zc, zgd1 = impedances(s, m, yload)
    gm1, gm2 = m["gm1"], m["gm2"]
    num = gm1 * gm2 * z1 * z2 * (1.0 / (gm1 * zgd1) - 1.0) * (1.0 / gm2 - zc)
    den = z1 + z2 + zc + gm2 * z1 * z2 + (z2 + zc) * z1 / zgd1
    return num / den


def transfer_nodal(s, m, yload=0.0):
    """Nodal solution of the small-signal model of Fig. 3, for checks."""
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    y1 = 1.0 / m["R1"] + m["C1"] * s
    y2 = 1.0 / m["R2"] + m["C2"] * s + yload
    yc = m["Cc"] * s / (1.0 + m["Rc"] * m["Cc"] * s) + m["Cgd2"] * s
    ygd1 = m["Cgd1"] * s
    out = np.empty_like(s)
    for i in range(s.size):
        # unknowns V1 and Vout with Vin = 1
        yl = yload[i] if np.ndim(yload) else yload
        y2i = 1.0 / m["R2"] + m["C2"] * s[i] + yl
        matrix = np.array([[y1[i] + ygd1[i] + yc[i], -yc[i]],
                           [m["gm2"] - yc[i], y2i + yc[i]]])
        rhs = np.array([ygd1[i] - m["gm1"], 0.0])
        out[i] = np.linalg.solve(matrix, rhs)[1]
    return out


def rational_13(m):
    """Equation (13) times D1 D2 Dc, as numpy polynomials in s."""
    poly = np.poly1d
    m = {key: float(value) for key, value in m.items()}
    d1 = poly([m["R1"] * m["C1"], 1.0])
    d2 = poly([m["R2"] * m["C2"], 1.0])
    nc = poly([m["Rc"] * m["Cc"], 1.0])
    dc = poly([m["Rc"] * m["Cc"] * m["Cgd2"], m["Cgd2"] + m["Cc"], 0.0])
    sgd1 = poly([m["Cgd1"], 0.0])
    r1, r2, gm1, gm2 = m["R1"], m["R2"], m["gm1"], m["gm2"]
    num = gm1 * gm2 * r1 * r2 * (sgd1 / gm1 - 1.0) * (dc / gm2 - nc)
    den = r1 * d2 * dc + r2 * d1 * dc + nc * d1 * d2 + gm2 * r1 * r2 * dc + (r2 * dc + nc * d2) * r1 * sgd1
    return num, den


def poles_zeros(m):
    num, den = rational_13(m)
    return np.sort_complex(num.roots), np.sort_complex(den.roots)


# ---------------------------------------------------------------------------
# small-signal values of a sized op-amp
# ---------------------------------------------------------------------------

def small_signal(design, tables, temp=27.0, res=1.0, cap=1.0, load_c=CL):
    """Equations (1) to (4) from the device tables at one temperature."""
    id1 = design["ID5"] / 2.0
    id12 = design["ID12"]
    p1 = tables[("m1", temp)].at(id1 / design["W1"])
    p14 = tables[("m14", temp)].at(id12 / design["W14"])
    p3 = tables[("m3", temp)].at(id1 / design["W3"])
    p11 = tables[("m11", temp)].at(id12 / design["W11"])
    w1, w14, w3, w11 = design["W1"], design["W14"], design["W3"], design["W11"]
    m = {
        "gm1": p1["gm"] * w1,
        "gm2": p14["gm"] * w14,
        "R1": 1.0 / (p1["gds"] * w1 + p3["gds"] * w3 + 1.0 / (RCM * res)),
        "C1": p1["cdb"] * w1 + p3["cdb"] * w3 + p3["cgd"] * w3 + p14["cgs"] * w14,
        "R2": 1.0 / (p14["gds"] * w14 + p11["gds"] * w11 + 1.0 / (RFB * res)),
        "C2": p14["cdb"] * w14 + p11["cdb"] * w11 + p11["cgd"] * w11 + CFB * cap + load_c,
        "Cgd1": p1["cgd"] * w1,
        "Cgd2": p14["cgd"] * w14,
        "Cin": (p1["cgs"] + p1["cgd"]) * w1,
        "Rc": design["Rc"] * res,
        "Cc": design["Cc"] * cap,
    }
    for key, value in m.items():
        if not (np.isfinite(value) and value > 0.0):
            raise ValueError(f"small-signal value {key} = {value} is not usable")
    return m


def fixed_resistors():
    return {"rcm": (1e-6, rppd_length(RCM, 1e-6)), "rfb": (1e-6, rppd_length(RFB, 1e-6))}


def measure_corner(corner, progress=print):
    """Device tables, passives and networks of one corner."""
    temp = CORNERS[corner][4]
    progress(f"  {corner}: devices, passives and filter networks in ngspice at {temp:g} C")
    return {"corner": corner, "temp": temp, "tables": measure_devices(corner, temps=(temp,)),
            "passives": measure_passives(corner, fixed_resistors()), "networks": measure_networks(corner),
            "switches": measure_switches(corner, switch_size())}
