"""Read-path model of Kayread: trip resistance, offset, noise and read-failure probability at one corner.

The read is decided when the latch fires on the STB rise. Every figure below is taken at that instant: the
collectors' change from the release of the held inverters (BAL_N rising) to the firing, which the coupling
capacitors pass to the inverters, and the latch's input differential that the inverters make of it.
"""

import re
from dataclasses import dataclass

import numpy as np
from scipy import constants, stats

THERMAL_VOLTAGE_PER_KELVIN = constants.k / constants.e

# KIT MISMATCH COEFFICIENTS
# sg13g2_moslv_mismatch.lib: delvto in V um, factuo in um, dw and dl in m, each a sigma.
MOS_MISMATCH = {"sg13_lv_nmos": (3.9e-3, 0.005, 4e-9, 2e-9),
                "sg13_lv_pmos": (2.2e-3, 0.0033, 4e-9, 2e-9)}
# resistors_mod_mismatch.lib through r3_cmc: smm_rsh in % um, smm_w and smm_l in um^1.5.
RESISTOR_MISMATCH = {"rppd": (1.5, 0.01, 0.01), "rhigh": (5.0, 0.01, 0.01)}
NPN_AREA_SIGMA = 0.10           # per instance, whatever its Nx
PAIR_DEVICES = 32               # npn13G2 a side

# KIT MIM CAPACITOR
# cornerCAP.lib sets cap_carea, the area density of cmim_core (capacitors_mod.lib), to 1.5 fF/um2 in cap_typ,
# 0.9 times that in cap_bcs and 1.1 times in cap_wcs; cmim_core adds CJSW = 40 aF/um of perimeter.
MIM_AREA_F_PER_M2 = {"cap_typ": 1.5e-3, "cap_bcs": 0.9 * 1.5e-3, "cap_wcs": 1.1 * 1.5e-3}
MIM_PERIMETER_F_PER_M = 40e-12

# GROUPS OF THE OFFSET
GROUP_ORDER = ("pair", "neutralisers", "front_end", "collector_loads", "inverters", "hold_switches", "latch")
MEASURED_GROUPS = GROUP_ORDER

PROGRAMMED_EDGE = 200e3         # cells at the edges of the two ranges
UNPROGRAMMED_EDGE = 1e6


class ModelError(Exception):
    """A block result is missing or makes no physical sense."""


def positive(name, value):
    """value as a float, refused unless it is a positive finite number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a positive number, not {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value}")
    return value


@dataclass
class FrontEnd:
    """DC of the front end held in a read, at a list of cell resistances."""
    vdd: float
    rcell: np.ndarray           # Ohm, ascending
    vcell: np.ndarray           # V across the selected cell
    ibl: np.ndarray             # A into the bitline
    iref: np.ndarray            # A into the reference path
    vsn: np.ndarray             # V at the cell-side base
    vsnr: np.ndarray            # V at the reference-side base

    def check(self):
        arrays = (self.rcell, self.vcell, self.ibl, self.iref, self.vsn, self.vsnr)
        if len(self.rcell) < 2 or any(len(a) != len(self.rcell) for a in arrays):
            raise ModelError("the front-end run needs two cell values or more, each with every figure")
        if not all(np.all(np.isfinite(a)) for a in arrays):
            raise ModelError("the front-end run has a value that is not a number")
        if np.any(np.diff(self.rcell) <= 0):
            raise ModelError("the front-end cell values must ascend")
        if np.any(self.vcell <= 0) or np.any(self.iref <= 0):
            raise ModelError("the front-end run has no cell voltage or no reference current")


@dataclass
class Corner:
    """Block results at one corner, each from its own run."""
    front_end: FrontEnd
    temp_c: float
    sink_gm_over_id: float              # 1/V
    pair_gain: float                    # gm*Rc
    settled_1m: float                   # s_fire of the 1 M edge read after the history, change at firing over final
    settled_200k: float                 # s_fire of the 200 k edge read after the same history
    noise_collectors_v: float           # rms at the collectors over the read's band, from .noise
    coupling_farads: float              # C_c, one coupling capacitor
    inverter_farads: float              # C_in, one inverter's input
    sensitivities: list                 # Sensitivity of each perturbed read, and the latch's estimate
    fire_per_pct: float                 # V at the bases for 1% of cell conductance, at the transistor trip
    chain_gain: float                   # latch input per volt of collector change at firing, at the trip

    def check(self):
        self.front_end.check()
        groups = {item.group for item in self.sensitivities}
        missing = [group for group in MEASURED_GROUPS if group not in groups]
        if missing:
            raise ModelError(f"no offset term for {', '.join(missing)}")
        unknown = sorted(groups - set(GROUP_ORDER))
        if unknown:
            raise ModelError(f"offset terms of unknown groups {', '.join(unknown)}")
        for item in self.sensitivities:
            if not np.isfinite(item.volts_per_unit) or not np.isfinite(item.sigma) or item.sigma <= 0:
                raise ModelError(f"perturbed read {item.name} gave {item.volts_per_unit} V a unit "
                                 f"against a sigma of {item.sigma}")
        if not np.isfinite(self.fire_per_pct) or self.fire_per_pct == 0:
            raise ModelError(f"slope at firing of {self.fire_per_pct} V per %")
        for name in ("sink_gm_over_id", "pair_gain", "noise_collectors_v", "coupling_farads", "chain_gain"):
            positive(name, getattr(self, name))
        if not np.isfinite(self.inverter_farads) or self.inverter_farads < 0:
            raise ModelError(f"inverter_farads must be a capacitance, not {self.inverter_farads}")
        if not np.isfinite(self.temp_c) or self.temp_c <= -273.15:
            raise ModelError(f"temp_c of {self.temp_c}")
        for name in ("settled_1m", "settled_200k"):
            value = getattr(self, name)
            # negative when the read still points the wrong way at firing, which the margin then carries
            if not np.isfinite(value) or not -1.5 <= value <= 1.5:
                raise ModelError(f"{name} must be a fraction, not {value}")


# TRIP RESISTANCE

def cell_current(fe):
    return fe.vcell / fe.rcell


def leakage(fe):
    """I_leak, current into the bitline that does not pass the selected cell."""
    return float(np.mean(fe.ibl - cell_current(fe)))


def reference_current(fe):
    """I_ref, the reference path's current at its own clamp level."""
    return float(np.mean(fe.iref))


