"""Two-tone transient of the trimmed filter against the AC gains that the production trim uses.

Too slow for every landing, so it runs from its own configuration outside sign-off.
"""

import sys

from . import benches, measure, trim
from .session import SpiceError

TONE_AMPLITUDE = 0.01
SETTLE = 200e-9
# five periods of the low tone and 25 of the high one
WINDOW = 500e-9


def two_tone(deck, amplitude=TONE_AMPLITUDE):
    """The bench deck with both test tones on each side, the high tone stacked on the low one."""
    rows = deck.splitlines()
    for side, sign in (("p", 1), ("n", -1)):
        found = [index for index, row in enumerate(rows) if row.lower().startswith(f"vi{side} ")]
        if len(found) != 1:
            raise SpiceError(f"bench deck has {len(found)} sources vi{side}")
        rows[found[0]:found[0] + 1] = [
            f"vi{side} s{side}1 0 dc 1.0 ac {0.5 * sign:g} sin(1.0 {amplitude * sign:g} {trim.LOW_TONE_HZ:g})",
            f"vi{side}2 s{side} s{side}1 dc 0 sin(0 {amplitude * sign:g} {trim.HIGH_TONE_HZ:g})",
        ]
    return "\n".join(rows)


class TwoToneFilter(benches.Filter):
    def __init__(self):
        super().__init__(deck=two_tone)


def run_two_tone(filt):
    benches.at_trim_temperature(filt)
    code, steps = trim.successive_approximation(lambda trial: benches.tone_gains(filt, trial))
    ac_ratio = trim.ratio_db(benches.tone_gains(filt, code))

    stop = SETTLE + WINDOW
    benches.checked_trim_temperature(filt.spice.analysis(f"tran 0.05n {stop:g} 0 0.05n"))
    filt.check_bias(analysis=None)
    time = filt.spice.vector("time").real
    output = filt.spice.vector("v(outp)").real - filt.spice.vector("v(outn)").real
    source = filt.spice.vector("v(sp)").real - filt.spice.vector("v(sn)").real
    tones = [trim.HIGH_TONE_HZ, trim.LOW_TONE_HZ]
    gains = (measure.tone_amplitudes(time, output, tones, SETTLE, WINDOW)
             / measure.tone_amplitudes(time, source, tones, SETTLE, WINDOW))
    tran_ratio = trim.ratio_db(tuple(gains))
    benches.save("twotone.txt", [time, output, source], "time_s output_v source_v")
    return {
        "procedure_code": code,
        "tone_mv": 1e3 * TONE_AMPLITUDE,
        "ac_ratio_db": ac_ratio,
        "tran_ratio_db": tran_ratio,
        "ratio_difference_db": abs(tran_ratio - ac_ratio),
    }


def main():
    try:
        benches.report(run_two_tone(TwoToneFilter()))
    except (SpiceError, ValueError) as failure:
        print(f"two-tone check failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
