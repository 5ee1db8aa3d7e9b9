# ----------------------------------------------------------------------------
# dacorner/fit/model.py
# EKV-style charge-based transistor model
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

BOLTZMANN_Q = 8.617333262e-5
LOWER_FC    = 0.5
LEAK_S      = 1e-12
NEWTON      = 4
DEEPEST     = -600.0

# ----------------------------------------------------------------------------
# Parameters: start for nMOS, start for pMOS, least, greatest
# ----------------------------------------------------------------------------

PARAMETERS = {
    "vto":    (0.40,    0.40,    0.0,    1.0),
    "gamma":  (0.50,    0.50,    0.05,   2.0),
    "phi":    (0.80,    0.80,    0.1,    3.0),
    "kp":     (3e-4,    8e-5,    1e-6,   5e-3),
    "theta":  (0.50,    0.50,    0.0,    5.0),
    "theta2": (0.0,     0.0,     0.0,    5.0),
    "thetab": (0.0,     0.0,     0.0,    3.0),
    "ucrit":  (5e6,     1e7,     1e5,    1e9),
    "clm":    (0.10,    0.10,    0.0,    20.0),
    "vclm":   (0.3,     0.3,     0.005,  5.0),
    "lclm":   (1.0,     1.0,     0.0,    3.0),
    "sigma":  (0.05,    0.05,    0.0,    0.5),
    "roll":   (0.0,     0.0,    -1.0,    1.0),
    "eta":    (0.0,     0.0,    -0.5,    0.5),
    "vdibl":  (0.5,     0.5,     0.05,   5.0),
    "spread": (1.0,     1.0,     1.0,    3.0),
    "sharp":  (4.0,     4.0,     1.0,    10.0),
    "dl":     (0.0,     0.0,    -1e-7,   6e-8),
    "dw":     (0.0,     0.0,    -1e-7,   2e-7),
    "cox":    (1e-2,    1e-2,    1e-3,   5e-2),
    "cgo":    (3e-10,   3e-10,   0.0,    3e-9),
    "cgf":    (0.0,     0.0,     0.0,    5e-15),
    "cgl":    (1e-10,   1e-10,   0.0,    3e-9),
    "vov":    (0.5,     0.5,    -1.0,    2.0),
    "wov":    (0.2,     0.2,     0.02,   1.0),
    "cj":     (1e-3,    1e-3,    1e-5,   1e-2),
    "cjsw":   (1e-10,   1e-10,   0.0,    1e-8),
    "pb":     (0.80,    0.80,    0.2,    2.0),
    "mj":     (0.40,    0.40,    0.05,   0.95),
    "mjsw":   (0.30,    0.30,    0.05,   0.95),
    "cdf":    (0.0,     0.0,     0.0,    5e-15),
    "dlc":    (0.0,     0.0,    -1e-7,   6e-8),
}

CURRENT     = ("vto", "gamma", "phi", "kp", "theta", "theta2", "thetab", "ucrit", "clm", "vclm", "lclm", "sigma", "roll",
               "eta", "vdibl", "spread", "sharp", "dl", "dw")
REFERENCE_L = 1e-7
CAPACITANCE = ("cox", "cgo", "cgf", "cgl", "vov", "wov", "cj", "cjsw", "pb", "mj", "mjsw", "cdf", "dlc")
SIGN        = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}


@dataclass(frozen=True)
class Terminals:
    """Bias of one or many points, in V."""
    vg: object
    vd: object
    vs: object
    vb: object


def thermal_voltage(temperature_c):
    return BOLTZMANN_Q * (temperature_c + 273.15)


def softplus(value):
    return np.logaddexp(0.0, value)


def inversion_charge(drive):
    """Normalised inversion charge q of one channel end, from 2 q + ln q = drive.

    The start is the charge of the interpolation ln(1 + exp(drive / 2)) squared,
    and four Newton steps bring it to the charge-sheet relation within 1e-12.
    A drive below -600 is taken as -600, where exp would underflow.
    """
    drive = np.maximum(np.asarray(drive, float), DEEPEST)
    start = softplus(drive / 2) ** 2
    charge = start / (0.5 + np.sqrt(0.25 + start))
    for _ in range(NEWTON):
        step = (2 * charge + np.log(charge) - drive) / (2 + 1 / charge)
        charge = np.maximum(charge - step, charge / 10)
    return charge


