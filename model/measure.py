import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from function import SAMPLE_LEAD, rising_edges  # noqa: E402
from wavetable import BenchDataError  # noqa: E402

SEGMENTS = 15
BITS = 6
LINES = [f"t{index}" for index in range(SEGMENTS)] + [f"b{index}" for index in range(BITS)]
SENSES = ("rise", "fall")
TAU_TERMS = ("ns", "slope_ns_per_v", "curve_ns_per_v2")
PARAMETERS = (["v_zero"] + [f"w_{line}" for line in LINES] + ["bow_v", "bit_delay_ns"]
              + [f"slew_{sense}_v_per_us" for sense in SENSES]
              + [f"tau_{sense}_{term}" for sense in SENSES for term in TAU_TERMS] + ["tau_pd_ns"])

LADDER_COLUMNS = ("run", "base", "line", "vcm", "s", "out", "drawn", "feedback")
LADDER_BASE = [0] * 22 + [1] * 22 + [0, 0]
LADDER_LINE = list(range(-1, 21)) * 2 + [100, 101]
OTA_COLUMNS = ("point", "target", "out", "input")
STEP_COLUMNS = ("time", "v(update)", "v(vdd)", "v(out)")
TRACE_COLUMNS = ("update", "time_ns", "out")
DECAY_COLUMNS = ("time", "v(pd)", "v(vdd)", "v(out)")
CORE_COLUMNS = ("time", "v(update)", "v(vdd)", "v(out)") + tuple(f"v({line})" for line in LINES)

# the register's reset code holds the lines until the first update at 1.5 us, as in the function bench
RESET_CODE = 512
FIRST_UPDATE_S = 1.5e-6
UPDATE_PERIOD_S = 1e-6
LINE_EDGE_S = 1e-9
# a line-driven transient runs this far past the last update
STOP_MARGIN_S = 0.1e-6
# a line read within a tenth of vdd of a rail
RAIL_SHARE = 0.1

# steps of the loop: every segment line alone, up from code 32 to 992 and back down, five
# segments each way about midscale (the largest step of a full-scale 100 khz sine), and bit b5
# each way about midscale, which is code 512
MIDSCALE = 512
STAIR = [32 + 64 * index for index in range(SEGMENTS + 1)]
SLEW_CODES = (352, 672)
BIT_CODES = (MIDSCALE, MIDSCALE + 32)
STEP_CODES = (STAIR + STAIR[-2::-1] + [SLEW_CODES[0], SLEW_CODES[1], SLEW_CODES[0]]
              + [BIT_CODES[0], BIT_CODES[1], BIT_CODES[0]])
STEP_POINTS = 50
# a step counts as settled when its last fifth stays within this share of its swing
SETTLED_SHARE = 1e-3
UNSLEWED = 1e-4
# bits that lead the segments by up to this are taken as arriving with them
BIT_LEAD_NS = 0.1
FIT_ROUNDS = 6

# out must be this high when pd rises, and within this share of 0 v at the end of the run
DECAY_START_V = 0.2
DECAY_END_SHARE = 0.01
DECAY_POINTS = 50


def finite(value, what):
    if not np.all(np.isfinite(value)):
        raise BenchDataError(f"{what} is not a finite number")
    return value


# ladder legs with s held at the divider's vcm

