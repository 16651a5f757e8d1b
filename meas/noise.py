import math
import os
import re
import sys

import numpy as np

from meas import cputime

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# CONVERTER
SCALE_HZ_PER_V = 0.5e6  # after calibration, at every corner
DUTY_PER_V = 0.25  # I_in / i0 = vin R_B / (R VREF): 0.5 at full scale, at every corner
FULL_SCALE_V = 2.0
INPUTS_V = (0.2, 1.0, 2.0)
GATE_S = 1e-3
# I_B sets both i0 and I_ramp, so its noise leaves the packet charge i0 C_os V_TH / I_ramp
# except for the share of the one-shot delay in the packet (oneshot_delay at tt)
ONESHOT_DELAY_S = 12e-9
PACKET_S = 0.5e-6  # duty / f at the calibrated scale, every input
CORNERS = ("tt", "slow_cold", "fast_hot")

# CHECKS
RPPD_TOLERANCE = 0.05
INTEGRATING_BAND_HZ = (300.0, 3000.0)
INTEGRATING_FLATNESS = 0.02
RESISTOR_CHECK_HZ = 10e3

# NOISE SOURCES, by device path in the noise bench; the first match names the group
BIAS_REFERENCE = "bias reference"
RESISTOR = "input resistor R_in"
GROUPS = (
    (RESISTOR, r"^n\.xcore\.xcore\.xrsel\.xrin\d+\."),
    ("input switch", r"^n\.xcore\.xcore\.xrsel\.xmin\."),
    ("idle calibration path", r"^n\.xcore\.xcore\.xrsel\.x(rcal\d+|mcal|rdum\d+)\."),
    ("OTA", r"^[nr]\.xcore\.xcore\.xota\."),
    ("packet sink", r"^n\.xcore\.xcore\.xsink\."),
    # R_B, the loop amplifier, the PMOS reference and the start-up: I_B itself
    # (the bias wrapped with its drawn wiring, bias_wired, as the core is in core_wired)
    (BIAS_REFERENCE, r"^[nr]\.xbias\.xbias\.xloop\.x(rb\d|m[0-4]|mt|mp0|mpc0|ms\d|cd)\."),
    ("bias output to the sink", r"^n\.xbias\.xbias\.xloop\.xmpsc?\."),
    ("bias levels and other outputs", r"^[nr]\.xbias\."),
    ("bench source impedances", r"^r(in|ref|vdd|cal|sel|selb|ch|chb|p|pb)$"),
)
OTHER = "other"
COMPARATOR = "input comparator"

METHOD = """\
Method (an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient). A .noise run of the integrator in place (core schematic with its wire estimates,
bias block, 1 kOhm source) gives the noise density at INT against VREF, source by source,
with the packet sink steered to the dump and into SUM. What the sink state adds is present
only during packets: its slow part counts with duty^2, its fast part folds down with
duty - duty^2. I_B's own noise (R_B, bias loop, PMOS reference) also sets I_ramp and leaves
the packet charge but for the one-shot delay's share, (12 ns / 0.5 us)^2 of its power. The
input comparator's own input noise, from a copy held at its balance point, is added, and the
sum is weighted by the comparator's normalised first-stage gain and by 4 sin^2(pi f T): the
variance of the change of that noise over an interval T. Over one period it moves a crossing
against the one before; over the gate time, the count depends only on its change between
the window's two ends. Dividing by the integrator slope vin / (R C_int), with R C_int read
from the run's own gain between 300 Hz and 3 kHz, gives the period jitter; R C_int / T_gate
times the same noise over 1 ms gives the input-referred noise of a 1 ms count. Periods are
those of the calibrated scale, 0.5 MHz/V. Not included: the one-shot's own noise (ramp
current mirrors, trim DAC, ramp comparator), the output buffer, and noise below 1 Hz, where
the sweep starts."""


class NoiseError(Exception):
    """A noise figure that cannot be made from the data given."""


