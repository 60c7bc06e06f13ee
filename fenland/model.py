# ============================================================================
# model.py  behavioural model of the modulator loop
# ============================================================================
"""Second-order feedforward loop in units of full scale (FS).

The states x1 and x2 are the differential integrator outputs divided by the
full scale, and v = +1 or -1 is the decision (BS high for +1). Each cycle
the adder and comparator decide on u[n], x1[n] and x2[n] at the end of PH1,
and both integrators then move in PH2:

    x1[n+1] = p1 x1[n] + k1 (u[n] - v[n] + offsets + noise) + g (o1 - x2[n])
    x2[n+1] = p2 x2[n] + k2 (x1[n] + o2)

with p, k and g from the OTA gains and the capacitors (coefficients()),
followed by slewing and settling (settle()) and clipping at the swing. Of
the step an OTA has not reached when PH2 ends, only the share on the
capacitors that leave its virtual ground in PH1 is lost, Cs/(Cs + Cf + Cp)
(and Cg in the first stage); the OTA settles the rest during PH1. The
noise is drawn from a seeded generator. Its OTA part is a .noise estimate
of the in-band noise, spread white over the Nyquist band.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK = 6e6

# ----------------------------------------------------------------------------
# cap_cmim sizes of the cells (W, L in m) and the kit's nominal densities
# ----------------------------------------------------------------------------
SIZES = {
    "cs1": (36.46e-6, 36.46e-6),
    "cf1": (51.59e-6, 51.59e-6),
    "cg":  (1.14e-6,  1.14e-6),
    "cs2": (18.2e-6,  18.2e-6),
    "cf2": (25.77e-6, 25.77e-6),
    "cu":  (5.72e-6,  5.72e-6),
    "cx1": (11.49e-6, 11.49e-6),
    "cx2": (11.49e-6, 11.49e-6),
}
CMIM_AREA      = 1.5e-3    # F/m2
CMIM_PERIMETER = 40e-12    # F/m


class ModelError(ValueError):
    """Parameters or inputs that the model cannot run."""


@dataclass(frozen=True)
class Stage:
    """One integrator. The offset is in series with the OTA's positive input."""
    ratio: float          # Cs/Cf
    parasitic: float      # Cp/Cf
    gain: float           # OTA DC gain, V/V (math.inf allowed)
    slew: float           # V/s differential output slew rate (math.inf allowed)
    tau: float            # s, linear settling time constant (0 allowed)
    swing: float          # V, largest differential output magnitude
    offset: float = 0.0   # V, differential input offset of the OTA


@dataclass(frozen=True)
class Loop:
    """The whole loop. The comparator decides +1 when sum + offset >= 0."""
    first: Stage
    second: Stage
    resonator: float                  # Cg/Cf1
    adder: tuple                      # (u, x1, x2) capacitor weights, F or relative
    window: float                     # s, integrating phase length
    full_scale: float = 0.5           # V differential peak, REFP - REFN
    comparator_offset: float = 0.0    # V differential at the adder output
    injection: float = 0.0            # V differential at the input
    cs1: float = 2e-12                # F per side, for kT/C
    temperature: float = 300.15       # K
    ota_noise: float = 0.0            # V rms in band, input-referred (.noise estimate)
    osr: int = 125


def cmim(width, length):
    """Nominal cap_cmim capacitance of one W x L plate, in F."""
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def ideal(resonator=True):
    """Loop of the architecture with k1 = k2 = 0.5 and ideal stages."""
    stage = Stage(ratio=0.5, parasitic=0.0, gain=math.inf, slew=math.inf,
                  tau=0.0, swing=math.inf)
    g = cmim(*SIZES["cg"]) / cmim(*SIZES["cf1"]) if resonator else 0.0
    return Loop(first=stage, second=stage, resonator=g, adder=(1.0, 4.0, 4.0),
                window=0.5 / CLOCK)