def ladder_block(table):
    if not (np.array_equal(table["base"], LADDER_BASE) and np.array_equal(table["line"], LADDER_LINE)):
        raise BenchDataError("the ladder runs are not each line toggled from every line low and "
                             "from every line high, then out driven and s shifted")
    s, out, vcm = table["s"], table["out"], table["vcm"]
    drawn, feedback = table["drawn"], table["feedback"]
    low, high, driven, shifted = 0, 22, 44, 45

    rf = ((out[driven] - s[driven]) - (out[low] - s[low])) / (feedback[driven] - feedback[low])
    rth = ((s[shifted] - vcm[shifted]) - (s[low] - vcm[low])) / (drawn[shifted] - drawn[low])
    if not (rf > 0 and rth > 0):
        raise BenchDataError(f"rf {rf:.4g} ohm and rth {rth:.4g} ohm must both be positive")

    # an ideal amplifier holds s at vcm, and rf carries what the legs draw out of s
    out_ideal = s + rf * drawn
    from_low = out_ideal[low] - out_ideal[low + 1:high]
    from_high = out_ideal[high + 1:driven] - out_ideal[high]

    # the legs' current droops vref through its 10 ohm source, so a line's step depends on the
    # other lines. Each weight is the mean of its step from every line low and from every line
    # high, the chord of the bowed transfer.
    return {
        "vcm": finite(vcm[low], "vcm"),
        "rf": finite(rf, "rf"),
        "rth": finite(rth, "rth"),
        "v_zero": finite(out_ideal[low], "v_zero"),
        "weights": finite(0.5 * (from_low + from_high), "a line weight"),
        "bow": finite(from_low.sum() - from_high.sum(), "the bow"),
    }


# ota in the closed loop

def ota_loop(table):
    out, error = table["out"], table["input"]
    if out.size < 3:
        raise BenchDataError(f"{out.size} ota points, at least 3 needed")

    # v(s) - vcm = offset - out / gain
    slope, offset = np.polyfit(out, error, 1)
    if not slope < 0:
        raise BenchDataError(f"the ota's input error rises with its output (slope {slope:.3g})")
    fit = offset + slope * out
    return {
        "offset": finite(offset, "ota offset"),
        "gain": finite(-1.0 / slope, "ota gain"),
        "residual": float(np.max(np.abs(error - fit))),
    }


def closed_loop(block, ota):
    noise_gain = 1.0 + block["rf"] / block["rth"]

    # out = out_ideal + noise_gain * (offset - out / gain), solved for out
    scale = 1.0 / (1.0 + noise_gain / ota["gain"])
    # a bow parabolic in the share of full scale sags an eighth of itself below the chord at midscale
    return {
        "v_zero": (block["v_zero"] + noise_gain * ota["offset"]) * scale,
        "weights": block["weights"] * scale,
        "bow_v": block["bow"] / 8.0 * scale,
        "noise_gain": noise_gain,
    }


# time constants and slews of the loop's steps

# each step's area over its swing: the time constant of a first-order step, whatever its shape
def step_areas(table, codes, lsb):
    time, out = table["time"], table["v(out)"]
    edges, _ = update_edges(table, len(codes), "steps")

    moves = np.abs(np.diff(np.concatenate(([RESET_CODE], codes))))
    start, end, tau = [], [], []
    for index, (begin, stop) in enumerate(zip(edges[:-1], edges[1:] - SAMPLE_LEAD)):
        inside = (time > begin) & (time < stop)
        if np.count_nonzero(inside) < STEP_POINTS:
            raise BenchDataError(f"step {index} holds {np.count_nonzero(inside)} points, {STEP_POINTS} needed")
        grid = np.concatenate(([begin], time[inside], [stop]))
        wave = np.interp(grid, time, out)
        swing = wave[-1] - wave[0]
        if abs(swing) < 0.5 * moves[index] * lsb:
            raise BenchDataError(f"step {index} moves the output {1e3 * swing:.2f} mV for "
                                 f"{moves[index]} codes")
        tail = grid > begin + 0.8 * (stop - begin)
        if np.max(np.abs(wave[tail] - wave[-1])) > SETTLED_SHARE * abs(swing):
            raise BenchDataError(f"step {index} is still moving at the end of its update")
        start.append(wave[0])
        end.append(wave[-1])
        tau.append(1e9 * np.trapezoid(wave[-1] - wave, grid) / swing)
    return {"start": np.array(start), "end": np.array(end), "tau_ns": finite(np.array(tau), "a step's area")}


