# ==============================================================================
# garpix_model.py : gain, threshold, noise and spread of the pixel
# ==============================================================================

import math
from dataclasses import dataclass

Q_E = 1.602177e-19
K_B = 1.380649e-23

# oos2 release to strobe
T_DOUBLE_SAMPLING = 8.8e-6

# The noise sweep has 200 points a decade, too coarse for the weight above
# 1 MHz, where it is replaced by its mean of 2.
WEIGHT_MEAN_ABOVE = 1e6


# ------------------------------------------------------------------------------
# Parameters from the block benches
# ------------------------------------------------------------------------------

@dataclass
class Gain:
    a1:       float   # stage 1
    div1:     float   # Cc1 division at the stage-2 input
    a2:       float   # stage 2
    div2:     float   # Cc2 division, latch on
    div2_off: float   # Cc2 division, latch in precharge


@dataclass
class Noise:
    frequency:  list   # Hz
    density:    list   # V/rtHz at the latch input, switches open
    c2:         float  # stage-2 input node, F
    c3:         float  # latch input node, F
    a12_ac:     float  # vthr to latch input in the integration configuration
    csig:       float  # signal capacitance, F
    temp_c:     float


@dataclass
class Threshold:
    cq:       float          # charge per volt of threshold, F
    vstep:    float          # threshold step of the setting, V
    residual: float          # latch-input residue of an empty cycle at vstep 0, V
    offset:   float          # latch offset in place, V


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def a12(gain):
    """Gain at the decision, latch loading Cc2."""
    return gain.a1 * gain.div1 * gain.a2 * gain.div2


def a12_off(gain):
    """Gain to the latch input before the strobe."""
    return gain.a1 * gain.div1 * gain.a2 * gain.div2_off


def volts_per_electron(gain, csig):
    """Latch-input change before the strobe for one electron on the input."""
    return a12_off(gain) * Q_E / csig


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def threshold_e(threshold, per_electron):
    """Q50 = Cq Vstep + (Vos - Vres) / g.

    The step's charge comes first, and the latch offset in place less the
    residue of the storage phases, referred through the latch-input change per
    electron, is added to it.
    """
    step_e = threshold.cq * threshold.vstep / Q_E
    return step_e + (threshold.offset - threshold.residual) / per_electron


def setting_vstep(setting_e, cq):
    """Threshold step for a setting in electrons."""
    return setting_e * Q_E / cq


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def double_sampling_weight(frequency):
    """4 sin^2(pi f T) of output-offset storage, its mean above the sweep's reach."""
    if frequency >= WEIGHT_MEAN_ABOVE:
        return 2.0
    return 4.0 * math.sin(math.pi * frequency * T_DOUBLE_SAMPLING) ** 2


def integrate(x, y):
    """Trapezoidal integral of y over x."""
    return sum(0.5 * (y[i] + y[i + 1]) * (x[i + 1] - x[i]) for i in range(len(x) - 1))


def noise_e(noise, gain):
    """sigma^2 = (chain + kT/C2 (A12/(A1 a1))^2 + kT/C3) / g^2, both sides of each node."""
    kt = K_B * (noise.temp_c + 273.15)
    weighted = [s * s * double_sampling_weight(f) for f, s in zip(noise.frequency, noise.density)]
    chain = integrate(noise.frequency, weighted)
    ktc2 = 2 * kt / noise.c2 * (noise.a12_ac / (gain.a1 * gain.div1)) ** 2
    ktc3 = 2 * kt / noise.c3
    per_electron = noise.a12_ac * Q_E / noise.csig
    return math.sqrt(chain + ktc2 + ktc3) / per_electron


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def spread_e(offsets, residuals, per_electron):
    """Threshold spread from each sample's latch offset in place and residue."""
    if len(offsets) != len(residuals):
        raise ValueError("offsets and residues of different samples")
    return sigma([(o - r) / per_electron for o, r in zip(offsets, residuals)])


# ------------------------------------------------------------------------------
# S-curve
# ------------------------------------------------------------------------------

def hit_probability(charge_e, q50_e, sigma_e):
    """P(Q) = Phi((Q - Q50) / sigma)."""
    if sigma_e <= 0:
        raise ValueError("the noise sigma must be positive")
    return 0.5 * (1.0 + math.erf((charge_e - q50_e) / (sigma_e * math.sqrt(2.0))))