# READING

def read_raw(path):
    """Vectors of an ngspice binary rawfile of real data, by name."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if in_variables:
            parts = line.split("\t")
            if len(parts) < 4:
                raise NoiseError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[2])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if fields.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, need real")
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variable names, header says {count}")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, need {8 * count * points}")
    if points < 2:
        raise NoiseError(f"{path}: fewer than two points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite value")
    # a device model may name two of its generators alike: keep both
    vectors = {}
    for index, name in enumerate(names):
        key, copy = name, 1
        while key in vectors:
            copy += 1
            key = f"{name} #{copy}"
        vectors[key] = data[:, index].copy()
    return vectors


def vector(raw, name):
    if name not in raw:
        raise NoiseError(f"no vector {name!r}")
    return raw[name]


def read_temperature(path):
    """The .temp line of a corner header, in Celsius."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise NoiseError(f"{path}: {len(found)} .temp lines, need 1")
    try:
        return float(found[0])
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed temperature {found[0]!r}") from error


# SPECTRA

def same_grid(first, second):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9):
        raise NoiseError("spectra on different frequency grids")


def at_frequency(freq, values, where):
    if not freq[0] <= where <= freq[-1]:
        raise NoiseError(f"{where:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(where), np.log(freq),
                                  np.log(np.maximum(values, 1e-300)))))


def weighted_variance(freq, psd, interval):
    """Variance of x(t + interval) - x(t) for a noise x of one-sided density psd (unit^2/Hz).

    The integral of psd(f) 4 sin^2(pi f interval) over the sweep. A dense grid resolves the
    weight up to 16 / interval; above that it takes its mean, 2.
    """
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if interval <= 0:
        raise NoiseError("interval must be positive")
    if np.any(psd < 0) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("spectrum with a negative density or an unordered grid")
    low, high = freq[0], freq[-1]
    decades = math.log10(high / low)
    grid = [np.logspace(math.log10(low), math.log10(high), int(400 * decades) + 2)]
    switch = min(high, 16.0 / interval)
    if switch > low:
        grid.append(np.arange(low, switch, 1.0 / (64.0 * interval)))
    grid = np.unique(np.concatenate(grid))
    density = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(psd, 1e-300))))
    density[density < 1e-290] = 0.0
    weight = np.where(grid < switch, 4.0 * np.sin(math.pi * grid * interval) ** 2, 2.0)
    return float(np.trapezoid(density * weight, grid))