def channel(p, sign, w, l, ng, bias, ut):
    """Normalised-frame quantities shared by the current and the charges, sign +1 for nMOS and -1 for pMOS."""
    vgb = sign * (np.asarray(bias.vg, float) - bias.vb)
    vdb = sign * (np.asarray(bias.vd, float) - bias.vb)
    vsb = sign * (np.asarray(bias.vs, float) - bias.vb)
    swapped = vdb < vsb
    low, high = np.where(swapped, vdb, vsb), np.where(swapped, vsb, vdb)
    vds = high - low
    weff, leff = w - ng * p["dw"], l - p["dl"]

    # Pinch-off voltage and slope factor, with roll-off and DIBL on the
    # threshold. DIBL levels off above a drain bias of about vdibl, as the
    # constant-current threshold of the kit's devices does.
    short = REFERENCE_L / leff
    threshold = p["vto"] - (p["roll"] + p["sigma"] * p["vdibl"] * (1 - np.exp(-vds / p["vdibl"]))) * short
    shifted = vgb - threshold + p["phi"] + p["gamma"] * np.sqrt(p["phi"])
    positive = np.maximum(shifted, 0.0)
    vp = np.where(shifted > 0, positive - p["phi"] - p["gamma"] * (np.sqrt(positive + p["gamma"] ** 2 / 4)
                                                                    - p["gamma"] / 2), -p["phi"])
    slope = 1 + p["gamma"] / (2 * np.sqrt(p["phi"] + vp + 4 * ut))

    # Forward and reverse normalised currents from the inversion charge at
    # each end of the channel, i = q^2 + q. The thermal voltage is spread by a
    # factor, which widens moderate inversion and the subthreshold slope and
    # leaves the strong-inversion current as it is.
    width = p["spread"] * ut

    # The pinch-off voltage moves with the source potential by a fitted
    # share, since the body effect of the short channels is weaker than the
    # long-channel law that gamma and phi give.
    pinch = vp - p["eta"] * low
    q_f, q_r = inversion_charge((pinch - low) / width), inversion_charge((pinch - high) / width)
    i_f = q_f ** 2 + q_f
    return dict(vgb=vgb, vdb=vdb, vsb=vsb, low=low, swapped=swapped, vds=vds, weff=weff, leff=leff, drawn=l, vp=vp,
                slope=slope, width=width, i_f=i_f, i_r=q_r ** 2 + q_r, q_f=q_f, q_r=q_r, vdsat=2 * width * np.sqrt(i_f))


def current(p, kind, w, l, ng, bias, ut):
    """Drain current into the drain terminal, in A."""
    sign = SIGN[kind]
    return drain_current(p, sign, channel(p, sign, w, l, ng, bias, ut), bias)


def drain_current(p, sign, core, bias):
    """Drain current into the drain terminal from the channel quantities, with the drain leak, in A."""
    specific = 2 * core["slope"] * p["kp"] * core["weff"] / core["leff"] * core["width"] ** 2
    knee = core["vdsat"] + 4 * core["width"]
    vdeff = core["vds"] / (1 + (core["vds"] / knee) ** p["sharp"]) ** (1 / p["sharp"])

    # Mobility falls with the inversion charge, in a linear and a squared
    # term, and with the depletion charge at the source, which reverse body
    # bias raises. The source is held above -phi / 2, which no cell reaches,
    # so that the root is defined in every Newton iteration. Channel-length
    # modulation grows with the logarithm of VDS past saturation and falls
    # with a fitted power of the channel length.
    depletion = np.sqrt(p["phi"] + np.maximum(core["low"], -p["phi"] / 2)) - np.sqrt(p["phi"])
    mobility = 1 + (p["theta"] + p["theta2"] * core["vdsat"]) * core["vdsat"] + p["thetab"] * depletion
    velocity = 1 + vdeff / (p["ucrit"] * core["leff"])
    modulation = 1 + p["clm"] * (REFERENCE_L / core["leff"]) ** p["lclm"] * p["vclm"] * np.log1p(
        (core["vds"] - vdeff) / p["vclm"])
    ids = specific * (core["i_f"] - core["i_r"]) * modulation / (mobility * velocity)
    leak = LEAK_S * (np.asarray(bias.vd, float) - bias.vb)
    return sign * np.where(core["swapped"], -ids, ids) + leak


