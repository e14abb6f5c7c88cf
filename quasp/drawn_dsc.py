from quasp import sensing


def signed_gain(ab_positive, ab_negative, difference):
    """A-B per second of T1-T2 when +difference reads positive and -difference negative.

    Otherwise the reading on the wrong side, over difference, which is zero or negative, so a
    DSC that reads either order backwards cannot pass a minimum gain."""
    slope = sensing.gain(ab_positive, ab_negative, difference)
    positive, negative = float(ab_positive), float(ab_negative)
    if positive > 0 and negative < 0:
        return slope
    return min(positive, -negative) / difference