# a step whose rate is slew * tanh(error / (slew * tau)) has the area of a first-order step
# with tau times this ratio, where u is the swing over slew * tau
def area_ratio(u):
    if not u > 0:
        return 1.0
    w = np.linspace(0.0, u, 401)
    integrand = np.ones_like(w)
    integrand[1:] = w[1:] / np.tanh(w[1:])
    return float(np.trapezoid(integrand, w) / u)


# a step whose area ratio is within UNSLEWED of 1 is taken as not slewing at all
def ratio_swing(ratio):
    if not ratio > 1.0 + UNSLEWED:
        return 0.0
    low, high = 0.0, 1.0
    while area_ratio(high) < ratio:
        high *= 2.0
        if high > 1e4:
            raise BenchDataError(f"no slew gives an area ratio of {ratio:.4g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if area_ratio(middle) < ratio:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_index(before, after):
    previous = [RESET_CODE] + STEP_CODES[:-1]
    for index, pair in enumerate(zip(previous, STEP_CODES)):
        if pair == (before, after):
            return index
    raise BenchDataError(f"no step from code {before} to {after}")


# time constant against level, as its value at midscale, slope and curvature
def tau_terms(levels, taus, midscale):
    curve, slope, value = np.polyfit(np.asarray(levels) - midscale, taus, 2)
    return value, slope, curve


# every segment line alone each way gives the time constants against level, smoothed into a
# quadratic because each line carries a little delay of its own. The five-segment step, against
# the single steps of its own lines, gives the slew, and each fit is corrected for the other in
# turn. Bit b5's step, against the steps of the two lines about it, gives how much later the bits
# arrive.
def step_parameters(steps):
    start, end, tau = steps["start"], steps["end"], steps["tau_ns"]
    if tau.size != len(STEP_CODES):
        raise BenchDataError(f"{tau.size} steps, {len(STEP_CODES)} expected")
    low, high = SLEW_CODES
    small = {"fall": [step_index(code, code + 64) for code in STAIR[:-1]],
             "rise": [step_index(code + 64, code) for code in STAIR[:-1]]}
    large = {"fall": step_index(low, high), "rise": step_index(high, low)}
    bit = {"fall": step_index(*BIT_CODES), "rise": step_index(*BIT_CODES[::-1])}
    for sense in SENSES:
        for index in small[sense] + [large[sense], bit[sense]]:
            if (end[index] > start[index]) != (sense == "rise"):
                raise BenchDataError(f"step {index} does not {sense}")
    midscale = end[bit["rise"]]
    large_lines = list(range(low >> 6, high >> 6))
    # lines by level, lowest first
    bit_lines = [BIT_CODES[0] >> 6, (BIT_CODES[0] >> 6) - 1]

    figures = {}
    swing = np.abs(end - start)
    delays = []
    for sense in SENSES:
        taus = tau[small[sense]].copy()
        slew = 0.0
        big = large[sense]
        for _ in range(FIT_ROUNDS):
            own = np.mean(taus[large_lines])
            u = ratio_swing(tau[big] / own)
            slew = swing[big] / (u * own) if u > 0 else 0.0
            u = swing[small[sense]] / (slew * taus) if slew > 0 else np.zeros(taus.size)
            taus = tau[small[sense]] / np.array([area_ratio(value) for value in u])
        figures[f"slew_{sense}_v_per_us"] = 1e3 * slew
        levels = 0.5 * (start + end)[small[sense]]
        for term, value in zip(TAU_TERMS, tau_terms(levels, taus, midscale)):
            figures[f"tau_{sense}_{term}"] = float(value)

        # a delayed first-order step's area is its delay plus its time constant, here the one of
        # the two lines about it, interpolated to its level
        step = bit[sense]
        local = np.interp(0.5 * (start[step] + end[step]), levels[bit_lines], taus[bit_lines])
        u = swing[step] / (slew * local) if slew > 0 else 0.0
        delays.append(tau[step] - local * area_ratio(u))
    delay = float(np.mean(delays))
    if delay < -BIT_LEAD_NS:
        raise BenchDataError(f"bit b5 arrives {-delay:.3g} ns before the segments")
    figures["bit_delay_ns"] = max(delay, 0.0)
    return figures


# power-down

# the area under out from pd's rising edge over out's fall, the time constant of an exponential
# fall to 0 v. The run's last value is taken to decay on with the same time constant, which adds
# tau times that value to the area.
def powerdown_tau(table):
    time, out, pd = table["time"], table["v(out)"], table["v(pd)"]
    vdd = float(np.median(table["v(vdd)"]))
    if not vdd > 0:
        raise BenchDataError(f"vdd is {vdd:.4g} V")
    rises = rising_edges(time, pd, 0.5 * vdd)
    falls = rising_edges(time, -pd, -0.5 * vdd)
    if rises.size != 1 or falls.size != 0:
        raise BenchDataError(f"pd rises {rises.size} times and falls {falls.size} times, "
                             "once and never expected")
    after = time > rises[0]
    if np.count_nonzero(after) < DECAY_POINTS:
        raise BenchDataError(f"{np.count_nonzero(after)} points after pd rises, {DECAY_POINTS} needed")
    grid = np.concatenate((rises, time[after]))
    wave = np.interp(grid, time, out)
    if wave[0] < DECAY_START_V:
        raise BenchDataError(f"out is at {wave[0]:.4g} V when pd rises, at least {DECAY_START_V} V needed")
    if abs(wave[-1]) > DECAY_END_SHARE * wave[0]:
        raise BenchDataError(f"out is still at {1e3 * wave[-1]:.4g} mV at the end of the run, "
                             f"{wave[0]:.4g} V when pd rose")
    tau = np.trapezoid(wave, grid) / (wave[0] - wave[-1])
    if not tau > 0:
        raise BenchDataError(f"out's fall gives a time constant of {tau:.4g} s")
    return finite(1e9 * tau, "the power-down time constant")


# parameter file of the real-number model

def model_parameters(loop, step, tau_pd_ns):
    values = {"v_zero": loop["v_zero"], "bow_v": loop["bow_v"], "tau_pd_ns": tau_pd_ns}
    values.update({f"w_{line}": weight for line, weight in zip(LINES, loop["weights"])})
    values.update(step)
    return {name: float(values[name]) for name in PARAMETERS}


def write_parameters(path, values):
    if set(values) != set(PARAMETERS):
        raise BenchDataError(f"parameters {sorted(set(values) ^ set(PARAMETERS))} missing or unknown")
    for name in PARAMETERS:
        finite(values[name], name)
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.10g}\n")