# ----------------------------------------------------------------------------
# Integrator coefficients, settling and noise
# ----------------------------------------------------------------------------
def coefficients(stage, resonator=0.0):
    """Pole p and input weights (k, g) of one integrator with a finite gain.

    The OTA drives x = A (Vos - Vg), so its virtual ground sits at
    Vg = Vos - x/A. The plates on that node in PH2 are Cf, Cp, the top plate
    of Cs (at 0 in PH1 with the input u on its far plate, at v in PH2) and
    that of Cg (at 0 in PH1 with -x2 on its far plate, crossed, at 0 in PH2).
    Their charge is conserved over PH2:

        Cf (Vg - x) + Cp Vg - Cs u + Cg x2
            = Cf (Vg' - x') + Cp Vg' + Cs (Vg' - v) + Cg Vg'

    With alpha = 1/A, k = Cs/Cf, g = Cg/Cf and c = Cp/Cf this gives

        x' (1 + alpha (1 + k + g + c))
            = x (1 + alpha (1 + c)) + k (u - v + Vos) + g (Vos - x2)

    so the OTA offset enters like an input offset through Cs, and Cg, being
    switched onto the same node, shares the denominator and adds g to it.
    """
    alpha = 0.0 if math.isinf(stage.gain) else 1.0 / stage.gain
    denominator = 1.0 + alpha * (1.0 + stage.ratio + resonator + stage.parasitic)
    pole = (1.0 + alpha * (1.0 + stage.parasitic)) / denominator
    return pole, stage.ratio / denominator, resonator / denominator


def settle(change, slew, tau, window):
    """Change reached at the end of the window for a wanted change.

    Linear settling with time constant tau leaves change exp(-T/tau) when
    |change| <= slew tau. A larger step slews for t0 = |change|/slew - tau
    first and leaves slew tau exp(-(T - t0)/tau), or moves by slew T only
    when t0 reaches the window. change and slew share one unit (V or FS).
    """
    if change == 0.0:
        return 0.0
    size = abs(change)
    if tau == 0.0:
        if size >= slew * window:
            return math.copysign(slew * window, change)
        return change
    if size <= slew * tau:
        return change * (1.0 - math.exp(-window / tau))
    start = size / slew - tau
    if start >= window:
        return math.copysign(slew * window, change)
    return change - math.copysign(slew * tau * math.exp(-(window - start) / tau), change)


def noise_sigma(loop):
    """Per-cycle rms of the white input noise, in FS.

    kT/C of Cs1 gives 4 kT/Cs1 per cycle (both phases, both sides) and the
    OTA's in-band rms gives rms^2 OSR, so that either lands in the band with
    its own in-band power.
    """
    variance = 4 * BOLTZMANN * loop.temperature / loop.cs1 + loop.ota_noise ** 2 * loop.osr
    return math.sqrt(variance) / loop.full_scale


def noise_shares(loop):
    """In-band rms of kT/C and of the OTA (.noise estimate), in V."""
    ktc = math.sqrt(4 * BOLTZMANN * loop.temperature / (loop.cs1 * loop.osr))
    return ktc, loop.ota_noise


