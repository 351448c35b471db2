# ----------------------------------------------------------------------------
# stimulus.py : bench source waveforms
# ----------------------------------------------------------------------------


def clock_pwl(rises, vdd, high, edge):
    """PWL text of a clock from 0 with the given rising edges and transitions."""
    points = ["0 0"]
    for rise in rises:
        points += ["%.6g 0" % rise, "%.6g %g" % (rise + edge, vdd),
                   "%.6g %g" % (rise + high, vdd), "%.6g 0" % (rise + high + edge)]
    return "pwl(%s)" % " ".join(points)