def cell_voltage(fe, rcell):
    """V_cell, the clamp level less the access drop, interpolated in cell conductance."""
    conductance = 1 / fe.rcell
    order = np.argsort(conductance)
    return float(np.interp(1 / rcell, conductance[order], fe.vcell[order]))


def trip_resistance(fe):
    """R_trip = V_cell(R_trip) / (I_ref - I_leak)."""
    current = reference_current(fe) - leakage(fe)
    if current <= 0:
        raise ModelError("the leakage exceeds the reference current, so no cell reads 0")
    rtrip = float(np.median(fe.rcell))
    for _ in range(30):
        rtrip = cell_voltage(fe, rtrip) / current
    return rtrip


# DIFFERENTIAL AT THE BASES

def transresistance(fe):
    """R_T = d(V_SNR - V_SN) / d(I_cell), across the run's outer cells."""
    differential = fe.vsnr - fe.vsn
    current = cell_current(fe)
    return float((differential[0] - differential[-1]) / (current[0] - current[-1]))


def final_differential(fe, rcell):
    """dV_final = R_T (V_cell / R + I_leak - I_ref), positive for a cell that reads 1."""
    return transresistance(fe) * (cell_voltage(fe, rcell) / rcell + leakage(fe) - reference_current(fe))


def fire_differential(fe, rcell, settled):
    """dV_fire = s_fire dV_final, the collectors' change from release to firing referred to the bases.

    s_fire is that change over its final value (the inverters held to the end), read after one history.
    """
    return settled * final_differential(fe, rcell)


# OFFSET AT THE BASES

def thermal_voltage(temp_c):
    return THERMAL_VOLTAGE_PER_KELVIN * (temp_c + 273.15)


def pair_offset(temp_c, devices=PAIR_DEVICES):
    """sigma_pair = sqrt(2) V_T sigma_area / sqrt(N), the pair's Vbe offset before the join stores it."""
    return np.sqrt(2) * thermal_voltage(temp_c) * NPN_AREA_SIGMA / np.sqrt(devices)


def threshold_sigma_mv(model, w, l):
    """Kit sigma of one instance's threshold alone in mV: delvto / sqrt(w l)."""
    return 1e3 * MOS_MISMATCH[model][0] / (np.sqrt(w * l) * 1e6)


def mos_sigma_mv(model, w, l, gm_over_id):
    """Kit sigma of one instance's threshold in mV, with factuo, dw and dl taken in through gm/Id."""
    delvto, factuo, dw, dl = MOS_MISMATCH[model]
    area = np.sqrt(w * l) * 1e6
    current = np.sqrt((factuo / area) ** 2 + (dw / w) ** 2 + (dl / l) ** 2)
    return 1e3 * float(np.hypot(delvto / area, current / gm_over_id))


