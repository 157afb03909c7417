# ----------------------------------------------------------------------------
# damsac_model.py   behavioural model of the damsac conversion
# ----------------------------------------------------------------------------
"""Phase-by-phase model of one damsac conversion.

Voltages are differential and relative to vcm. Every function works on
arrays, so a whole record converts at once. kT/C noise is drawn at each
sampling event from the generator passed in; with no generator the
conversion is noiseless.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
VREF = 0.8
FULL_SCALE_BITS = 10


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    # conversion
    gain: int = 1
    bits: int = 10

    # ratios
    cvar_cint: float = 1.0          # Cvar/Cint at the selected gain
    c2_cint: float = 1.0            # C2/Cint
    share_p: float = 0.5            # (C1 + Cx1)/(C1 + Cx1 + C2 + Cx2), p side
    share_n: float = 0.5            # the same, n side
    subtract_charge: float = 0.0    # switch charge of a subtracting step and its Phi1, at the output, V
    add_charge: float = 0.0         # the same, adding step
    step_misfit: float = 0.0        # rms misfit of the measured steps to the step equation, V
    ota_gain: float = np.inf        # OTA open-loop gain, V/V

    # residual offsets
    transfer_offset: float = 0.0    # integrator output after Phi_in at zero input, V
    comp_offset: float = 0.0        # comparator, referred to the integrator output, V

    # noise
    temperature: float = 300.15     # K
    cvar: float = 1e-12             # F, at the selected gain
    cint: float = 1e-12
    coff: float = 1e-12
    c1: float = 1e-12
    c2: float = 1e-12
    cstore: float = 0.5e-12         # comparator storage capacitor
    decision_noise: float = 0.0     # V rms at the integrator output, a .noise estimate


@dataclass
class State:
    sampled: np.ndarray             # input as held on Cvar
    sum_p: np.ndarray               # summing-node errors, stored on Coff
    sum_n: np.ndarray
    vout: np.ndarray                # integrator output
    x1_p: np.ndarray                # C1 top plates
    x1_n: np.ndarray
    x2_p: np.ndarray                # C2 top plates after their reset
    x2_n: np.ndarray
    comp_zero: np.ndarray           # comparator zero, stored on its capacitors


def ktc(capacitance, params):
    """rms voltage of one kT/C event on one side"""
    return np.sqrt(BOLTZMANN * params.temperature / capacitance)


def draw(rng, sigma, size):
    if rng is None or sigma == 0:
        return np.zeros(size)
    return rng.normal(0.0, sigma, size)


def closed_loop(load_ratio, params):
    """Charge-transfer accuracy of the integrator, load_ratio = C_in/Cint"""
    return 1.0 / (1.0 + (1.0 + load_ratio) / params.ota_gain)


# ----------------------------------------------------------------------------
# PhiS: sample, reset and store
# ----------------------------------------------------------------------------

def sample(vin, params, rng=None):
    size = np.shape(vin)
    two_sided = np.sqrt(2.0)

    # input on Cvar, bottom-plate sampled
    sampled = vin + draw(rng, two_sided * ktc(params.cvar, params), size)

    # Coff holds the OTA offset, and its kT/C stays on the summing nodes
    sum_p = draw(rng, ktc(params.coff, params), size)
    sum_n = draw(rng, ktc(params.coff, params), size)

    # Cint reset, both plates at vcm
    vout = draw(rng, two_sided * ktc(params.cint, params), size)

    # C1 charged to vrefp and vrefn, one side each
    x1_p = VREF / 2 + draw(rng, ktc(params.c1, params), size)
    x1_n = -VREF / 2 + draw(rng, ktc(params.c1, params), size)

    # comparator offset storage
    comp_zero = params.comp_offset + draw(rng, two_sided * ktc(params.cstore, params), size)

    zeros = np.zeros(size)
    return State(sampled, sum_p, sum_n, vout, x1_p, x1_n, zeros.copy(), zeros.copy(), comp_zero)


# ----------------------------------------------------------------------------
# Phi_in: input charge onto Cint
# ----------------------------------------------------------------------------

def transfer(state, params):
    # vout = [G vin + (1 + G) u] / (1 + (1 + G)/A) + offset
    g = params.cvar_cint
    moved = g * state.sampled + (1.0 + g) * (state.sum_p - state.sum_n)
    state.vout = state.vout + closed_loop(g, params) * moved + params.transfer_offset
    return state


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def compare(state, params, rng=None):
    noise = draw(rng, params.decision_noise, np.shape(state.vout))
    return state.vout + state.comp_zero + noise > 0.0


# ----------------------------------------------------------------------------
# Phi1: C2 reset
# ----------------------------------------------------------------------------

def reset_c2(state, params, rng=None):
    size = np.shape(state.vout)
    state.x2_p = draw(rng, ktc(params.c2, params), size)
    state.x2_n = draw(rng, ktc(params.c2, params), size)
    return state


# ----------------------------------------------------------------------------
# Phi2: C1/C2 share and step into Cint
# ----------------------------------------------------------------------------

def share(x1, x2, y2, ratio, params, rng=None):
    """C1/C2 share on one side with C2's bottom plate at y2; new x1 and x2"""
    shared = ratio * x1 + (1.0 - ratio) * (x2 + y2)

    # the share switch opens with kT/C of C1 and C2 in series across it
    c_series = params.c1 * params.c2 / (params.c1 + params.c2)
    charge = draw(rng, np.sqrt(BOLTZMANN * params.temperature * c_series), np.shape(x1))
    return shared + charge / params.c1, shared - charge / params.c2


def step(state, decision, params, rng=None):
    # A subtracting step crosses the C2 bottom plates to the far summing nodes.
    y2_p = np.where(decision, state.sum_n, state.sum_p)
    y2_n = np.where(decision, state.sum_p, state.sum_n)

    reset_p, reset_n = state.x2_p, state.x2_n
    state.x1_p, state.x2_p = share(state.x1_p, reset_p, y2_p, params.share_p, params, rng)
    state.x1_n, state.x2_n = share(state.x1_n, reset_n, y2_n, params.share_n, params, rng)

    # charge through C2 into the summing nodes, subtracted after a 1, and the
    # charge of the switches that each polarity closes
    moved = (state.x2_p - y2_p - reset_p) - (state.x2_n - y2_n - reset_n)
    polarity = np.where(decision, -1.0, 1.0)
    switches = np.where(decision, params.subtract_charge, params.add_charge)
    loop = closed_loop(params.c2_cint, params)
    state.vout = state.vout + polarity * loop * params.c2_cint * moved + switches
    return state


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def convert(vin, params, rng=None):
    """Codes for an array of differential inputs, MSB-aligned to 10 bits, or
    to the conversion's own bits above 10"""
    vin = np.asarray(vin, dtype=float)
    width = max(FULL_SCALE_BITS, params.bits)
    state = transfer(sample(vin, params, rng), params)
    code = np.zeros(np.shape(vin), dtype=np.int64)

    for k in range(1, params.bits + 1):
        decision = compare(state, params, rng)
        code += decision.astype(np.int64) << (width - k)
        if k < params.bits:
            state = reset_c2(state, params, rng)
            state = step(state, decision, params, rng)

    return code
