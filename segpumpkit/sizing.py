# ------------------------------------------------------------------------------
# sizing.py    hand output voltage and efficiency bound of the pump
# ------------------------------------------------------------------------------


def check_positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name}: {value} must be positive")


def output_resistance(stages, frequency, capacitance):
    """n/(fC), with C the two flying capacitors of a stage together."""
    check_positive(stages=stages, frequency=frequency, capacitance=capacitance)
    return stages / (frequency * capacitance)


def output_voltage(stages, vin, current, frequency, capacitance, beta=0.0, drop=0.0):
    """Vout = Vin + n Vin/(1 + beta) - drop - n I/(fC).

    A top-plate parasitic of beta C shares the boost Vin C/(C + beta C). The
    latch stage has no diode, so drop is zero for it.
    """
    check_positive(stages=stages, vin=vin, frequency=frequency, capacitance=capacitance)
    if current < 0:
        raise ValueError(f"current: {current} must not be negative")
    if beta < 0:
        raise ValueError(f"beta: {beta} must not be negative")
    boost = vin / (1 + beta)
    return vin + stages * boost - drop - current * output_resistance(stages, frequency, capacitance)


def efficiency_bound(vout, vin, stages, alpha):
    """eta = (Vout/Vin) / ((n + 1) + alpha n^2 / ((n + 1) - Vout/Vin)).

    This is the form that equation 9 of section III.B of the opto-electro power
    management paper derives from, with alpha the bottom-plate ratio. The
    printed equation gives negative values.
    """
    check_positive(vout=vout, vin=vin, stages=stages)
    if alpha < 0:
        raise ValueError(f"alpha: {alpha} must not be negative")
    gain = vout / vin
    headroom = (stages + 1) - gain
    if headroom <= 0:
        raise ValueError(f"vout: {vout} V is at or above (n + 1) Vin = {(stages + 1) * vin} V")
    return gain / ((stages + 1) + alpha * stages ** 2 / headroom)


# ------------------------------------------------------------------------------
# Figures of the plan
# ------------------------------------------------------------------------------

def main():
    rows = [
        ("output, n 3, beta 0",       output_voltage(3, 1.8, 100e-6, 20e6, 20e-12), "V"),
        ("output, n 3, beta 0.05",    output_voltage(3, 1.8, 100e-6, 20e6, 20e-12, beta=0.05), "V"),
        ("output, n 2, beta 0.05",    output_voltage(2, 1.8, 100e-6, 20e6, 20e-12, beta=0.05), "V"),
        ("output, n 1, beta 0.05",    output_voltage(1, 1.8, 100e-6, 20e6, 20e-12, beta=0.05), "V"),
        ("output resistance, n 3",    output_resistance(3, 20e6, 20e-12) / 1e3, "kohm"),
        ("bound at 6.2 V, alpha 0.2",  100 * efficiency_bound(6.2, 1.8, 3, 0.2), "%"),
        ("bound at 6.2 V, alpha 0.02", 100 * efficiency_bound(6.2, 1.8, 3, 0.02), "%"),
        ("bound at 6.2 V, alpha 0",    100 * efficiency_bound(6.2, 1.8, 3, 0.0), "%"),
    ]
    for label, value, unit in rows:
        print(f"{label:28s} {value:8.3f} {unit}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
