"""Gain of the delta-difference sampling stage."""

GAIN = 2.0


def expected_output(reference, difference):
    """dds_out for a reset level that lies difference above the sampled level: vref + 2(Vreset - Vaps)."""
    return reference + GAIN * difference


def dds_error(output, reference, difference):
    """Relative error of a DDS output against its expected value."""
    expected = expected_output(reference, difference)
    if expected <= 0:
        raise ValueError("expected DDS output is not positive")
    return (output - expected) / expected


def gain_error(differences, outputs):
    """Signed relative gain error, against 2, of the difference with the largest error.

    Each gain is taken from a difference against the output at zero difference, so an offset cancels.
    """
    if len(differences) != len(outputs) or len(differences) < 2:
        raise ValueError("need matching differences and outputs, the first at zero difference")
    base_difference, base_output = differences[0], outputs[0]
    worst = None
    for difference, output in zip(differences[1:], outputs[1:]):
        span = difference - base_difference
        if span <= 0:
            raise ValueError("differences must rise from the first")
        error = (output - base_output) / span / GAIN - 1
        if worst is None or abs(error) > abs(worst):
            worst = error
    return worst


def zero_output(differences, outputs):
    """dds_out at zero difference, from a least-squares line through every read."""
    if len(differences) != len(outputs) or len(differences) < 2:
        raise ValueError("need matching differences and outputs, at least two of each")
    count = len(differences)
    mean_difference = sum(differences) / count
    mean_output = sum(outputs) / count
    spread = sum((difference - mean_difference) ** 2 for difference in differences)
    if spread <= 0:
        raise ValueError("the differences do not spread")
    slope = sum((difference - mean_difference) * (output - mean_output)
                for difference, output in zip(differences, outputs)) / spread
    return mean_output - slope * mean_difference