def device_totals(raw):
    """{device: density} of every noise generator's own total in a .noise run's summary."""
    candidates = {name[len("onoise_"):] for name in raw
                  if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in candidates:
        cuts = [index for index, char in enumerate(name) if char in "_ "]
        if not any(name[:cut] in candidates for cut in cuts):
            totals[name] = raw["onoise_" + name]
    if not totals:
        raise NoiseError("no noise contributions in the run (pts_per_summary not set?)")
    total = vector(raw, "onoise_spectrum") ** 2
    summed = sum(density ** 2 for density in totals.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0.0):
        worst = float(np.max(np.abs(summed / total - 1.0)))
        raise NoiseError(f"contributions add to the total only within {100 * worst:.1f}%")
    return totals


def group_of(device):
    for label, pattern in GROUPS:
        if re.search(pattern, device):
            return label
    return OTHER


def grouped_psd(raw):
    """{group: psd} at the output of one integrator run, in V^2/Hz."""
    groups = {}
    for device, density in device_totals(raw).items():
        label = group_of(device)
        groups[label] = groups.get(label, 0.0) + density ** 2
    return groups


# BLOCK CHECKS

def rppd_check(raw, temperature_c):
    """(resistance, measured / expected thermal density) of the lone rppd unit."""
    freq = vector(raw, "frequency")
    output = vector(raw, "onoise_spectrum")
    referred = vector(raw, "inoise_spectrum")
    if referred[0] <= 0:
        raise NoiseError("lone rppd: zero input-referred density")
    resistance = output[0] / referred[0]
    expected = math.sqrt(4 * BOLTZMANN * (temperature_c + ZERO_CELSIUS) * resistance)
    ratio = float(output[0] / expected)
    if abs(ratio - 1.0) > RPPD_TOLERANCE:
        raise NoiseError(f"lone rppd at {freq[0]:g} Hz makes {ratio:.3f} of 4kTR: "
                         "the kit's resistor noise cannot be trusted")
    return float(resistance), ratio


def integrator_rc(freq, gain):
    """R C_int of the integrator from the gain VIN to INT, 1 / (2 pi f |H|) in the band."""
    low, high = INTEGRATING_BAND_HZ
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError("fewer than three points in the integrating band")
    rc = 1.0 / (2 * math.pi * freq[inside] * gain[inside])
    if np.max(rc) / np.min(rc) - 1.0 > INTEGRATING_FLATNESS:
        raise NoiseError("INT does not integrate VIN between "
                         f"{low:g} and {high:g} Hz (R C_int varies {np.max(rc) / np.min(rc):.3f}:1)")
    return float(np.mean(rc))


def comparator_stage(raw):
    """(frequency, normalised power gain, input density in V^2/Hz) of the comparator copy."""
    freq = vector(raw, "frequency")
    output = vector(raw, "onoise_spectrum")
    referred = vector(raw, "inoise_spectrum")
    if np.any(referred <= 0):
        raise NoiseError("comparator: zero input-referred density")
    gain = output / referred
    if gain[0] <= 1.0:
        raise NoiseError(f"comparator: first-stage gain {gain[0]:.3g} at {freq[0]:g} Hz")
    if abs(gain[1] / gain[0] - 1.0) > 0.01:
        raise NoiseError("comparator: gain not flat at the start of the sweep")
    shape = (gain / gain[0]) ** 2
    if shape[-1] > 1e-3:
        raise NoiseError("comparator: its band does not end inside the sweep")
    return freq, shape, referred ** 2


# ESTIMATE

def gated(psd, gain, freq, duty, rate):
    """Density at INT of a noise present only during packets of the given duty and rate.

    Noise slower than the packets follows their mean, duty^2 of its density; the rest folds
    down from around the harmonics, (duty - duty^2) of the level at the packet rate, shaped
    like the integrator's response.
    """
    level = at_frequency(freq, psd, rate) / at_frequency(freq, gain, rate) ** 2
    return duty ** 2 * psd + (duty - duty ** 2) * level * gain ** 2


def estimate(vin, freq, rc, gain, groups_off, groups_on, shape, comparator_psd):
    """Figures of one input from the spectra of both sink states and the comparator."""
    duty = DUTY_PER_V * vin
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty:g} at {vin:g} V")
    if set(groups_off) != set(groups_on):
        raise NoiseError("the two sink states hold different noise sources")
    rate = SCALE_HZ_PER_V * vin
    referred = {}
    for label in groups_off:
        during = np.maximum(groups_on[label] - groups_off[label], 0.0)
        if label == BIAS_REFERENCE:
            during = during * (ONESHOT_DELAY_S / PACKET_S) ** 2
        referred[label] = (groups_off[label] + gated(during, gain, freq, duty, rate)) * shape
    referred[COMPARATOR] = comparator_psd * shape
    total = sum(referred.values())

    slope = vin / rc
    period = 1.0 / rate
    period_variance = weighted_variance(freq, total, period)
    gate_variance = weighted_variance(freq, total, GATE_S)
    period_jitter = math.sqrt(period_variance) / slope
    shares_period = {label: weighted_variance(freq, psd, period) / period_variance
                     for label, psd in referred.items()}
    shares_gate = {label: weighted_variance(freq, psd, GATE_S) / gate_variance
                   for label, psd in referred.items()}
    return {
        "vin_v": vin,
        "duty": duty,
        "slope_v_per_us": slope * 1e-6,
        "period_us": period * 1e6,
        "vn_period_uv": math.sqrt(period_variance) * 1e6,
        "period_jitter_ps": period_jitter * 1e12,
        "period_jitter_ppm": period_jitter / period * 1e6,
        "crossing_jitter_ps": period_jitter / math.sqrt(2) * 1e12,
        "gate_noise_uv": rc * math.sqrt(gate_variance) / GATE_S * 1e6,
        "density_1khz_nv": math.sqrt(at_frequency(freq, total / shape, 1e3))
        / at_frequency(freq, gain, 1e3) * 1e9,
        "shares_period": shares_period,
        "shares_gate": shares_gate,
    }