def resistor_sigma_pct(model, w, l):
    """Kit sigma of one instance's resistance in percent: sheet, width and length terms of r3_cmc."""
    sheet, width, length = RESISTOR_MISMATCH[model]
    w_um, l_um = w * 1e6, l * 1e6
    return float(np.sqrt((sheet / np.sqrt(w_um * l_um)) ** 2 + (100 * width / np.sqrt(l_um) / w_um) ** 2
                         + (100 * length / np.sqrt(w_um) / l_um) ** 2))


def total_gm(fingers, operating):
    gm = 0.0
    for finger in fingers:
        key = f"{finger.cell}.{finger.instance}"
        if key not in operating:
            raise ModelError(f"no gm/Id for {key}")
        gm += operating[key][0]
    return gm


def device_sigma(fingers, operating):
    """One device drawn as parallel fingers (mV) or series segments (%), each with its own kit draw.

    operating maps cell.instance to (gm, Id) held in a read. Fingers share a threshold offset by their gm.
    """
    if not fingers:
        raise ModelError("a device with no instances")
    if all(finger.model in MOS_MISMATCH for finger in fingers):
        total = total_gm(fingers, operating)
        terms = []
        for finger in fingers:
            gm, current = operating[f"{finger.cell}.{finger.instance}"]
            terms.append(gm / total * mos_sigma_mv(finger.model, finger.w, finger.l, gm / current))
    elif all(finger.model in RESISTOR_MISMATCH for finger in fingers):
        total = sum(finger.l for finger in fingers)
        terms = [finger.l / total * resistor_sigma_pct(finger.model, finger.w, finger.l) for finger in fingers]
    else:
        raise ModelError(f"no kit mismatch for {', '.join(sorted({finger.model for finger in fingers}))}")
    return float(np.sqrt(np.sum(np.square(terms))))


def devices_sigma(devices, operating):
    """Root sum of the devices that share one sensitivity, the first being the perturbed one.

    A MOS term is referred to the first device's gate by the ratio of their gm, as for the load and the input
    of one stage, which carry the same current.
    """
    terms = []
    for fingers in devices:
        scale = 1.0
        if fingers[0].model in MOS_MISMATCH:
            scale = total_gm(fingers, operating) / total_gm(devices[0], operating)
        terms.append(scale * device_sigma(fingers, operating))
    return float(np.sqrt(np.sum(np.square(terms))))


def switches_sigma(devices):
    """Root sum of the threshold sigmas of switches, in mV, fingers weighted by their width.

    A switch carries no current where it is held (no gm/Id to read), and it acts on the decision through the
    channel charge that it leaves when it opens, which its threshold sets.
    """
    terms = []
    for fingers in devices:
        if not fingers or any(finger.model not in MOS_MISMATCH for finger in fingers):
            raise ModelError("a switch must be a kit MOS")
        width = sum(finger.w for finger in fingers)
        terms.append(np.sqrt(sum((finger.w / width * threshold_sigma_mv(finger.model, finger.w, finger.l)) ** 2
                                 for finger in fingers)))
    return float(np.sqrt(np.sum(np.square(terms))))


def latch_offset_mv(nmos_sigmas, pmos_sigmas, gm_nmos, gm_pmos):
    """The cross-coupled pair's own offset in mV, as a differential at the inverter outputs.

    sigma_latch = sqrt((gm_n sigma_n)^2 + (gm_p sigma_p)^2) / (gm_n + gm_p), with sigma_n the root sum of the two
    NMOS' sigmas (XMLN1, XMLN2) and sigma_p of the two PMOS', each side being an inverter whose trip point moves
    by the gm-weighted mean of its devices' threshold offsets. An estimate from the kit's coefficients, not a read:
    the firing's latch input cannot show the offset of the latch that it feeds.
    """
    gm_nmos, gm_pmos = positive("gm_nmos", gm_nmos), positive("gm_pmos", gm_pmos)
    sigma_n = float(np.sqrt(np.sum(np.square(nmos_sigmas))))
    sigma_p = float(np.sqrt(np.sum(np.square(pmos_sigmas))))
    return float(np.hypot(gm_nmos * sigma_n, gm_pmos * sigma_p) / (gm_nmos + gm_pmos))


def chain_referred(latch_volts, chain_gain, pair_gain):
    """A change of the latch input referred to the bases: dV_latch / (chain gain x gm Rc)."""
    return latch_volts / positive("chain_gain", chain_gain) / positive("pair_gain", pair_gain)


@dataclass
class Sensitivity:
    """One offset source: the decision's change, referred to the bases at the firing, per unit (mV of
    threshold or base voltage, % of resistance or capacitance), and the kit sigma, in the same unit, of the
    devices that it stands for."""
    name: str
    group: str
    volts_per_unit: float       # input-referred at the firing
    sigma: float

    @property
    def term(self):
        return abs(self.volts_per_unit) * self.sigma