def junction_charge(v, area, perimeter, p):
    """Depletion charge of a reverse-biased junction, linear below -FC times PB."""
    total = 0.0
    for density, size, grading in ((p["cj"], area, p["mj"]), (p["cjsw"], perimeter, p["mjsw"])):
        corner = -LOWER_FC * p["pb"]
        clipped = np.maximum(v, corner)
        charge = p["pb"] / (1 - grading) * ((1 + clipped / p["pb"]) ** (1 - grading) - 1)
        below = (v - clipped) * (1 - LOWER_FC) ** (-grading)
        total = total + density * size * (charge + below)
    return total


def overlap_charge(p, weff, voltage):
    """Gate charge over one edge of the channel, per its gate-to-edge voltage.

    The constant part is the overlap, which scales with width, and the
    fringe, which does not, since the kit's wide multi-finger devices hold
    less capacitance per width than its narrow ones. The part that grows
    smoothly by cgl above about vov is the overlap region accumulating, which
    the kit's devices show as a drain capacitance that rises with the gate.
    """
    return (p["cgo"] * weff + p["cgf"] / 2) * voltage + p["cgl"] * weff * p["wov"] * softplus(
        (voltage - p["vov"]) / p["wov"])


def partition(q_low, q_high):
    """Ward-Dutton shares of the inversion profile at the low and the high end of the channel."""
    total = 15 * (q_low + q_high) ** 2 + 1e-30
    low = (6 * q_low ** 3 + 12 * q_low ** 2 * q_high + 8 * q_low * q_high ** 2 + 4 * q_high ** 3) / total
    high = (6 * q_high ** 3 + 12 * q_high ** 2 * q_low + 8 * q_high * q_low ** 2 + 4 * q_low ** 3) / total
    return low, high


def charges(p, kind, w, l, ng, ad, as_, pd, ps, bias, ut):
    """Charges on gate, drain, source and bulk, in C; they sum to zero."""
    sign = SIGN[kind]
    return terminal_charges(p, sign, channel(p, sign, w, l, ng, bias, ut), ad, as_, pd, ps, ut)


def terminal_charges(p, sign, core, ad, as_, pd, ps, ut):
    """Charges on gate, drain, source and bulk from the channel quantities, in C."""
    # The channel's charge takes a length of its own, since the current fit
    # sets dl by how the drive scales with length, which need not be the
    # length that holds the charge.
    area = p["cox"] * core["weff"] * (core["drawn"] - p["dlc"])
    q_f, q_r = core["q_f"], core["q_r"]
    scale = -area * 2 * core["slope"] * core["width"]
    low, high = partition(q_f, q_r)
    inversion_low, inversion_high = scale * low, scale * high
    inversion_drain = np.where(core["swapped"], inversion_low, inversion_high)
    inversion_source = np.where(core["swapped"], inversion_high, inversion_low)
    depletion = -area * p["gamma"] * (np.sqrt(p["phi"] + core["vp"] + 4 * ut) - 2 * np.sqrt(ut))
    vgs, vgd = core["vgb"] - core["vsb"], core["vgb"] - core["vdb"]
    overlap_source, overlap_drain = overlap_charge(p, core["weff"], vgs), overlap_charge(p, core["weff"], vgd)
    drain_junction = junction_charge(core["vdb"], ad, pd, p) + p["cdf"] * core["vdb"]
    source_junction = junction_charge(core["vsb"], as_, ps, p) + p["cdf"] * core["vsb"]
    gate = -(inversion_drain + inversion_source + depletion) + overlap_source + overlap_drain
    drain = inversion_drain - overlap_drain + drain_junction
    source = inversion_source - overlap_source + source_junction
    bulk = depletion - drain_junction - source_junction
    return tuple(sign * charge for charge in (gate, drain, source, bulk))


def capacitance(p, kind, w, l, ng, ad, as_, pd, ps, bias, ut, node, step=1e-4):
    """The node's own capacitance, dQ/dV of that node, in F, by central difference."""
    index = "gdsb".index(node)
    values = [np.asarray(getattr(bias, f"v{name}"), float) for name in "gdsb"]
    ups, downs = list(values), list(values)
    ups[index], downs[index] = values[index] + step, values[index] - step
    high = charges(p, kind, w, l, ng, ad, as_, pd, ps, Terminals(*ups), ut)[index]
    low = charges(p, kind, w, l, ng, ad, as_, pd, ps, Terminals(*downs), ut)[index]
    return (high - low) / (2 * step)
