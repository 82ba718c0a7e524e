import math

BOLTZMANN = 1.380649e-23
TERMS = ("flicker", "degeneration", "channel", "drain", "parallel")


def degeneration(gm, gmb, g):
    """Rdeg of each half from G = gm / (1 + (gm + gmb) Rdeg), the plan's form,
    since the sources move with the signal and the bulk is at vss."""
    if not 0 < g < gm:
        raise ValueError(f"G of {g:.4g} S is not between 0 and gm of {gm:.4g} S")
    return (gm / g - 1.0) / (gm + gmb)


def transfer(ratio, resistance, arm):
    """|H|^2 in ohm^2 from a current source to the differential output, at
    omega R C = RATIO: H_n2 of equation (21) for the drain arm and the
    transconductor's output, H_n1 of equation (20) for the parallel arm."""
    s = 1j * ratio
    numerator = {"drain": 2 * s + 1, "parallel": s + 3}[arm]
    return abs(numerator * resistance / (s * s + 1)) ** 2


def sidebands(offset, frequency, resistance, arm):
    """|H|^2 averaged over f0 - offset and f0 + offset, with R C set so that
    the network's resonance is the oscillation frequency f0."""
    return 0.5 * sum(transfer(1 + sign * offset / frequency, resistance, arm)
                     for sign in (-1, 1))


def amplifier_white(gm, gmb, rdeg, kelvin):
    """The degeneration's and the channel's output current noise of each
    half in A^2/Hz, equations (17) and (19) of the paper with gm + gmb in
    place of gm wherever the source node moves."""
    divider = 1 + (gm + gmb) * rdeg
    resistor = 4 * BOLTZMANN * kelvin * rdeg * (gm + gmb) ** 2 / divider ** 2
    channel = 8 * BOLTZMANN * kelvin * gm / (3 * divider ** 2)
    return resistor, channel


def output_noise(values, offset):
    """Each term of equation (22) at OFFSET from the carrier, as a one-sided
    density of the differential output voltage in V^2/Hz.

    VALUES holds gm, gmb, g (S), r (the arm, ohm), kelvin, flicker (A^2, the
    1/f coefficient of each half's output current, in place of the paper's
    K / (W L Cox) g^2 / (1 + g Rdeg)^2) and frequency (f0, Hz). Every source
    is counted twice, once for each half.
    """
    rdeg = degeneration(values["gm"], values["gmb"], values["g"])
    resistor, channel = amplifier_white(values["gm"], values["gmb"], rdeg, values["kelvin"])
    thermal = 4 * BOLTZMANN * values["kelvin"] / values["r"]
    drain = 2 * sidebands(offset, values["frequency"], values["r"], "drain")
    parallel = 2 * sidebands(offset, values["frequency"], values["r"], "parallel")
    return {"flicker": values["flicker"] / offset * drain,
            "degeneration": resistor * drain,
            "channel": channel * drain,
            "drain": thermal * drain,
            "parallel": thermal * parallel}


def phase_noise(density, amplitude):
    """L in dBc/Hz from the one-sided density of the differential output at
    f0 + offset and the peak differential amplitude A.

    Half of the noise power near the carrier is phase noise and half is
    amplitude noise, which the regulator holds down and the zero crossings
    do not see. The phase part at both sidebands gives S_phi = 2 S_v / A^2,
    and the single sideband L = S_phi / 2 = S_v / A^2.
    """
    if not (density > 0 and amplitude > 0):
        raise ValueError(f"density {density:.4g} V^2/Hz and amplitude {amplitude:.4g} V "
                         "must both be positive")
    return 10 * math.log10(density / amplitude ** 2)


def estimate(values, offset, amplitude):
    """L in dBc/Hz of each term of equation (22) and of their sum."""
    terms = output_noise(values, offset)
    result = {name: phase_noise(terms[name], amplitude) for name in TERMS}
    result["total"] = phase_noise(sum(terms.values()), amplitude)
    return result