def read_parameters(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchDataError(f"{path}: {error}") from error
    values = {}
    for row in rows:
        if len(row) != 2 or row[0] not in PARAMETERS or row[0] in values:
            raise BenchDataError(f"{path}: line '{' '.join(row)}' is not a new parameter and its value")
        try:
            values[row[0]] = float(row[1])
        except ValueError as error:
            raise BenchDataError(f"{path}: {error}") from error
        finite(values[row[0]], row[0])
    if len(values) != len(PARAMETERS):
        raise BenchDataError(f"{path}: missing {', '.join(name for name in PARAMETERS if name not in values)}")
    return values


# model against transistors, update by update

def compare(codes, transistor, model, lsb):
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.shape != np.shape(codes) or transistor.size == 0:
        raise BenchDataError(f"{transistor.size} transistor samples, {model.size} model samples "
                             f"and {np.size(codes)} codes")
    finite(transistor, "a transistor sample")
    finite(model, "a model sample")
    difference = (model - transistor) / lsb
    worst = int(np.argmax(np.abs(difference)))
    return {
        "difference_lsb": difference,
        "error_lsb": float(abs(difference[worst])),
        "worst_update": worst,
        "worst_code": int(codes[worst]),
    }


# spectrum of a coherent record

def sine_codes(cycles, updates):
    phase = 2.0 * math.pi * cycles * np.arange(updates) / updates
    return np.floor(511.5 + 511.5 * np.sin(phase) + 0.5).astype(int)


def spectrum(samples, cycles, sample_rate, band_hz):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * cycles:
        raise BenchDataError(f"{samples.size} samples cannot hold {cycles} cycles")
    finite(samples, "a sample")
    amplitude = np.abs(np.fft.rfft(samples - samples.mean()))
    frequency = np.fft.rfftfreq(samples.size, 1.0 / sample_rate)
    last = int(math.floor(band_hz * samples.size / sample_rate + 1e-9))
    if not cycles < last < amplitude.size:
        raise BenchDataError(f"a band of {band_hz:.4g} Hz does not hold the carrier")
    if np.argmax(amplitude[1:last + 1]) + 1 != cycles:
        raise BenchDataError(f"the largest tone is not the carrier at bin {cycles}")
    level = 20.0 * np.log10(np.maximum(amplitude, 1e-15 * amplitude[cycles]) / amplitude[cycles])
    return frequency[1:last + 1], level[1:last + 1]


def sfdr_dbc(samples, cycles, sample_rate, band_hz):
    frequency, level = spectrum(samples, cycles, sample_rate, band_hz)
    spurs = np.delete(level, cycles - 1)
    return float(-spurs.max()), frequency, level


# harmonics at bins k * cycles and the largest spur, in the same band
# a harmonic beyond the band is refused rather than reported as absent, because the bench prints each one
def harmonics(samples, cycles, sample_rate, band_hz, orders=(2, 3, 4, 5)):
    frequency, level = spectrum(samples, cycles, sample_rate, band_hz)
    outside = [order for order in orders if order < 2 or order * cycles > frequency.size]
    if outside or not orders:
        raise BenchDataError(f"harmonics {outside or list(orders)} of bin {cycles} are not within "
                             f"{band_hz:.4g} Hz")
    spurs = level.copy()
    spurs[cycles - 1] = -np.inf
    worst = int(np.argmax(spurs))
    return {
        "harmonics_dbc": {order: float(level[order * cycles - 1]) for order in orders},
        "sfdr_dbc": float(-spurs[worst]),
        "spur_hz": float(frequency[worst]),
        "frequency": frequency,
        "level": level,
    }


# register lines of the lines-driven core

def line_levels(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** 10:
        raise BenchDataError(f"code {code!r} is not an integer from 0 to 1023")
    segments = int(code) >> BITS
    return [int(segments > index) for index in range(SEGMENTS)] + [int(code) >> index & 1 for index in range(BITS)]


def lines_code(levels):
    levels = [int(level) for level in levels]
    if len(levels) != len(LINES) or any(level not in (0, 1) for level in levels):
        raise BenchDataError(f"{len(levels)} line levels, {len(LINES)} of 0 or 1 expected")
    segments = sum(levels[:SEGMENTS])
    if levels[:SEGMENTS] != [1] * segments + [0] * (SEGMENTS - segments):
        raise BenchDataError(f"segment lines {levels[:SEGMENTS]} are not a thermometer from t0")
    return (segments << BITS) + sum(bit << index for index, bit in enumerate(levels[SEGMENTS:]))


# the codes of a deck's 'compose codes values' line and its continuations
def deck_codes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchDataError(f"{path}: {error}") from error
    found = re.search(r"^compose codes values\b(.*(?:\n\+.*)*)", text, re.MULTILINE)
    if not found:
        raise BenchDataError(f"{path}: no 'compose codes values' line")
    words = found.group(1).replace("\n+", " ").split()
    if not words or not all(word.isdigit() for word in words):
        raise BenchDataError(f"{path}: the code vector holds something other than decimal codes")
    codes = [int(word) for word in words]
    for code in codes:
        line_levels(code)
    return codes


# corners of each line's waveform, as time in seconds and level 0 or 1
def line_waveforms(codes):
    levels = [line_levels(RESET_CODE)] + [line_levels(code) for code in codes]
    if len(levels) < 2:
        raise BenchDataError("no codes for the lines")
    waves = {line: [(0.0, levels[0][index])] for index, line in enumerate(LINES)}
    for update in range(1, len(levels)):
        start = FIRST_UPDATE_S + (update - 1) * UPDATE_PERIOD_S
        for index, line in enumerate(LINES):
            before, after = levels[update - 1][index], levels[update][index]
            if after != before:
                waves[line] += [(start, before), (start + LINE_EDGE_S, after)]

    # every line ends on a corner of its own at the end of the last update
    end = FIRST_UPDATE_S + (len(levels) - 1) * UPDATE_PERIOD_S
    for index, line in enumerate(LINES):
        waves[line].append((end, levels[-1][index]))
    return waves


# a marker that toggles where each update starts and where the last one ends
def update_waveform(count):
    if count < 1:
        raise BenchDataError("no updates to mark")
    corners = [(0.0, 0)]
    for edge in range(count + 1):
        start = FIRST_UPDATE_S + edge * UPDATE_PERIOD_S
        corners += [(start, edge % 2), (start + LINE_EDGE_S, 1 - edge % 2)]
    return corners


def pwl_source(name, node, corners):
    pairs = [f"{time:.10g} {'{vdd}' if level else '0'}" for time, level in corners]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


# the marker's edges, halfway up each of its ramps, where each update starts and where the last one ends
def marker_edges(count):
    return FIRST_UPDATE_S + UPDATE_PERIOD_S * np.arange(count + 1) + 0.5 * LINE_EDGE_S


# a transient's stop time, STOP_MARGIN_S past the marker's last edge, as the decks' parameter
def stop_parameter(count):
    return f".csparam stop_time={marker_edges(count)[-1] + STOP_MARGIN_S:.10g}\n"


# a clock's falling edges would add breakpoints halfway through every update, so a marker stands in
def line_sources(codes):
    text = [pwl_source("vupdate", "update", update_waveform(len(codes)))]
    for line, corners in line_waveforms(codes).items():
        text.append(pwl_source(f"v{line}", f"{line}_source", corners))
    return "\n".join(text) + "\n"


def crossings(time, signal, threshold):
    rising = rising_edges(time, signal, threshold)
    falling = rising_edges(time, -signal, -threshold)
    return np.sort(np.concatenate((rising, falling)))


# the marker's edges, one where each update starts and one where the last ends, and vdd
def update_edges(table, count, what="updates"):
    vdd = float(np.median(table["v(vdd)"]))
    if not vdd > 0:
        raise BenchDataError(f"vdd is {vdd:.4g} V")
    edges = crossings(table["time"], table["v(update)"], 0.5 * vdd)
    if edges.size != count + 1:
        raise BenchDataError(f"{edges.size} update edges for {count} {what}, {count + 1} expected")
    return edges, vdd


def core_samples(table, codes):
    time = table["time"]
    edges, vdd = update_edges(table, len(codes))

    # each update's lines, read where out is sampled
    samples = edges[1:] - SAMPLE_LEAD
    levels = np.array([np.interp(samples, time, table[f"v({line})"]) for line in LINES]) / vdd
    off_rail = np.minimum(np.abs(levels), np.abs(levels - 1)) > RAIL_SHARE
    if np.any(off_rail):
        line, update = np.argwhere(off_rail)[0]
        raise BenchDataError(f"line {LINES[line]} is at {levels[line, update] * vdd:.3f} V at update {update}")
    read = np.array([lines_code(np.round(levels[:, update])) for update in range(samples.size)])
    wrong = np.nonzero(read != np.asarray(codes))[0]
    if wrong.size:
        raise BenchDataError(f"update {wrong[0]} carries code {read[wrong[0]]}, not {codes[wrong[0]]}")
    return {
        "codes": read,
        "samples": samples,
        "out": finite(np.interp(samples, time, table["v(out)"]), "a sample of out"),
    }
