"""Bias current of the PTAT core against temperature.

The core sets I = n UT ln(K) / R, so the current follows T / R(T). ngspice
holds res_xhigh_po flat in temperature with the kit's combined models, and
silicon follows the model card's coefficients, so both are given.
"""

ROOM_KELVIN = 300.15
ROOM_CELSIUS = 27.0

# res_xhigh_po, combined model card: tc1 less 5e-7 times the 2000 ohm sheet
TC1 = -1.47e-3 - 5e-7 * 2000
TC2 = 2.7e-6


def resistance_ratio(temp: float) -> float:
    """R(T) / R(27 C) with the model card's coefficients."""
    delta = temp - ROOM_CELSIUS
    return 1 + TC1 * delta + TC2 * delta * delta


def current_scale(temp: float, silicon: bool = False) -> float:
    """Bias current at temp over its value at 27 C.

    silicon=False gives what ngspice shows with the flat resistor.
    """
    kelvin = temp + 273.15
    if kelvin <= 0:
        raise ValueError(f"{temp} C is below absolute zero")
    scale = kelvin / ROOM_KELVIN
    return scale / resistance_ratio(temp) if silicon else scale
