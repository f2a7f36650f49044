"""Trimmed command benches of the whole filter: response, trim, noise, distortion, section, range.

Each run loads the filter once in one ngspice session, trims it at 27 C by
the AC search below, then measures at the temperature that sign-off set.
Figures are printed as `name = value`; any simulation or measurement failure
exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, resnoise, trim
from .session import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
# every cell of the filter; sign-off supplies some, drawn ones extracted
CELLS = ["espgmc_gm", "espgmc_gmin", "espgmc_gmq1", "espgmc_gmq2", "espgmc_cmfb", "espgmc_trim", "espgmc_bias",
         "espgmc_cmref", "espgmc_vbci", "espgmc_buffer", "espgmc_biquad1", "espgmc_biquad2", "espgmc"]
CODES = range(32)
TRIM_TEMP = 27.0
TARGET_HZ = 50e6
TONE_HZ = 10e6
TONE_AMPLITUDE = 0.075
# a tester trims at one supply; the part then runs over the whole range
TRIM_VDD = 1.8
# and at the transimpedance stage's nominal output common mode
TRIM_VICM = 1.0
RANGE_TEMPS = (0.0, 85.0)
RANGE_SUPPLIES = (1.62, 1.98)


def levels(netlist):
    """Schematic files of the cells that the sign-off netlist does not hold."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as failure:
        raise SpiceError(f"cannot read {netlist}: {failure}") from None
    return [ROOT / "circuits" / f"{cell}.spice" for cell in CELLS if f".subckt {cell} " not in text]


def environment():
    """Header, netlist and supply that sign-off gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"sign-off variable {missing} is not set")


def harness(header, netlist, vdd):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {level}" for level in levels(netlist)]
    return "\n".join([
        "espgmc trimmed bench",
        *includes,
        # supplies and enable
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"ven en 0 {vdd}",
        # 200 ohm source at the trim's common mode
        f"vip sp 0 dc {TRIM_VICM:g} ac 0.5 sin({TRIM_VICM:g} {TONE_AMPLITUDE} {TONE_HZ:g})",
        f"vin sn 0 dc {TRIM_VICM:g} ac -0.5 sin({TRIM_VICM:g} {-TONE_AMPLITUDE} {TONE_HZ:g})",
        "rsp sp inp 200",
        "rsn sn inn 200",
        # trim pins
        *[f"vt{bit} t{bit} 0 0" for bit in range(5)],
        "xdut inp inn outp outn en t0 t1 t2 t3 t4 vdd vss espgmc",
        # limiting amplifier input
        "clp outp 0 150f",
        "cln outn 0 150f",
        ".end",
    ])


class Filter:
    """The whole filter in one session, with its trim pins."""

    def __init__(self, deck=None, spice=None, supply=None):
        """`deck` may rewrite the harness text before it is loaded; `spice` is a session to reuse;
        `supply` replaces the corner's supply in the loaded circuit."""
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"sign-off variable {missing} is not set")
        if supply is not None:
            self.vdd = supply
        self.vicm = float(os.environ.get("SIGNOFF_VICM", TRIM_VICM))
        text = harness(header, netlist, self.vdd)
        self.spice = spice or Session()
        self.spice.load(deck(text) if deck else text)
        self.seeded = False
        self.code = 0
        self.input_cm = TRIM_VICM
        self.tone_amplitude = TONE_AMPLITUDE

    def set_input_cm(self, vicm, amplitude=None):
        """Common mode of the input source, for AC, operating point and the tone alike."""
        if amplitude is not None:
            self.tone_amplitude = amplitude
        for source, sign in (("vip", 1), ("vin", -1)):
            self.spice.command(f"alter {source} dc={vicm:g}")
            self.spice.command(f"alter @{source}[sin] = [ {vicm:g} {sign * self.tone_amplitude:g} {TONE_HZ:g} ]")
        self.input_cm = vicm

    def measured_input_cm(self):
        return input_common_mode(self.spice)

    def set_code(self, code):
        for bit in range(5):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level:g}")
        self.code = code

    def set_supply(self, vdd):
        """Supply, enable and trim pins moved together; returns the supply of a new operating point."""
        self.vdd = vdd
        self.spice.command(f"alter vdd dc={vdd:g}")
        self.spice.command(f"alter ven dc={vdd:g}")
        self.set_code(self.code)
        # ngspice falls back to a transient operating point without an error
        if any("transient op" in line.lower() for line in self.spice.command("op")):
            raise SpiceError(f"operating point at {vdd:g} V did not converge")
        self.check_bias(analysis=None)
        supply = self.spice.vector("v(vdd)").real[-1]
        if abs(supply - vdd) > 1e-6:
            raise SpiceError(f"supply reads {supply:.4f} V, not {vdd:g} V")
        return supply

    def response(self, analysis="ac dec 100 1e5 1e9"):
        temp = self.spice.analysis(analysis)
        freq = self.spice.vector("frequency").real
        gain = np.abs(self.spice.vector("v(outp)") - self.spice.vector("v(outn)"))
        return temp, freq, gain

    def check_bias(self, analysis="op"):
        # a self-biased reference can sit at zero current in an operating point
        if analysis:
            self.spice.analysis(analysis)
        vbn = self.spice.vector("v(xdut.vbn)").real[-1]
        if not 0.3 < vbn < self.vdd - 0.3:
            raise SpiceError(f"bias is not running: VBN = {vbn:.3f} V")


