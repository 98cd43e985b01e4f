"""Frequency against code: the block benches of one corner, the fitted Verilog-A parameters, and the
figures of the curve. The model and trim commands share it.

The DAC's bit currents come from dac_bits and the squarer's law from a DC sweep of I_B. The loop's
small-signal frequency comes from loop_ac at codes 48, 115 and 255, where vctrl is searched until
the loop's natural frequency lies on the jw axis, which is where the AGC holds it. The pair's
compression at the AGC's set amplitude comes from its DC transfer (vdba_pair) and the set point
from agc_set. The loop oscillates where g_m of the pair, taken as a describing function, equals
2 pi f C_z / a_f, so the model's frequency at any code is g_m0(I_tail) r(A / v_ov) a_f / (2 pi C_z),
with r the square-law compression that the Verilog-A pair gives at amplitude A."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from onsetquad import measure, post

FIT_CODES = (48, 115, 255)
PROBE_CODE = 115
TARGET = 2.0e6
STEP_WINDOW = (1.8e6, 2.2e6)
SIMULATIONS = 4
CODES = 256

# loop_ac search: first vctrl as a share of avdd, a + b * code, then a secant on the pole's damping
VCTRL_SHARE = (0.355, 0.00016)
VCTRL_SPREAD = (0.04, 0.01)
BAND = ((0.4, 2.0), (0.9, 1.1))
POINTS = (161, 41)
# first frequency guess in Hz per sqrt(uA) of the squarer's tail
SCALE_GUESS = 0.75e6

PHASES = np.linspace(0.0, 2.0 * math.pi, 720, endpoint=False)


# figures of a curve

def checked_curve(frequencies):
    curve = np.asarray(frequencies, dtype=float)
    if curve.ndim != 1 or curve.size != CODES:
        raise measure.MeasurementError(f"a frequency curve needs {CODES} codes, got {curve.size}")
    if not np.all(np.isfinite(curve)):
        raise measure.MeasurementError("the frequency curve is not finite")
    return curve


def monotonic(frequencies):
    """1 when the frequency rises at every one of the 255 steps, else 0."""
    curve = checked_curve(frequencies)
    return int(np.all(np.diff(curve) > 0))


def step_max_pct(frequencies, low=STEP_WINDOW[0], high=STEP_WINDOW[1]):
    """Largest step between adjacent codes whose frequencies both lie in [low, high], in percent of
    the lower of the two."""
    curve = checked_curve(frequencies)
    first, second = curve[:-1], curve[1:]
    inside = (first >= low) & (first <= high) & (second >= low) & (second <= high)
    if not np.any(inside):
        raise measure.MeasurementError(f"no two adjacent codes lie within {low / 1e6:g} to {high / 1e6:g} MHz")
    lower = np.minimum(first, second)[inside]
    return float(np.max(100.0 * np.abs(second - first)[inside] / lower))


def drift_pct(reference, others, code):
    """Largest |f(T) - f(27 C)| / f(27 C) at one code over the other temperatures' curves."""
    base = checked_curve(reference)[code]
    if base <= 0:
        raise measure.MeasurementError(f"no frequency at code {code}")
    return float(max(100.0 * abs(checked_curve(curve)[code] - base) / base for curve in others))


def nearest_code(frequencies, target=TARGET):
    curve = checked_curve(frequencies)
    return int(1 + np.argmin(np.abs(curve[1:-1] - target)))


# square-law pair, as the Verilog-A VDBA has it

def pair_current(v_d, g_m0, v_ov):
    """Output current of a square-law pair of small-signal g_m0 and balanced overdrive v_ov."""
    v_d = np.asarray(v_d, dtype=float)
    edge = math.sqrt(2.0) * v_ov
    inside = np.abs(v_d) < edge
    root = np.sqrt(np.clip(1.0 - v_d * v_d / (4.0 * v_ov * v_ov), 0.0, None))
    return np.where(inside, g_m0 * v_d * root, g_m0 * v_ov * np.sign(v_d))


