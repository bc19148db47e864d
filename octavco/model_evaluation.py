"""The model's figures of one point from its tank and cycle records."""

import math

from octavco import model
from octavco.model_decks import (AC_FREQUENCY, CORE_DEVICES, FLICKER_HZ, IREF_STEP, KVCO_STEP, OFFSETS_HZ, PUSH_STEP,
                                 TANKS, UNITS)
from octavco.model_netlist import gate_network, inductor


TANK_A_PHASE = math.pi / 4
REPORT_HZ = 1e6


def table_top(tail, loss):
    """Highest tank level a C-V table needs: 1.2 times the swing that the tail drives into the device loss and
    the inductor's at 1.3 GHz, above every range, and at most 1 V.

    Operating points far beyond the swing can fail to converge (cold, RANGE,BAND 11 at 0.9 V),
    so the tables stop where the swing cannot reach.
    """
    resistance = 1 / (loss + inductor_conductance(1.3e9))
    return min(1.0, math.ceil(10 * 1.2 * model.current_limited_amplitude(tail, resistance)) / 10)


def core_phase(rows, amplitude):
    """Mean lag of each core's current behind its own tank voltage, from the fundamental over one cycle."""
    lags = []
    for k in range(4):
        current = sum(row[1 + k] * complex(math.cos(row[0]), -math.sin(row[0])) for row in rows) * 2 / len(rows)
        voltage = amplitude * complex(math.cos((k + 1) * math.pi / 4), -math.sin((k + 1) * math.pi / 4))
        lags.append(-math.atan2((-current / voltage).imag, (-current / voltage).real))
    return sum(lags) / 4, lags


def strength(phi, step=math.pi / 4):
    """Coupled share m that gives phi in model.coupling_phase."""
    return math.tan(phi) / (math.sin(step) - math.tan(phi) * math.cos(step))


def solve(data, vdd, inductance, series_resistance):
    """Amplitude of one point, with the amplitude and the table's averaged capacitance agreeing."""
    headroom = 2 * (vdd - data["source"])
    swing = 0.3
    for _ in range(40):
        capacitance = model.cycle_average(data["voltages"], data["capacitances"], swing)
        tank = model.Tank(inductance, series_resistance, capacitance, data["loss"])
        resonance = model.resonance(tank)
        resistance = model.parallel_resistance(tank, resonance)
        swing = model.amplitude(data["tail"], resistance, headroom)
    return {"amplitude": swing, "headroom": headroom}


def port_admittances(cycle):
    """|Y|^2 of tank A's port at each angle, at the AC frequency."""
    omega = 2 * math.pi * AC_FREQUENCY
    return [g ** 2 + (omega * c) ** 2 for g, c in zip(cycle["conductances"], cycle["capacitances"])]


def inductor_conductance(frequency):
    """G = Rs / (Rs^2 + (2 pi f L)^2), the inductor's loss as a conductance across the tank at f."""
    inductance, series_resistance = inductor()
    return series_resistance / (series_resistance ** 2 + (2 * math.pi * frequency * inductance) ** 2)


def white_noise(cycle, temperature, phase=TANK_A_PHASE):
    """White current noise at tank A, the inductor's and each angle's port noise turned into a current by the
    port's admittance there, weighted over the cycle as its kicks of the phase are, or with phase less pi/2
    as its kicks of the swing are."""
    currents = [density ** 2 * admittance for density, admittance in zip(cycle["noise"], port_admittances(cycle))]
    devices = model.phase_weighted(cycle["angles"], currents, phase)
    return devices + 4 * model.BOLTZMANN * temperature * inductor_conductance(AC_FREQUENCY)


def noise_factor(white, data, temperature):
    """F = white current noise / (noise of the tank loss and the inductor's), at the AC frequency."""
    return white / (4 * model.BOLTZMANN * temperature * (inductor_conductance(AC_FREQUENCY) + data["loss"]))


def flicker_sources(cycle):
    """Flicker current at tank A's port at FLICKER_HZ of each of core A's switching and coupling units over one
    cycle, its channel noise there times its own flicker ratio, signed by the side it drives."""
    flicker = []
    for index, (_, side) in enumerate(CORE_DEVICES):
        currents = [side * math.sqrt(devices[index] ** 2 * admittance * ratios[index])
                    for devices, ratios, admittance in zip(cycle["white"], cycle["ratios"], port_admittances(cycle))]
        flicker += [currents] * UNITS
    return flicker


def tail_fm(bias):
    """{offset: dBc/Hz} of NTAIL's noise as FM, with the frequency's slope against the NTAIL level (Hz/V) and
    against IREF (Hz/A), from the transients at the two IREF steps."""
    (low_frequency, low_level), (high_frequency, high_level) = bias["steps"]["low"], bias["steps"]["high"]
    if high_level <= low_level:
        raise ValueError(f"NTAIL reads {low_level:.6f} V at the low IREF step and {high_level:.6f} V at the high one, "
                         "so it does not follow IREF")
    slope = (high_frequency - low_frequency) / (high_level - low_level)
    fm = {offset: float(model.fm_noise(offset, slope, density ** 2)) for offset, density in bias["noise"].items()}
    return fm, slope, (high_frequency - low_frequency) / (2 * IREF_STEP)


