T_NS = 50.0        # conversion period at 20 MS/s
STEP_NS = 30.0     # the input moves in the amplify phase, after the sampling instant (23.5 ns)
RAMP_NS = 1.0      # input edge
FULL = 0.5         # full scale, differential volts
OVER = 0.6         # over-range input (20 % beyond full scale)

SWEEP = [(-6 + i) / 12.0 for i in range(13)]   # 13 points from -0.5 to +0.5 V
WARM = 3           # warm-up conversions of the residue bench


def residue_sequence():
    """[(kind, vin)]: WARM warm-up conversions (the first holds the 5 ns supply ramp; the CMFB halves
    the output CM's start-up error each cycle), then each sweep point preceded by one at the opposite
    end of full scale (the worst step), then an over-range point followed by a mid-scale one, in both
    directions."""
    seq = [("warm", 0.0)] * WARM
    for v in SWEEP:
        seq.append(("pre", -FULL if v >= 0 else FULL))
        seq.append(("point", v))
    for v in (OVER, -OVER):
        seq.append(("over", v))
        seq.append(("after", 0.0))
    return seq


# gen_stim.py writes the residue bench's PWL from this list and its post script labels the conversions
# from it, so the two can't drift apart
RESIDUE = residue_sequence()