def fundamental_ratio(transfer, amplitude, g_m0):
    """Describing-function transconductance at a sine of the amplitude, against g_m0."""
    current = transfer(amplitude * np.sin(PHASES))
    return float(2.0 * np.mean(current * np.sin(PHASES)) / (amplitude * g_m0))


def square_law_ratio(amplitude, v_ov):
    return fundamental_ratio(lambda v: pair_current(v, 1.0, v_ov), amplitude, 1.0)


def overdrive_for(amplitude, ratio):
    """Balanced overdrive of the square-law pair whose compression at the amplitude is the ratio."""
    if not 0.0 < ratio < 1.0:
        raise measure.MeasurementError(f"compression ratio {ratio:.4f} is not between 0 and 1")
    # Below amplitude / sqrt(2) the pair switches fully at the peaks, which a mismatch sample can
    # reach at code 48, so the search starts well below it.
    low, high = amplitude / 20.0, 100.0 * amplitude
    if not square_law_ratio(amplitude, low) <= ratio <= square_law_ratio(amplitude, high):
        raise measure.MeasurementError(f"no square-law overdrive gives a compression of {ratio:.4f}")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if square_law_ratio(amplitude, middle) < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def inversion_factor(tail, i_spec):
    """g_m against its square-law value in moderate inversion, 2 sqrt(x) / (1 + sqrt(1 + 4x))."""
    x = np.asarray(tail, dtype=float) / i_spec
    return 2.0 * np.sqrt(x) / (1.0 + np.sqrt(1.0 + 4.0 * x))


# block bench readers

def dac_currents(figures):
    """Zero-code current and the eight bit currents in A, from dac_bits."""
    names = ["ib_zero_ua"] + [f"ib_bit{k}_ua" for k in range(8)]
    values = np.array(post.need(figures, *names), dtype=float) * 1e-6
    if not np.all(np.isfinite(values)) or np.any(values[1:] <= 0):
        raise measure.MeasurementError("dac_bits gave a bit current that is not positive")
    return float(values[0]), values[1:].tolist()


def soft_floor(current, softness):
    """The tail of the squarer's output mirror, which turns off smoothly where the law goes through
    zero: softness ln(1 + exp(current / softness)), strictly rising in the law's current."""
    return softness * np.logaddexp(0.0, np.asarray(current, dtype=float) / softness)


def squarer_low_softness(path, law):
    """The softness of the output's turn-off, fitted in log error to the sweep of codes 1 to 48. Under
    mismatch the squarer's own offset can take the law through zero at a low code, where the output
    mirror then carries only a few nA, and the law alone would give no tail there."""
    table = squarer_sweep(path, 40)
    i_b, tail = table[:, 1], table[:, 3]
    if np.any(tail <= 0) or np.any(i_b <= 0):
        raise measure.MeasurementError(f"{path}: currents must be positive")
    current = law_current(law, i_b)
    choices = np.geomspace(1e-10, 2e-7, 200)
    errors = [float(np.sum(np.log(np.maximum(soft_floor(current, softness), 1e-300) / tail) ** 2))
              for softness in choices]
    return float(choices[int(np.argmin(errors))])


def law_current(law, i_b):
    """The squarer's law before the output mirror's turn-off."""
    i_b = np.asarray(i_b, dtype=float)
    return (law["k"] * i_b ** 2 / law["i_a"] + law["i_0"] + law["c_1"] * i_b
            + law["c_3"] * i_b ** 3 / law["i_a"] ** 2)