def describe(loop):
    """Parameter lines of a loop for a bench log."""
    first, second = loop.first, loop.second
    p1, k1, g = coefficients(first, loop.resonator)
    p2, k2, _ = coefficients(second)
    ktc, ota = noise_shares(loop)
    lines = [
        f"k1 = {first.ratio:.6f}  c1 = {first.parasitic:.4f}  A1 = {first.gain:.4g}  "
        f"p1 = {p1:.6f}  k1_eff = {k1:.6f}",
        f"k2 = {second.ratio:.6f}  c2 = {second.parasitic:.4f}  A2 = {second.gain:.4g}  "
        f"p2 = {p2:.6f}  k2_eff = {k2:.6f}",
        f"g = {loop.resonator:.4e}  g_eff = {g:.4e}  adder = "
        + " : ".join(f"{weight:.4g}" for weight in loop.adder),
        f"slew1 = {first.slew:.4g} V/s  tau1 = {first.tau:.4g} s  swing1 = {first.swing:.4g} V",
        f"slew2 = {second.slew:.4g} V/s  tau2 = {second.tau:.4g} s  swing2 = {second.swing:.4g} V",
        f"window = {loop.window:.4g} s  full_scale = {loop.full_scale:.4g} V",
        f"offsets: ota1 = {first.offset:.4g} V  ota2 = {second.offset:.4g} V  "
        f"comparator = {loop.comparator_offset:.4g} V  injection = {loop.injection:.4g} V",
        f"noise in band: kT/C = {ktc * 1e6:.3f} uVrms (Cs1 = {loop.cs1:.4g} F, "
        f"T = {loop.temperature:.2f} K), OTA = {ota * 1e6:.3f} uVrms (.noise estimate), "
        f"total = {math.hypot(ktc, ota) * 1e6:.3f} uVrms (OTA part a .noise estimate)",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Capacitor mismatch
# ----------------------------------------------------------------------------
def draw(matching, rng, sizes=SIZES):
    """Relative value of both sides of every capacitor, one draw.

    matching is the relative sigma of a 1 um2 cap_cmim. As in the kit's
    mismatch model, a plate of area A gets matching / sqrt(A / 1 um2).
    """
    factors = {}
    for name, (width, length) in sizes.items():
        sigma = matching / math.sqrt(width * length * 1e12)
        factors[name] = 1.0 + sigma * rng.standard_normal(2)
    return factors


def mismatch(loop, matching, seed, sizes=SIZES):
    """The loop with its capacitor ratios carrying one seeded mismatch draw.

    Each differential ratio is the mean of its two sides' ratios. The
    parasitic ratios follow their Cf, and the kT/C capacitance follows Cs1.
    """
    factors = draw(matching, np.random.default_rng(seed), sizes)

    def ratio(top, bottom):
        return float(np.mean(factors[top] / factors[bottom]))

    first = replace(loop.first, ratio=loop.first.ratio * ratio("cs1", "cf1"),
                    parasitic=loop.first.parasitic * float(np.mean(1.0 / factors["cf1"])))
    second = replace(loop.second, ratio=loop.second.ratio * ratio("cs2", "cf2"),
                     parasitic=loop.second.parasitic * float(np.mean(1.0 / factors["cf2"])))
    adder = tuple(weight * float(np.mean(factors[name]))
                  for weight, name in zip(loop.adder, ("cu", "cx1", "cx2")))
    return replace(loop, first=first, second=second, adder=adder,
                   resonator=loop.resonator * ratio("cg", "cf1"),
                   cs1=loop.cs1 * float(np.mean(factors["cs1"])))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def _check(loop, inputs):
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError("the inputs must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ModelError("an input is not finite")
    for stage in (loop.first, loop.second):
        if not stage.gain > 0 or not stage.slew > 0 or not stage.tau >= 0 or not stage.swing > 0:
            raise ModelError(f"a stage cannot run: {stage}")
    if not loop.full_scale > 0 or not loop.window > 0 or not sum(loop.adder) > 0:
        raise ModelError("the full scale, window and adder weights must be positive")
    return values


def trace(loop, inputs, seed=None):
    """Bits and states of every cycle: (v, x1, x2, y).

    x1 and x2 are the states at the start of each cycle (FS) and y is the
    adder's sum in V at the comparator, without the comparator offset.
    """
    values = _check(loop, inputs)
    cycles = values.size
    scale = loop.full_scale
    first, second = loop.first, loop.second

    p1, k1, g = coefficients(first, loop.resonator)
    p2, k2, _ = coefficients(second)
    o1 = first.offset / scale
    o2 = second.offset / scale
    bias1 = k1 * (o1 + loop.injection / scale) + g * o1
    bias2 = k2 * o2

    total = float(sum(loop.adder))
    wu, w1, w2 = (scale * weight / total for weight in loop.adder)
    threshold = -loop.comparator_offset

    # Share of an unsettled step that is lost: only the charge on the
    # capacitors that leave the virtual ground in PH1 (Cs, and Cg in the
    # first stage); the OTA settles the rest on Cf and Cp during PH1.
    lost1 = (first.ratio + loop.resonator) / (1.0 + first.ratio + loop.resonator
                                             + first.parasitic)
    lost2 = second.ratio / (1.0 + second.ratio + second.parasitic)

    window = loop.window
    slew1, tau1, limit1 = first.slew / scale, first.tau, first.swing / scale
    slew2, tau2, limit2 = second.slew / scale, second.tau, second.swing / scale
    exact1 = math.isinf(slew1) and tau1 == 0.0
    exact2 = math.isinf(slew2) and tau2 == 0.0

    if seed is None:
        noise = [0.0] * cycles
    else:
        noise = (np.random.default_rng(seed).standard_normal(cycles)
                 * (k1 * noise_sigma(loop))).tolist()

    bits = np.empty(cycles, dtype=np.int8)
    first_states = np.empty(cycles)
    second_states = np.empty(cycles)
    sums = np.empty(cycles)
    x1 = x2 = 0.0
    for n, u in enumerate(values.tolist()):
        first_states[n] = x1
        second_states[n] = x2

        # decision at the end of PH1
        y = wu * u + w1 * x1 + w2 * x2
        sums[n] = y
        v = 1 if y >= threshold else -1
        bits[n] = v

        # integration in PH2
        wanted1 = p1 * x1 + k1 * (u - v) + bias1 + noise[n] - g * x2 - x1
        wanted2 = p2 * x2 + k2 * x1 + bias2 - x2
        if not exact1:
            wanted1 -= (wanted1 - settle(wanted1, slew1, tau1, window)) * lost1
        if not exact2:
            wanted2 -= (wanted2 - settle(wanted2, slew2, tau2, window)) * lost2
        x1 = min(max(x1 + wanted1, -limit1), limit1)
        x2 = min(max(x2 + wanted2, -limit2), limit2)

    # an unclipped loop that diverges ends in inf or NaN, never in a result
    if not (math.isfinite(x1) and math.isfinite(x2)):
        raise ModelError("the loop diverged: a state is not finite")
    return bits, first_states, second_states, sums


def run(loop, inputs, seed=None):
    """Bit stream (+1/-1, int8) from zero states; seed None is noiseless."""
    return trace(loop, inputs, seed)[0]


def tone(cycles=65536, periods=51, amplitude_fs=0.5):
    """Coherent sine input with zero start phase, in FS."""
    n = np.arange(cycles)
    return amplitude_fs * np.sin(2 * np.pi * periods * n / cycles)


def tone_record(loop, seed=None, settle_cycles=64, cycles=65536, periods=51,
                amplitude_fs=0.5):
    """Bits of a tone record after settling cycles on the same sine.

    The settling cycles are the last cycles of the record's own period, so
    the record itself starts at zero phase.
    """
    signal = tone(cycles, periods, amplitude_fs)
    inputs = np.concatenate((signal[cycles - settle_cycles:], signal))
    return run(loop, inputs, seed)[settle_cycles:]


def mean_fs(bits, skip, count):
    """Bit-stream mean over count bits after skip, in FS."""
    values = np.asarray(bits)
    if count <= 0 or skip < 0 or values.ndim != 1 or skip + count > values.size:
        raise ModelError(f"{values.size} bits, {skip} + {count} needed")
    window = values[skip:skip + count]
    if not np.all((window == 1) | (window == -1)):
        raise ModelError("a bit is not +1 or -1")
    return float(np.mean(window))