def input_common_mode(spice):
    """Input common mode of the last analysis point, at the filter's pins."""
    return float((spice.vector("v(inp)").real[-1] + spice.vector("v(inn)").real[-1]) / 2)


def at_trim_temperature(filt):
    if filt.input_cm != TRIM_VICM:
        filt.set_input_cm(TRIM_VICM)
    filt.spice.temperature(TRIM_TEMP)
    filt.check_bias()
    if not filt.seeded:
        filt.spice.seed()
        filt.seeded = True


def checked_trim_temperature(temp):
    if abs(temp - TRIM_TEMP) > 1e-6:
        raise SpiceError(f"trim ran at {temp} C")


def _corner(filt, code, analysis="ac dec 100 1e5 1e9"):
    filt.set_code(code)
    temp, freq, gain = filt.response(analysis)
    checked_trim_temperature(temp)
    return measure.corner_frequency(freq, gain)


def tone_gains(filt, code):
    """Differential gains at the two test tones, from an AC at exactly those frequencies."""
    filt.set_code(code)
    # ngspice 45 gives one point for "ac lin 2", so the tones are the ends of three
    checked_trim_temperature(filt.spice.analysis(f"ac lin 3 {trim.LOW_TONE_HZ:g} {trim.HIGH_TONE_HZ:g}"))
    freq = filt.spice.vector("frequency").real
    if freq.size != 3 or not np.allclose(freq[[0, 2]], [trim.LOW_TONE_HZ, trim.HIGH_TONE_HZ], rtol=1e-9, atol=0):
        raise SpiceError(f"tone AC ran at {freq} Hz")
    gain = filt.spice.vector("v(outp)") - filt.spice.vector("v(outn)")
    return gain[2], gain[0]


def trim_sweep(filt):
    """AC of every code at 27 C; returns the code nearest 50 MHz and fc by code, and stays at 27 C."""
    at_trim_temperature(filt)
    fc_by_code = [_corner(filt, code) for code in CODES]
    return measure.nearest_code(fc_by_code, TARGET_HZ), fc_by_code


def trim_search(filt):
    """Code nearest 50 MHz at 27 C from a few codes; returns it and fc of the codes visited, by code."""
    at_trim_temperature(filt)
    # 1 MHz to 100 MHz on the sweep's own grid, so a corner reads the same in both
    code, visited = trim.nearest_code_search(
        lambda trial: _corner(filt, trial, "ac dec 100 1e6 1e8"), len(CODES), TARGET_HZ)
    save("search.txt", [list(visited), list(visited.values())], "code fc_hz")
    filt.set_code(code)
    filt.spice.temperature(filt.temp)
    if filt.vicm != TRIM_VICM:
        filt.set_input_cm(filt.vicm)
    # a self-biased reference can also settle at zero current at the measurement temperature
    filt.check_bias()
    filt.input_cm_at_measurement = filt.measured_input_cm()
    return code, visited


def save(name, columns, header):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        np.savetxt(Path(folder) / name, np.column_stack(columns), header=header)


