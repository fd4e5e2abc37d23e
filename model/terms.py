"""MOSH error and noise model: the held output of one sample, term by term.

Each function is one term, with its equation and the block simulation that gives its
parameter. Voltages are differential unless a name says a side; SI units throughout.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
R_SOURCE = 1e3          # the specification's source resistance, a side
VCM = 0.9               # input and output common mode
T_HOLD = 2.5e-6         # hold phase at 200 kS/s, 50 % clock


@dataclass
class Parameters:
    """Everything the model takes from block simulations at one corner."""
    ota_vout: np.ndarray    # ota_dc: output of the OTA in hold ...
    ota_vin: np.ndarray     # ... and the input difference that holds it, V(INP) - V(INN)
    beta: float             # hold: |T| / |A| at 10 Hz, Cs against all the capacitance at SUMx
    c_s: float              # track: Cs from the current through S3
    c_track: np.ndarray     # track: Cs + Cbp at each level of ron_level, all that the source charges
    c_same: float           # extracted netlist: SUMP-OUTP (and SUMN-OUTN)
    c_cross: float          # extracted netlist: SUMP-OUTN (and SUMN-OUTP)
    ron_level: np.ndarray   # track: input level a side ...
    ron: np.ndarray         # ... and S1's on-resistance there
    offset: float           # zero: held output at zero input
    f_cross: float          # hold: crossover frequency of the hold loop
    pm_deg: float           # hold: its phase margin
    noise_freq: np.ndarray  # hold: output noise density in hold ...
    noise_density: np.ndarray
    temp_c: float           # the corner's temperature


def ota_input(vout, params):
    """G(v): the OTA's input difference that holds output v, less its value at zero.

    The model's gain and residual both come from this curve, a DC sweep of the OTA in its
    hold configuration (model/decks/ota_dc.sp); G(v) = v / A(v) for the OTA's large-signal
    gain A(v). Its value at zero belongs to the offset, which the zero-input run measures.
    """
    curve = np.interp(vout, params.ota_vout, params.ota_vin,
                      left=np.nan, right=np.nan)
    zero = np.interp(0.0, params.ota_vout, params.ota_vin)
    if np.any(np.isnan(curve)):
        raise ValueError("output outside the OTA sweep")
    return curve - zero


def dc_gain(params, span=0.01):
    """A0 = dv / dG at zero output, from the same sweep (ota_dc)."""
    return 2 * span / (ota_input(span, params) - ota_input(-span, params))


def gain_term(vout, params):
    """Linear error of the finite loop gain: -v / (A0 beta).

    A0 from the ota_dc sweep, beta from the hold loop (hold.sp, Tian's method).
    """
    return -vout / (dc_gain(params) * params.beta)


def residual_term(vout, params):
    """What the gain curve leaves after its tangent at zero: -(G(v) - v/A0) / beta.

    The OTA's gain falls as its output swings, so this bends the transfer at the ends
    (ota_dc sweep, beta from hold).
    """
    return -(ota_input(vout, params) - vout / dc_gain(params)) / params.beta


def coupling_gain(params):
    """SUMx-to-OUTx capacitance bypassing Cs: gain Cs / (Cs + C_same - C_cross) (RV-8).

    S4 holds both outputs at VCM in track, so a capacitance from SUMP straight to OUTP
    feeds back in hold beside Cs, and the loop does not divide it down. C_same and C_cross
    are read from the simulated netlist of the sampler, Cs from the track run.
    """
    return params.c_s / (params.c_s + params.c_same - params.c_cross)


def offset_term(params):
    """Held output at zero input (zero.sp: whole circuit, both inputs at VCM).

    Coupling asymmetry between the halves and the OTA's systematic offset (DR-5); the
    model carries no mismatch (RV-10).
    """
    return params.offset


def ron_at(level, params):
    """On-resistance of the input switch (S1 and Msw) at an input level a side, from the ron transient."""
    if np.any(level < params.ron_level[0]) or np.any(level > params.ron_level[-1]):
        raise ValueError("input level outside the S1 sweep")
    return np.interp(level, params.ron_level, params.ron)


def track_capacitance_at(level, params):
    """Cs + Cbp(v) at an input level a side, from the ron transient (benches/ron.sp).

    The switches' junctions at the bottom plate and the input vary with the level by about
    2 % of the whole, so the capacitance is taken at each level like Ron.
    """
    if np.any(level < params.ron_level[0]) or np.any(level > params.ron_level[-1]):
        raise ValueError("input level outside the S1 sweep")
    return np.interp(level, params.ron_level, params.c_track)


def tracking_error(level, slope, params):
    """Lag of one side's sampled voltage behind its input: -(R_source + Ron(v)) (Cs + Cbp(v)) dv/dt.

    S3 holds the top plate at VCMI in track, so the bottom plate's node (Cs + Cbp, the
    track run's c_track) charges through the 1 kOhm source and S1. The lag is constant but
    for Ron(v) and Cbp(v), so the part that follows them is the tracking distortion.
    """
    return -(R_SOURCE + ron_at(level, params)) * track_capacitance_at(level, params) * slope


def sampled_input(x, dxdt, params):
    """Differential voltage that S3's opening leaves on Cs: both sides' tracking errors.

    Side P tracks VCM + x/2 and side N tracks VCM - x/2.
    """
    lag_p = tracking_error(VCM + x / 2, dxdt / 2, params)
    lag_n = tracking_error(VCM - x / 2, -dxdt / 2, params)
    return x + lag_p - lag_n


def settling_factor(params, t_hold=T_HOLD):
    """Fraction of the held value still to settle at the end of the hold.

    Each hold starts from zero (S4), so the output steps by the whole held value. The hold
    loop as T(s) = wu / (s (1 + s/p2)), with p2 = wc / tan(90 deg - PM) and
    wu = wc sqrt(1 + (wc/p2)^2) from the crossover wc and phase margin PM of the hold run;
    the closed loop's step error is (s2 exp(s1 t) - s1 exp(s2 t)) / (s2 - s1) over the poles
    s1, s2 of s^2 + p2 s + wu p2. Slewing is not modelled: the transistor step bench
    covers the full-scale step. A phase margin of 90 deg or more is taken as one pole,
    exp(-wc t).
    """
    wc = 2 * math.pi * params.f_cross
    if params.pm_deg >= 90:
        return math.exp(-wc * t_hold)
    p2 = wc / math.tan(math.radians(90 - params.pm_deg))
    wu = wc * math.sqrt(1 + (wc / p2) ** 2)
    disc = complex(p2 * p2 - 4 * wu * p2) ** 0.5
    s1 = (-p2 + disc) / 2
    s2 = (-p2 - disc) / 2
    if abs(s2 - s1) < 1e-9 * abs(s1):
        return float(abs((1 - s1 * t_hold) * np.exp(s1 * t_hold)))
    error = (s2 * np.exp(s1 * t_hold) - s1 * np.exp(s2 * t_hold)) / (s2 - s1)
    return float(error.real)


def hold_transfer(sampled, params):
    """Held output from the sampled input x: y = g_c x + gain and residual terms of y, plus offset.

    Charge at SUMx in hold: the OTA needs G(y) across its inputs, which costs the output
    G(y)/beta, so y = g_c x - G(y)/beta; solved by fixed-point iteration, which contracts
    by 1/(A beta). The offset is the held output at zero input, loop included, so it is
    added to the result as it is.
    """
    x = np.asarray(sampled, dtype=float)
    g_c = coupling_gain(params)
    y = g_c * x
    for _ in range(20):
        y_next = g_c * x + gain_term(y, params) + residual_term(y, params)
        if np.max(np.abs(y_next - y)) < 1e-12:
            y = y_next
            break
        y = y_next
    else:
        raise ValueError("hold transfer did not converge")
    return y * (1 - settling_factor(params)) + offset_term(params)


def ktc_noise(params):
    """Sampled thermal noise, rms differential: sqrt(2 k T / (beta Cs)).

    When S3 opens, the top plate keeps a noise charge of variance kT (Cs + Cp) a side,
    which the flip refers to the input as kT / (beta Cs). Cs from the track run, beta from hold.
    """
    temp_k = params.temp_c + 273.15
    return math.sqrt(2 * BOLTZMANN * temp_k / (params.beta * params.c_s))


def ota_noise(params, f_start):
    """OTA, CMFB and bias noise at the held output: sqrt(integral of S_out(f) df) from f_start.

    S_out from .noise of the hold configuration (hold.sp; an estimate, since ngspice has no
    periodic noise analysis), integrated over the loop's whole bandwidth to 1 GHz; the
    flip-around's gain is one, so this is also its input-referred value.
    """
    freq = params.noise_freq
    density = params.noise_density
    if not freq[0] <= f_start < freq[-1]:
        raise ValueError(f"noise start {f_start:g} Hz outside the noise run")
    # integrate S^2 f over ln f, the density interpolated log-log at the start
    log_f = np.log(freq)
    start = math.log(f_start)
    log_s = np.interp(start, log_f, np.log(density))
    keep = log_f > start
    x = np.concatenate(([start], log_f[keep]))
    y = np.concatenate(([math.exp(2 * log_s) * f_start], density[keep] ** 2 * freq[keep]))
    return math.sqrt(float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))))


def total_noise(params, f_start):
    """Total sampled noise, rms differential, input-referred: kT/C and the OTA in quadrature."""
    return math.hypot(ktc_noise(params), ota_noise(params, f_start))


def held_output(x, dxdt, params):
    """Held differential output for input x moving at dx/dt at the sampling instant, noise-free."""
    return hold_transfer(sampled_input(np.asarray(x, dtype=float),
                                       np.asarray(dxdt, dtype=float), params), params)
