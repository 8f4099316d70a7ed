# Trim refusals from ladder mismatch

After the amplifier's rework the trim row ran with new mismatch draws, and at fast_hot 2 of its 30 trims were refused: the part of sample 5 at VREF 0.582 V read 1.14420 V untrimmed, asked for code +13 (12.5 steps, a half-step boundary), and read 1.2036 V there, 3.6 mV from 1.200 V against the procedure's bound of half a step plus 1 mV (3.34 mV). The move itself was right in sign and size within its window; the step at that code was about 2.4% larger than 0.39%, which mismatch of the short rppd segments of the ladder can give.

The procedure (thrim/trim.py) now measures the step from its two readings and, where that puts a neighbouring code nearer the target, applies it and reads once more (`refine`). The check accepts the third reading only at the code that refine picks and within half a measured step plus the meter tolerance of its prediction, and still refuses a move the wrong way or of the wrong size. Tests cover a refined part, a missing third reading, a refined reading beyond the bound or moving the wrong way, and both orders. The trim row then measured all 90 trims (0.46% worst, extracted core).