def report(figures):
    """Print figures from a dict, or from (name, value) pairs where a name repeats."""
    pairs = figures.items() if isinstance(figures, dict) else figures
    for name, value in pairs:
        print(f"{name} = {value:.6g}")


def run_response(filt):
    code, _ = trim_search(filt)
    temp, freq, gain = filt.response()
    fc = measure.corner_frequency(freq, gain)
    save("response.txt", [freq, gain], "frequency_hz gain")
    return {
        "trim_code": code,
        "trim_temp_c": TRIM_TEMP,
        "measure_temp_c": temp,
        "input_cm_v": filt.input_cm_at_measurement,
        "fc_mhz": fc / 1e6,
        "fc_error_pct": abs(fc / TARGET_HZ - 1) * 100,
        "deviation_db": measure.butterworth_deviation_db(freq, gain),
        "stopband_db": measure.stopband_db(freq, gain),
        "dc_gain_db": 20 * np.log10(gain[0]),
    }


def run_trim(filt):
    code, fc_by_code = trim_sweep(filt)
    save("trim.txt", [np.arange(len(fc_by_code)), fc_by_code], "code fc_hz")
    code0_mhz, code31_mhz = measure.trim_reach_mhz(fc_by_code)

    # production trim on the same filter at 27 C
    procedure_code, steps = trim.successive_approximation(lambda trial: tone_gains(filt, trial))
    save("procedure.txt", [[step.code for step in steps], [step.ratio_db for step in steps],
                           [int(step.kept) for step in steps]], "code ratio_db kept")
    return {
        "trim_code": code,
        "trim_temp_c": TRIM_TEMP,
        "step_max_pct": measure.step_max_pct(fc_by_code),
        "fc_code0_mhz": code0_mhz,
        "fc_code31_mhz": code31_mhz,
        "procedure_code": procedure_code,
        "procedure_error_codes": abs(procedure_code - code),
    }


def run_noise(filt):
    # every kit resistor counted once, by ngspice or by an injector
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = harness(os.environ["SIGNOFF_HEADER"], netlist, filt.vdd)
    library = [Path(netlist).read_text()] + [level.read_text() for level in levels(netlist)]
    resistors = resnoise.prepare(filt.spice, deck, library, filt.temp)

    code, _ = trim_search(filt)
    # KLU breaks .noise, so the default solver stays
    temp = filt.spice.analysis("noise v(outp,outn) vip dec 50 1e6 100e6 1")
    plot = filt.spice.latest_plot("Noise Spectral Density Curves")
    freq = filt.spice.vector(f"{plot}.frequency").real
    density = filt.spice.vector(f"{plot}.onoise_spectrum").real
    share = resnoise.resistor_noise(filt.spice, filt.spice.latest_plot("Integrated Noise"), resistors)
    save("noise.txt", [freq, density], "frequency_hz density_v_per_rthz")
    return {
        "trim_code": code,
        "measure_temp_c": temp,
        "kit_resistors": resistors["instances"],
        "injected_resistors": len(resistors["injected"]),
        "resistor_noise_uv": 1e6 * share,
        "noise_uv": measure.integrated_noise_uv(freq, density),
    }


def run_distortion(filt):
    code, _ = trim_search(filt)

    # tone amplitude sweep (make hd3-sweep), specification's 300 mVpp otherwise
    tone_mvpp = float(os.environ.get("SIGNOFF_TONE_MVPP", 4000 * TONE_AMPLITUDE))
    filt.set_input_cm(filt.vicm, amplitude=tone_mvpp / 4000)

    periods = 20
    start = 300e-9
    stop = start + periods / TONE_HZ
    temp = filt.spice.analysis(f"tran 0.2n {stop:g} 0 0.2n")
    filt.check_bias(analysis=None)
    time = filt.spice.vector("time").real
    out = filt.spice.vector("v(outp)").real - filt.spice.vector("v(outn)").real
    source = filt.spice.vector("v(sp)").real - filt.spice.vector("v(sn)").real
    return {
        "trim_code": code,
        "measure_temp_c": temp,
        "input_cm_v": filt.input_cm_at_measurement,
        "tone_mvpp": 1e3 * measure.tone_vpp(time, source, TONE_HZ, periods=periods, t_start=start),
        "hd3_dbc": measure.hd3_dbc(time, out, TONE_HZ, periods=periods, t_start=start),
    }