def corner_figures(folder):
    """Every figure of one corner's run folder."""
    temperature = read_temperature(os.path.join(folder, "corner.inc"))
    resistance, ratio = rppd_check(read_raw(os.path.join(folder, "noise_rppd.raw")), temperature)
    freq, shape, comparator_psd = comparator_stage(
        read_raw(os.path.join(folder, "noise_comparator.raw")))
    comparator_uv = math.sqrt(float(np.trapezoid(comparator_psd * shape, freq))) * 1e6
    bandwidth = float(np.trapezoid(shape, freq))
    rows = []
    resistor_ratio = None
    for vin in INPUTS_V:
        runs = []
        for state in (0, 1):
            raw = read_raw(os.path.join(folder, f"noise_int_v{vin:.1f}_sink{state}.raw"))
            same_grid(freq, vector(raw, "frequency"))
            runs.append(raw)
        output = vector(runs[0], "onoise_spectrum")
        referred = vector(runs[0], "inoise_spectrum")
        if np.any(referred <= 0):
            raise NoiseError(f"{vin:g} V: zero input-referred density")
        gain = output / referred
        rc = integrator_rc(freq, gain)
        groups_off, groups_on = grouped_psd(runs[0]), grouped_psd(runs[1])
        row = estimate(vin, freq, rc, gain, groups_off, groups_on, shape, comparator_psd)
        row["rc_us"] = rc * 1e6
        rows.append(row)
        if resistor_ratio is None:
            # R_in's own share referred to VIN, against 4kT of its 20 units, at the lowest input
            if RESISTOR not in groups_off:
                raise NoiseError("no noise from R_in in the run")
            own = at_frequency(freq, groups_off[RESISTOR], RESISTOR_CHECK_HZ)
            own /= at_frequency(freq, gain, RESISTOR_CHECK_HZ) ** 2
            kelvin = temperature + ZERO_CELSIUS
            resistor_ratio = math.sqrt(own / (4 * BOLTZMANN * kelvin * 20 * resistance))
    seconds = 0
    for deck in ("rppd.sp", "noise.sp"):
        log = os.path.join(folder, deck.replace(".sp", ".log"))
        try:
            seconds += cputime.run_seconds(log, os.path.join(folder, deck))
        except cputime.CpuTimeError as error:
            raise NoiseError(str(error)) from error
    return {
        "temperature_c": temperature,
        "rppd_ohm": resistance,
        "rppd_ratio": ratio,
        "resistor_ratio": resistor_ratio,
        "comparator_uv": comparator_uv,
        "comparator_band_mhz": bandwidth * 1e-6,
        "rows": rows,
        "cpu_s": seconds,
    }


# REPORT