def evaluate(data, solved, cycle, bias, vdd, temperature):
    """Every model figure of one point.

    The amplitude comes from the C-V table at equal tank levels, and the cycle is then run at it.
    The capacitance of the resonance is the cycle's, since the coupling devices' gates follow the
    neighbouring tank, 45 degrees away, and not tank A.
    """
    inductance, series_resistance = inductor()
    swing = solved["amplitude"]
    capacitance = model.phase_weighted(cycle["angles"], cycle["capacitances"], TANK_A_PHASE)
    tank = model.Tank(inductance, series_resistance, capacitance, data["loss"])
    resonance = model.resonance(tank)
    resistance = model.parallel_resistance(tank, resonance)
    phi, lags = core_phase(cycle["cores"], swing)
    q = model.loaded_q(tank, resonance)
    frequency = model.coupling_shift(resonance, q, phi)

    def tuned(capacitances):
        average = model.cycle_average(data["kvco_voltages"], capacitances, swing)
        shifted = model.Tank(inductance, series_resistance, average, data["loss"])
        return model.coupling_shift(model.resonance(shifted), q, phi)

    gain = abs(tuned(data["high"]) - tuned(data["low"])) / (2 * KVCO_STEP)
    comp_gain = abs(tuned(data["comp_high"]) - tuned(data["comp_low"])) / (2 * KVCO_STEP)

    # pushing through the amplitude
    def swing_at(step):
        tail, source = data["supplies"][step]
        return model.amplitude(tail, resistance, 2 * (vdd + step - source))
    damplitude = (swing_at(PUSH_STEP) - swing_at(-PUSH_STEP)) / (2 * PUSH_STEP)
    delta = 0.01
    dcapacitance = (model.cycle_average(data["voltages"], data["capacitances"], swing + delta)
                    - model.cycle_average(data["voltages"], data["capacitances"], swing - delta)) / (2 * delta)
    pushing = model.pushing(frequency, tank.capacitance, dcapacitance, damplitude, 0.0)

    # The ring's phase noise from one tank's white noise in quadrature with its swing and in
    # phase with it, with the flicker noise that the cycle upconverts. The tank loss is the
    # .ac of the tank deck alone, which holds the varactors' NQS loss where they carry rfmode=1.
    quadrature = white_noise(cycle, temperature)
    in_phase = white_noise(cycle, temperature, TANK_A_PHASE - math.pi / 2)
    factor = noise_factor(quadrature, data, temperature)
    flicker = flicker_sources(cycle)
    corner_hz = FLICKER_HZ * model.upconverted_share(cycle["angles"], flicker, quadrature, TANK_A_PHASE)
    am_gain = model.am_to_fm_gain(frequency, q, swing, phi, capacitance, dcapacitance)

    # The in-phase part of the flicker current moves the swing, A = I Rp, which the coupling
    # phase and the varactors turn into frequency. The ring's frequency is the mean of its
    # four tanks', whose noise is their own, so it holds a quarter of one tank's.
    swing_noise = model.in_phase_fundamental(cycle["angles"], flicker, TANK_A_PHASE) * resistance ** 2 / len(TANKS)
    power = model.signal_power(swing, resistance)

    # The gate node holds its MIMs, whose tank end is grounded through the inductor at
    # the offset frequency, and its varactor units, averaged over the cycle. Each gate
    # has a resistor of its own, so each moves its kind's gain over the number of gates
    # and their noise adds in power.
    gates = {}
    for network, kind_gain in ((gate_network(kind="t"), gain), (gate_network(kind="c"), comp_gain)):
        units = model.cycle_average(data["voltages"], data["units"][network.kind], swing)
        gates[network.kind] = {"network": network, "gain": kind_gain,
                               "capacitance": network.coupling + network.units * units}

    def gate_fm(gate, offset):
        network = gate["network"]
        density = network.gates * model.gate_noise_density(network.resistance, gate["capacitance"], offset, temperature)
        return float(model.fm_noise(offset, gate["gain"] / network.gates, density))

    for gate in gates.values():
        gate["fm"] = gate_fm(gate, REPORT_HZ)

    # NTAIL's noise at the offset moves all 32 tails together, so it is FM of the whole ring.
    fm_bias, bias_slope, iref_slope = tail_fm(bias)

    noise, tank_part, fm_gate = {}, {}, {}
    for offset in OFFSETS_HZ:
        ring = model.ring_phase_noise(offset, frequency, q, swing, resistance, quadrature, in_phase, am_gain,
                                      len(TANKS), corner_hz)
        fm_gate[offset] = model.add_dbc(*(gate_fm(gate, offset) for gate in gates.values()))
        conversion = model.fm_noise(offset, am_gain, swing_noise * FLICKER_HZ / offset)
        tank_part[offset] = model.add_dbc(ring, float(conversion))
        noise[offset] = model.add_dbc(tank_part[offset], fm_gate[offset], fm_bias[offset])
    white = model.ring_phase_noise(REPORT_HZ, frequency, q, swing, resistance, quadrature, in_phase, am_gain,
                                   len(TANKS))
    single = float(model.leeson(REPORT_HZ, frequency, q, factor, power, corner_hz, temperature))

    # step error for one tank 1 % heavy
    slope = model.coupling_slope(strength(phi))
    steps = model.step_errors_deg([-0.005, 0, 0, 0], q, phi, slope)

    return {"f0": resonance, "frequency": frequency, "capacitance": capacitance, "q": q, "amplitude": swing,
            "headroom": solved["headroom"], "tail": data["tail"], "phi": phi, "lags": lags, "gain": gain,
            "pushing": pushing, "factor": factor, "flicker": corner_hz, "device_flicker": data["flicker"],
            "noise": noise, "tank_part": tank_part, "fm_gate": fm_gate, "fm_bias": fm_bias, "bias_slope": bias_slope,
            "iref_slope": iref_slope, "ntail_noise": bias["noise"][REPORT_HZ],
            "iref_noise": bias["referred"][REPORT_HZ], "gates": gates, "comp_gain": comp_gain, "white": white,
            "single": single, "resistance": resistance,
            "quadrature": quadrature, "in_phase": in_phase, "am_gain": am_gain,
            "step_error": max(abs(step) for step in steps)}