def group_terms(corner):
    """Each group's input-referred offset at the firing, in V."""
    terms = {}
    for item in corner.sensitivities:
        terms[item.group] = float(np.hypot(terms.get(item.group, 0.0), item.term))
    return {group: terms[group] for group in GROUP_ORDER if group in terms}


def trip_sigma(term, fire_per_pct, rtrip):
    """The trip sigma in Ohm that an input-referred term at the firing stands for."""
    return term / abs(fire_per_pct) * rtrip / 100


def offset_sigma(corner):
    """sigma_os, root sum of the group terms at the firing."""
    return float(np.sqrt(sum(term ** 2 for term in group_terms(corner).values())))


# NOISE

def mim_capacitance(w, l, area_density, perimeter_density=MIM_PERIMETER_F_PER_M):
    """C = cap_carea w l + CJSW 2 (w + l), the kit's cmim_core."""
    return area_density * w * l + perimeter_density * 2 * (w + l)


def mim_area_density(header):
    """cap_carea in F/m2 of the corner that a run's header takes from cornerCAP.lib."""
    sections = re.findall(r"^\s*\.lib\s+\S*cornerCAP\.lib\s+(\w+)", header, re.IGNORECASE | re.MULTILINE)
    if len(sections) != 1:
        raise ModelError(f"the header takes {len(sections)} sections of cornerCAP.lib, one is needed")
    section = re.sub(r"_(mismatch|stat)$", "", sections[0].lower())
    if section not in MIM_AREA_F_PER_M2:
        raise ModelError(f"no MIM density for section {sections[0]} of cornerCAP.lib")
    return MIM_AREA_F_PER_M2[section]


def inverter_input(coupling, divider):
    """C_in = C_c (1 / divider - 1), from the coupling divider C_c / (C_c + C_in)."""
    coupling = positive("coupling capacitance", coupling)
    if not np.isfinite(divider) or not 0 < divider <= 1:
        raise ModelError(f"coupling divider of {divider}, not a fraction")
    return coupling * (1 / divider - 1)


def kt_c_collectors(temp_c, coupling, inverter):
    """sqrt(2 k T (C_c + C_in)) / C_c: the charge that both hold switches leave on the inverter inputs when they
    open, sqrt(k T (C_c + C_in)) a side, referred to the collectors through the coupling divider."""
    kelvin = temp_c + 273.15
    return float(np.sqrt(2 * constants.k * kelvin * (coupling + inverter)) / coupling)


def noise_sigma(corner):
    """sigma_n, the collectors' noise and the coupling's kT/C referred to the bases through gm Rc.

    ngspice's devices make no noise in a transient, so this is an estimate: the collectors' .noise over the
    read's band with the circuit frozen halfway through a read, and the kT/C that the hold switches sample.
    """
    sampled = kt_c_collectors(corner.temp_c, corner.coupling_farads, corner.inverter_farads)
    return float(np.hypot(corner.noise_collectors_v, sampled)) / corner.pair_gain


# FAILURE

def failure_probability(margin, sigma):
    """P_fail = Phi(-dV_fire / sigma), the read deciding against its cell."""
    if not sigma > 0:
        raise ModelError("sigma must be positive")
    return float(stats.norm.sf(margin / sigma))


@dataclass
class Result:
    trip: float
    offset: float
    noise: float
    margin_programmed: float
    margin_unprogrammed: float
    fail_programmed: float
    fail_unprogrammed: float

    @property
    def sigma(self):
        return float(np.hypot(self.offset, self.noise))

    @property
    def fail(self):
        """The worse of the two edge cells."""
        return max(self.fail_programmed, self.fail_unprogrammed)


def evaluate(corner):
    corner.check()
    fe = corner.front_end
    trip = trip_resistance(fe)
    offset = offset_sigma(corner)
    noise = noise_sigma(corner)
    sigma = float(np.hypot(offset, noise))
    programmed = fire_differential(fe, PROGRAMMED_EDGE, corner.settled_200k)
    unprogrammed = -fire_differential(fe, UNPROGRAMMED_EDGE, corner.settled_1m)
    return Result(trip, offset, noise, programmed, unprogrammed,
                  failure_probability(programmed, sigma), failure_probability(unprogrammed, sigma))


def trip_error_pct(model_trip, transistor_trip):
    """|R_model - R_transistor| / R_transistor, in percent."""
    if transistor_trip <= 0 or model_trip <= 0:
        raise ModelError("trip resistances must be positive")
    return 100 * abs(model_trip - transistor_trip) / transistor_trip