def run_section(filt):
    code, _ = trim_search(filt)
    temp = filt.spice.analysis("ac dec 100 1e5 1e9")
    freq = filt.spice.vector("frequency").real
    section = filt.spice.vector("v(xdut.y1p)") - filt.spice.vector("v(xdut.y1n)")
    source = filt.spice.vector("v(inp)") - filt.spice.vector("v(inn)")
    gain = np.abs(section / source)
    save("section.txt", [freq, gain], "frequency_hz gain")
    peak = measure.peaking_db(freq, gain)
    return {
        "trim_code": code,
        "measure_temp_c": temp,
        "peaking_db": peak,
        "q": measure.peaking_q(peak),
        "dc_gain_db": 20 * np.log10(gain[0]),
    }


def shift_pct(values, reference):
    """Absolute change of each value from the reference, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"shift needs a list of values, got {values!r}")
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"reference must be positive, got {reference!r}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"values must be positive, got {values!r}")
    return np.abs(values / reference - 1) * 100


def _tag(temp, vdd):
    return f"{temp:g}c_{vdd:.2f}".replace(".", "v")


def run_range(filt):
    """One trim at 27 C and 1.8 V, then the corner over supply and temperature in the same session."""
    if abs(filt.vdd - TRIM_VDD) > 1e-9:
        raise SpiceError(f"range bench loaded at {filt.vdd} V, not {TRIM_VDD} V")
    code, _ = trim_search(filt)
    # the search ends on an operating point at the trim supply
    trim_supply = filt.spice.vector("v(vdd)").real[-1]
    if abs(trim_supply - TRIM_VDD) > 1e-6:
        raise SpiceError(f"trimmed at {trim_supply:.4f} V, not {TRIM_VDD:g} V")
    figures = [("trim_code", code), ("trim_temp_c", TRIM_TEMP), ("trim_vdd_v", trim_supply)]

    # supply at 27 C and the trimmed code
    filt.spice.temperature(TRIM_TEMP)
    fc_by_supply = {}
    for vdd in (TRIM_VDD, *RANGE_SUPPLIES):
        supply = filt.set_supply(vdd)
        temp, freq, gain = filt.response()
        checked_trim_temperature(temp)
        fc_by_supply[vdd] = measure.corner_frequency(freq, gain)
        tag = _tag(TRIM_TEMP, vdd)
        figures += [(f"vdd_v_{tag}", supply), (f"fc_mhz_{tag}", fc_by_supply[vdd] / 1e6)]
    shifts = shift_pct([fc_by_supply[vdd] for vdd in RANGE_SUPPLIES], fc_by_supply[TRIM_VDD])
    figures += [("supply_shift_pct", shift) for shift in shifts]

    # temperature and supply together
    rows = []
    for target in RANGE_TEMPS:
        filt.spice.temperature(target)
        for vdd in RANGE_SUPPLIES:
            supply = filt.set_supply(vdd)
            temp, freq, gain = filt.response()
            if abs(temp - target) > 1e-6:
                raise SpiceError(f"measured at {temp} C, not {target:g} C")
            fc = measure.corner_frequency(freq, gain)
            error = shift_pct([fc], TARGET_HZ)[0]
            rows.append((temp, supply, fc, error))
            tag = _tag(target, vdd)
            figures += [(f"measure_temp_c_{tag}", temp),
                        (f"vdd_v_{tag}", supply),
                        (f"fc_mhz_{tag}", fc / 1e6),
                        ("fc_error_pct", error)]
    save("range.txt", np.array(rows).T, "temp_c vdd_v fc_hz fc_error_pct")
    return figures


class RangeFilter(Filter):
    def __init__(self):
        super().__init__(supply=TRIM_VDD)


BENCHES = {
    "response": run_response,
    "trim": run_trim,
    "noise": run_noise,
    "distortion": run_distortion,
    "section": run_section,
    "range": run_range,
}
FILTERS = {"range": RangeFilter}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m espgmc.benches {{{','.join(BENCHES)}}}")
    try:
        report(BENCHES[argv[0]](FILTERS.get(argv[0], Filter)()))
    except (SpiceError, ValueError) as failure:
        print(f"{argv[0]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
