"""Read-path model of Kayread: trip resistance, offset, noise and read-failure probability at one corner."""

from dataclasses import dataclass

import numpy as np
from scipy import constants, stats

THERMAL_VOLTAGE_PER_KELVIN = constants.k / constants.e

# KIT MISMATCH COEFFICIENTS
# From the ngspice mismatch parameters of the IHP SG13G2 open PDK (sg13_lv devices, rppd, rhigh, npn13G2).
# The resistor spreads are taken as a relative sigma for 1 um2 of resistor, scaled by the root of its area.
NMOS_AVT = 3.9e-3 * 1e-6        # V m
PMOS_AVT = 2.2e-3 * 1e-6        # V m
RPPD_AR = 1.5e-2 * 1e-6         # m, relative
RHIGH_AR = 5e-2 * 1e-6          # m, relative
NPN_AREA_SIGMA = 0.10           # per instance, whatever its Nx

# DEVICE AREAS OF THE READ PATH
PAIR_DEVICES = 32               # npn13G2 a side
SINK_AREA = 3e-6 * 30e-6        # standing sink
CLAMP_AREA = 20e-6 * 1e-6
LOAD_AREA = 1e-6 * 154e-6       # rppd sense load
REFERENCE_AREA = 0.5e-6 * 148.2e-6
SQUARER_N_AREA = 8e-6 * 1e-6    # first-stage input and its diode side
SQUARER_P_AREA = 16e-6 * 0.5e-6

PROGRAMMED_EDGE = 200e3         # cells at the edges of the two ranges
UNPROGRAMMED_EDGE = 1e6


class ModelError(Exception):
    """A block result is missing or makes no physical sense."""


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
    settled_after_programmed: float     # 1 M read after 50 k: collectors at release over their held value
    settled_after_open: float           # 200 k read after 10 M
    noise_collectors_v: float           # rms at the collectors over the read's band

    def check(self):
        self.front_end.check()
        for name in ("sink_gm_over_id", "pair_gain", "noise_collectors_v"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value}")
        for name in ("settled_after_programmed", "settled_after_open"):
            value = getattr(self, name)
            # negative when the read still points the wrong way at release, which the margin then carries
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


def release_differential(fe, rcell, settled):
    """dV_rel = s_rel dV_final, the collector differential at release referred to the bases.

    s_rel is the collectors' settled fraction at release (BAL_N rising) after the worst preceding read.
    """
    return settled * final_differential(fe, rcell)


# OFFSET AT THE BASES

def thermal_voltage(temp_c):
    return THERMAL_VOLTAGE_PER_KELVIN * (temp_c + 273.15)


def pair_offset(temp_c, devices=PAIR_DEVICES):
    """sigma_pair = sqrt(2) V_T sigma_area / sqrt(N)."""
    return np.sqrt(2) * thermal_voltage(temp_c) * NPN_AREA_SIGMA / np.sqrt(devices)


def squarer_offset(pair_gain):
    """sigma_sq = sigma_in / (gm Rc), sigma_in of the first stage's NMOS pair and PMOS load."""
    nmos = NMOS_AVT / np.sqrt(SQUARER_N_AREA)
    pmos = PMOS_AVT / np.sqrt(SQUARER_P_AREA)
    return np.sqrt(2 * (nmos ** 2 + pmos ** 2)) / pair_gain


def standing_current(fe):
    """I_stand, the rest of the reference side's load current (base current included)."""
    drop = fe.vdd - fe.vsnr
    return float(np.mean(drop) / transresistance(fe) - reference_current(fe))


def front_end_offset(fe, sink_gm_over_id, rtrip):
    """sigma_fe: the two sinks, the two clamps, the two loads and the reference resistor, at the trip."""
    rt = transresistance(fe)
    iref = reference_current(fe)
    stand = standing_current(fe)
    sink = stand * sink_gm_over_id * NMOS_AVT / np.sqrt(SINK_AREA)
    clamp = NMOS_AVT / np.sqrt(CLAMP_AREA) / rtrip
    load = RPPD_AR / np.sqrt(LOAD_AREA) * (iref + stand)
    reference = RHIGH_AR / np.sqrt(REFERENCE_AREA) * iref
    return rt * np.sqrt(2 * sink ** 2 + 2 * clamp ** 2 + 2 * load ** 2 + reference ** 2)


def offset_sigma(corner, rtrip):
    """sigma_os = sqrt(sigma_pair^2 + sigma_sq^2 + sigma_fe^2)."""
    return float(np.sqrt(pair_offset(corner.temp_c) ** 2 + squarer_offset(corner.pair_gain) ** 2
                         + front_end_offset(corner.front_end, corner.sink_gm_over_id, rtrip) ** 2))


# NOISE AND FAILURE

def noise_sigma(corner):
    """sigma_n, the collectors' noise referred to the bases through gm Rc."""
    return corner.noise_collectors_v / corner.pair_gain


def failure_probability(margin, sigma):
    """P_fail = Phi(-dV_rel / sigma), the read deciding against its cell."""
    if sigma <= 0:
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
    offset = offset_sigma(corner, trip)
    noise = noise_sigma(corner)
    sigma = float(np.hypot(offset, noise))
    programmed = release_differential(fe, PROGRAMMED_EDGE, corner.settled_after_open)
    unprogrammed = -release_differential(fe, UNPROGRAMMED_EDGE, corner.settled_after_programmed)
    return Result(trip, offset, noise, programmed, unprogrammed,
                  failure_probability(programmed, sigma), failure_probability(unprogrammed, sigma))


def trip_error_pct(model_trip, transistor_trip):
    """|R_model - R_transistor| / R_transistor, in percent."""
    if transistor_trip <= 0 or model_trip <= 0:
        raise ModelError("trip resistances must be positive")
    return 100 * abs(model_trip - transistor_trip) / transistor_trip