def squarer_sweep(path, rows):
    """A sweep of squarer_law: the swept current, I_B, I_A and the tail, in at least `rows` rows."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[0] < rows or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: expected at least {rows} rows of sweep, ib, ia and itail")
    return table


def squarer_law(path):
    """k, the residue terms and I_A from the squarer's DC sweep, fitted in relative error."""
    table = squarer_sweep(path, 50)
    i_b, i_a, tail = table[:, 1], table[:, 2], table[:, 3]
    if np.any(i_b <= 0) or np.any(i_a <= 0) or np.any(tail <= 0):
        raise measure.MeasurementError(f"{path}: currents must be positive")
    i_a = float(np.mean(i_a))
    terms = np.column_stack([i_b ** 2 / i_a, np.ones_like(i_b), i_b, i_b ** 3 / i_a ** 2])
    coefficients, *_ = np.linalg.lstsq(terms / tail[:, None], np.ones_like(tail), rcond=None)
    # The sweep starts at code 48. A negative linear term would make the tail fall with I_B below the
    # first codes, where nothing was measured, so it is held at zero then.
    if coefficients[2] < 0:
        kept = terms[:, [0, 1, 3]]
        fitted, *_ = np.linalg.lstsq(kept / tail[:, None], np.ones_like(tail), rcond=None)
        coefficients = np.array([fitted[0], fitted[1], 0.0, fitted[2]])
    error = np.max(np.abs(terms @ coefficients / tail - 1.0)) * 100.0
    k, i_0, c_1, c_3 = (float(value) for value in coefficients)
    return {"i_a": i_a, "k": k, "i_0": i_0, "c_1": c_1, "c_3": c_3}, float(error)


def read_columns(path, count):
    """wrdata with one scale column and `count` complex columns (real and imaginary each)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[1] != 1 + 2 * count or table.shape[0] < 8 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: expected a scale and {count} complex columns")
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def natural_frequency(frequency, inverse):
    """Pole of the closed loop nearest the sweep, from 1 / v(n_i), which is zero there: a quadratic
    in s fitted within 7% of the smallest value. Returns the pole in rad/s."""
    index = int(np.argmin(np.abs(inverse)))
    if index in (0, len(frequency) - 1):
        raise measure.MeasurementError("the loop's natural frequency lies outside the swept band")
    centre = frequency[index]
    near = np.abs(frequency / centre - 1.0) <= 0.07
    if np.count_nonzero(near) < 4:
        raise measure.MeasurementError("too few points about the loop's natural frequency")
    s = 1j * frequency[near] / centre
    roots = np.roots(np.polyfit(s, inverse[near], 2))
    pole = roots[np.argmin(np.abs(roots - 1j))]
    return complex(pole) * 2.0 * math.pi * centre


def pair_compression(path, amplitude):
    """g_m0 and the describing-function ratio at the amplitude, from the pair's DC transfer."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: expected rows of input and output current")
    v_d, index = np.unique(table[:, 0], return_index=True)
    current = -table[index, 1]
    if v_d.size < 20 or v_d[0] > -amplitude or v_d[-1] < amplitude:
        raise measure.MeasurementError(f"{path}: the sweep does not cover +-{amplitude * 1e3:.0f} mV")
    small = np.abs(v_d) <= 0.051
    g_m0 = float(np.polyfit(v_d[small], current[small], 3)[2])
    if g_m0 <= 0:
        raise measure.MeasurementError(f"{path}: the pair's g_m is not positive")
    return g_m0, fundamental_ratio(lambda v: np.interp(v, v_d, current), amplitude, g_m0)


def gm_law(tails, transconductances):
    """k_gm, i_spec and theta of g_m0 = k_gm sqrt(I) G(I / i_spec) / (1 + theta sqrt(I / 1 uA)),
    through the fitted codes. For each i_spec on a grid the other two are linear."""
    tails = np.asarray(tails, dtype=float)
    scale = np.asarray(transconductances, dtype=float) / np.sqrt(tails)
    root = np.sqrt(tails / 1e-6)
    best = None
    for i_spec in np.logspace(-7, -2, 1001):
        terms = np.column_stack([scale * root, -inversion_factor(tails, i_spec)])
        (theta, k_gm), *_ = np.linalg.lstsq(terms, -scale, rcond=None)
        residue = float(np.sum((terms @ [theta, k_gm] + scale) ** 2))
        if k_gm > 0 and 1.0 + theta * math.sqrt(0.01) > 0 and (best is None or residue < best[0]):
            best = (residue, float(k_gm), float(i_spec), float(theta))
    if best is None:
        raise measure.MeasurementError("no g_m law fits the loop's frequencies")
    return {"k_gm": best[1], "i_spec": best[2], "theta": best[3]}