def report(figures):
    lines = ["Noise and jitter of mocvf: an estimate from .noise runs of the schematic "
             "(plain ngspice, no KLU)", "", METHOD, ""]
    for corner, result in figures.items():
        lines.append(f"{corner} ({result['temperature_c']:g} C)")
        lines.append(f"  lone rppd unit: {result['rppd_ohm'] / 1e3:.2f} kOhm, "
                     f"{result['rppd_ratio']:.3f} of sqrt(4kTR)")
        lines.append(f"  R_in in place, referred to VIN at {RESISTOR_CHECK_HZ / 1e3:g} kHz: "
                     f"{result['resistor_ratio']:.3f} of sqrt(4kT R_in)")
        lines.append(f"  input comparator: {result['comparator_uv']:.1f} uV rms at its input, "
                     f"noise bandwidth {result['comparator_band_mhz']:.1f} MHz")
        lines.append(f"  {'vin':>6} {'%FS':>4} {'duty':>5} {'slope':>7} {'period':>8} {'v_n/T':>11}"
                     f" {'period jitter':>18} {'crossing':>10} {'1 kHz density':>15} {'1 ms gate':>11}")
        lines.append(f"  {'V':>6} {'':>4} {'':>5} {'V/us':>7} {'us':>8} {'uV rms':>11}"
                     f" {'ps rms':>11} {'ppm':>6} {'ps rms':>10} {'nV/rtHz':>15} {'uV rms':>11}")
        for row in result["rows"]:
            lines.append(
                f"  {row['vin_v']:6.2f} {100 * row['vin_v'] / FULL_SCALE_V:4.0f} {row['duty']:5.3f}"
                f" {row['slope_v_per_us']:7.4f} {row['period_us']:8.2f} {row['vn_period_uv']:11.2f}"
                f" {row['period_jitter_ps']:11.1f} {row['period_jitter_ppm']:6.1f}"
                f" {row['crossing_jitter_ps']:10.1f} {row['density_1khz_nv']:15.1f}"
                f" {row['gate_noise_uv']:11.2f}")
        labels = list(result["rows"][0]["shares_period"])
        lines.append("  share of the variance, period / 1 ms gate, at "
                     + ", ".join(f"{row['vin_v']:g} V" for row in result["rows"]))
        for label in sorted(labels, key=lambda name: -result["rows"][-1]["shares_gate"][name]):
            cells = "  ".join(f"{100 * row['shares_period'][label]:5.1f} / "
                              f"{100 * row['shares_gate'][label]:5.1f}%" for row in result["rows"])
            lines.append(f"    {label:30s} {cells}")
        lines.append(f"  CPU time: {result['cpu_s']} s (rppd and noise decks)")
        lines.append("")
    step = 1.0 / (SCALE_HZ_PER_V * GATE_S)
    lines.append(f"Quantisation of a {GATE_S * 1e3:g} ms count: one count is {step * 1e3:.1f} mV at "
                 f"the input (rms at most half a count, {step * 0.5e3:.1f} mV), against the noise "
                 "figures above.")
    lines.append(f"CPU time of the noise run: {sum(r['cpu_s'] for r in figures.values())} s, "
                 f"{len(figures)} corners")
    return "\n".join(lines) + "\n"


def write_csv(path, figures):
    columns = ("vin_v", "duty", "slope_v_per_us", "period_us", "vn_period_uv", "period_jitter_ps",
               "period_jitter_ppm", "crossing_jitter_ps", "density_1khz_nv", "gate_noise_uv")
    with open(path, "w") as handle:
        handle.write("corner," + ",".join(columns) + "\n")
        for corner, result in figures.items():
            for row in result["rows"]:
                handle.write(corner + "," + ",".join(f"{row[name]:.6g}" for name in columns) + "\n")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.noise NOISE_FOLDER [CORNER ...]", file=sys.stderr)
        return 2
    folder = argv[1]
    corners = argv[2:] or list(CORNERS)
    figures = {}
    try:
        for corner in corners:
            path = os.path.join(folder, corner)
            if not os.path.isdir(path):
                raise NoiseError(f"{path}: no run folder")
            figures[corner] = corner_figures(path)
    except NoiseError as error:
        print(f"meas.noise: {corner}: {error}", file=sys.stderr)
        return 1
    text = report(figures)
    with open(os.path.join(folder, "noise.txt"), "w") as handle:
        handle.write(text)
    write_csv(os.path.join(folder, "noise.csv"), figures)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