def overdrive_law(tails, overdrives):
    """v_ov = v_ov_ref (I / i_ref) ^ v_ov_exp, least squares in logs, i_ref the middle code's tail."""
    tails, overdrives = np.asarray(tails, dtype=float), np.asarray(overdrives, dtype=float)
    i_ref = float(tails[len(tails) // 2])
    slope, intercept = np.polyfit(np.log(tails / i_ref), np.log(overdrives), 1)
    return {"v_ov_ref": float(math.exp(intercept)), "i_ref": i_ref, "v_ov_exp": float(slope)}


# the model

class Model:
    """The Verilog-A parameters of one corner and temperature, and the frequency they give."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.dac = parameters["dac"]
        self.squarer = parameters["squarer"]
        self.vdba = parameters["vdba"]
        self.amplitude = parameters["a_set"]

    def current(self, code):
        bits = self.dac["bits"]
        return self.dac["i_zero"] + sum(bits[k] for k in range(8) if (code >> k) & 1)

    def tail(self, code):
        law = self.squarer
        current = law_current(law, self.current(code))
        if "i_s" in law:
            return float(soft_floor(current, law["i_s"]))
        return max(float(current), 1e-12)

    def transconductance(self, tail):
        vdba = self.vdba
        return (vdba["k_gm"] * math.sqrt(tail) * float(inversion_factor(tail, vdba["i_spec"]))
                / (1.0 + vdba["theta"] * math.sqrt(tail / 1e-6)))

    def overdrive(self, tail):
        vdba = self.vdba
        return vdba["v_ov_ref"] * (tail / vdba["i_ref"]) ** vdba["v_ov_exp"]

    def frequency(self, code):
        tail = self.tail(code)
        ratio = square_law_ratio(self.amplitude, self.overdrive(tail))
        return self.transconductance(tail) * ratio * self.vdba["a_f"] / (2.0 * math.pi * self.vdba["c_z"])

    def sweep(self):
        return np.array([self.frequency(code) for code in range(CODES)])

    def best_code(self, target=TARGET):
        return nearest_code(self.sweep(), target)

    def verilog_a(self):
        """Parameters of each .model line of the Verilog-A loop."""
        bits = {f"i_bit{k}": current for k, current in enumerate(self.dac["bits"])}
        vdba = self.vdba
        return {
            "dac_fit": {"i_zero": self.dac["i_zero"], **bits},
            "squarer_fit": dict(self.squarer),
            "vdba_fit": {key: vdba[key] for key in ("k_gm", "i_spec", "theta", "v_ov_ref", "i_ref",
                                                     "v_ov_exp", "c_z", "a_f", "f_pole")},
            "damp_fit": {"g_per_volt": DAMPING_PER_VOLT},
            "agc_fit": self.agc(),
        }

    def agc(self):
        """The AGC's set point and gains: the proportional gain settles the amplitude in about 1 us,
        the integrator a third as fast, and the integrator starts from the damping that offsets the
        follower's lag, w^2 C_z tau / a_f, so that the loop starts near its settled state."""
        c_z, a_f = self.vdba["c_z"], self.vdba["a_f"]
        k_p = c_z / (self.amplitude ** 2 * SETTLE) / DAMPING_PER_VOLT
        return {"a_set": self.amplitude, "k_p": k_p, "k_i": k_p / (3.0 * SETTLE)}

    def start_vctrl(self, code):
        omega = 2.0 * math.pi * self.frequency(code)
        tau = 1.0 / (2.0 * math.pi * self.vdba["f_pole"])
        return omega ** 2 * self.vdba["c_z"] * tau / self.vdba["a_f"] / DAMPING_PER_VOLT


DAMPING_PER_VOLT = 10e-6
SETTLE = 1e-6


# running the benches

def vctrl_guess(environment, code):
    return environment.vdd * (VCTRL_SHARE[0] + VCTRL_SHARE[1] * code)


def loop_round(environment, tag, code, levels, band, probe, temperature):
    name = f"{tag}_loop{code}_{len(levels)}_{levels[0]:.4f}"
    settings = {"vcs": "( " + " ".join(f"{level:.5f}" for level in levels) + " )", "record": name}
    points = POINTS[1] if probe or band[1] / band[0] < 1.5 else POINTS[0]
    deck = environment.deck("loop_ac", name, {"code": code, "fstart": f"{band[0]:.6g}", "fstop": f"{band[1]:.6g}",
                                             "probe": int(probe), "points": points},
                            settings=settings, temperature=temperature)
    environment.run(deck)
    found = []
    for run, level in enumerate(levels):
        frequency, (inverse, kick_i, kick_q, z1, n_i, w1) = read_columns(environment.folder / f"{name}_{run}.txt", 6)
        pole = natural_frequency(frequency, inverse)
        index = int(np.argmin(np.abs(frequency - pole.imag / (2 * math.pi))))
        found.append({"vctrl": level, "damping": pole.real / pole.imag, "hz": pole.imag / (2 * math.pi),
                      "kick": 0.5 * (abs(1 - kick_i[index]) + abs(1 - kick_q[index])),
                      "follower": w1[index] / z1[index], "z1": z1[index], "n_i": n_i[index],
                      "at": frequency[index]})
    if probe:
        frequency, (z1, n_i) = read_columns(environment.folder / f"{name}_probe.txt", 2)
        last = found[-1]
        index = int(np.argmin(np.abs(frequency - last["at"])))
        impedance = z1[index] - last["z1"] * n_i[index] / last["n_i"]
        last["c_z"] = (1 / impedance).imag / (2 * math.pi * frequency[index])
    return found


def interpolate_zero(points, key):
    """Value of key where the pole's damping is zero, linear in the damping between two runs."""
    first, second = points
    span = second["damping"] - first["damping"]
    if span == 0:
        raise measure.MeasurementError("two vctrl levels gave the same damping")
    share = -first["damping"] / span
    return first[key] + share * (second[key] - first[key])


def loop_search(environment, pool, tag, codes, guesses, temperature):
    """Small-signal frequency, vctrl, kick on vref and follower at each code, where the loop's
    natural frequency lies on the jw axis. Two runs of two vctrl levels each."""
    first = {code: pool.submit(
        loop_round, environment, tag, code,
        [vctrl_guess(environment, code) - VCTRL_SPREAD[0], vctrl_guess(environment, code) + VCTRL_SPREAD[0]],
        (BAND[0][0] * guesses[code], BAND[0][1] * guesses[code]), False, temperature) for code in codes}
    second = {}
    for code in codes:
        points = first[code].result()
        level = interpolate_zero(points, "vctrl")
        hz = interpolate_zero(points, "hz")
        second[code] = pool.submit(
            loop_round, environment, tag, code, [level - VCTRL_SPREAD[1], level + VCTRL_SPREAD[1]],
            (BAND[1][0] * hz, BAND[1][1] * hz), code == PROBE_CODE, temperature)
    found = {}
    for code in codes:
        points = second[code].result()
        result = {key: float(interpolate_zero(points, key)) for key in ("vctrl", "hz", "kick")}
        result["damping_left"] = [point["damping"] for point in points]
        follower = points[-1]["follower"]
        result["a_f"] = abs(follower)
        result["f_pole"] = points[-1]["at"] / max(math.tan(-np.angle(follower)), 1e-6)
        if "c_z" in points[-1]:
            result["c_z"] = float(points[-1]["c_z"])
        found[code] = result
    return found


def fit(environment, temperature=None, tag="t27", codes=FIT_CODES):
    """Runs the block benches at the corner (and temperature) and fits the model's parameters.
    Returns the model and the block benches' figures."""
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        dac = pool.submit(environment.run, environment.deck("dac_bits", f"{tag}_dac_bits", temperature=temperature))
        squarer = pool.submit(environment.run, environment.deck(
            "squarer_law", f"{tag}_squarer_law", record=True, temperature=temperature))
        agc = pool.submit(environment.run, environment.deck("agc_set", f"{tag}_agc_set", temperature=temperature))
        pairs = {code: pool.submit(environment.run, environment.deck(
            "vdba_pair", f"{tag}_vdba_pair{code}", {"code": code}, record=True, temperature=temperature))
            for code in codes}
        i_zero, bits = dac_currents(dac.result())
        squarer.result()
        law, law_error = squarer_law(environment.folder / f"{tag}_squarer_law.txt")
        law["i_s"] = squarer_low_softness(environment.folder / f"low_{tag}_squarer_law.txt", law)
        partial = Model({"dac": {"i_zero": i_zero, "bits": bits}, "squarer": law, "vdba": {}, "a_set": 0.0})
        tails = {code: partial.tail(code) for code in codes}
        guesses = {code: SCALE_GUESS * math.sqrt(tails[code] / 1e-6) for code in codes}
        loop = loop_search(environment, pool, tag, codes, guesses, temperature)
        amplitude = post.need(agc.result(), "amp_set_mv")[0] * 1e-3
        for code in codes:
            pairs[code].result()

    probe = loop[PROBE_CODE]
    c_z, a_f, f_pole = probe["c_z"], probe["a_f"], probe["f_pole"]
    transconductances, overdrives, compression = [], [], {}
    for code in codes:
        transconductances.append(2 * math.pi * loop[code]["hz"] * c_z / a_f)
        # The pair sees w less the kick on its reference gate, so its compression is taken at that
        # amplitude and the overdrive scaled back to the amplitude at w.
        seen = amplitude * loop[code]["kick"]
        g_dc, ratio = pair_compression(environment.folder / f"{tag}_vdba_pair{code}.txt", seen)
        overdrives.append(overdrive_for(seen, ratio) / loop[code]["kick"])
        compression[code] = {"g_m_dc_us": g_dc * 1e6, "ratio": ratio}
    tail_list = [tails[code] for code in codes]
    vdba = {**gm_law(tail_list, transconductances), **overdrive_law(tail_list, overdrives),
            "c_z": c_z, "a_f": a_f, "f_pole": f_pole}
    model = Model({"dac": {"i_zero": i_zero, "bits": bits}, "squarer": law, "vdba": vdba, "a_set": amplitude})
    benches = {
        "temperature": temperature,
        "squarer_fit_error_pct": law_error,
        "amp_set_mv": amplitude * 1e3,
        "loop": {code: {"f_ss_mhz": loop[code]["hz"] / 1e6, "vctrl_v": loop[code]["vctrl"],
                        "kick": loop[code]["kick"], "tail_ua": tails[code] * 1e6,
                        "compression": compression[code]["ratio"], "g_m_dc_us": compression[code]["g_m_dc_us"],
                        "overdrive_v": overdrives[index], "model_mhz": model.frequency(code) / 1e6}
                 for index, code in enumerate(codes)},
    }
    return model, benches


def verilog_a_loop(environment, model, code, tag="va", periods=40):
    """Frequency and amplitude of the Verilog-A loop in one transient at a code, over its last 10
    periods. It starts with w1 at the set amplitude and the AGC at its settled damping."""
    guess = model.frequency(code)
    parameters = model.verilog_a()
    parameters["agc_fit"]["vctrl_0"] = model.start_vctrl(code)
    name = f"{tag}_model_loop{code}"
    deck = environment.deck("model_loop", name, {
        "code": code, "periods": periods, "fguess": f"{guess:.6g}", "tstep": f"{1 / guess / 400:.4g}",
        "z_start": f"{model.amplitude / model.vdba['a_f']:.6g}"}, record=True, models=parameters, kit=False)
    environment.run(deck)
    data = measure.load_wrdata(environment.folder / f"{name}.txt", ["w1", "w2", "vctrl"])
    return measure.frequency(data["time"], data["w1"], cycles=10), measure.amplitude(data["time"], data["w1"])
