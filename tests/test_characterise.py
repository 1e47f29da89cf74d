import numpy as np
import pytest

from spicerun import characterise_blocks as blocks
from spicerun import characterise_quadrature as quadrature
from spicerun import characterise_ring as ring
from measure.edges import MeasureError

PS = 1e-12
VDD = 0.7


# ring: control levels

def stepped_control(levels, hold=400, ramp=20):
    """vctrl on a 1 ps grid, held for hold ps at each level with a ramp of ramp ps between, and the time of
    the first and last sample of each hold."""
    corners, values, spans = [], [], []
    start = 0
    for level in levels:
        corners += [start, start + hold]
        values += [level, level]
        spans.append((start * PS, (start + hold) * PS))
        start += hold + ramp
    index = np.arange(start - ramp + 1)
    return index * PS, np.interp(index, corners, values), spans


def test_control_window():
    levels = ring.levels_for(VDD)
    assert len(levels) == 4
    assert levels[0] == pytest.approx(0.15)
    assert levels[-1] == pytest.approx(0.35)


@pytest.mark.parametrize("wobble", [0.0, 5e-5])
def test_level_spans(wobble):
    levels = ring.levels_for(VDD)
    time, control, expected = stepped_control(levels)
    control += wobble * np.sin(np.arange(len(control)) * 0.7)
    spans = ring.level_spans(time, control, levels)
    assert len(spans) == 4
    for (first, last), (start, stop) in zip(spans, expected):
        assert first == pytest.approx(start, abs=1e-16)
        assert last == pytest.approx(stop, abs=1e-16)


def test_level_spans_follow_the_order_of_the_levels():
    levels = ring.levels_for(VDD)
    time, control, _ = stepped_control(levels[::-1])
    with pytest.raises(ring.CharacterisationError, match="before the previous"):
        ring.level_spans(time, control, levels)


def test_level_that_is_never_held_fails():
    levels = ring.levels_for(VDD)
    time, control, _ = stepped_control(levels)
    with pytest.raises(ring.CharacterisationError, match="never holds"):
        ring.level_spans(time, control, [levels[0], 0.25])


def test_level_touched_by_one_sample_fails():
    time = np.arange(100) * PS
    control = np.where(time < 40 * PS, 0.15, 0.2)
    control[60] = 0.25
    with pytest.raises(ring.CharacterisationError, match="never holds"):
        ring.level_spans(time, control, [0.15, 0.25])


def test_level_that_comes_back_fails():
    levels = ring.levels_for(VDD)
    time, control, _ = stepped_control(list(levels) + [levels[0]])
    with pytest.raises(ring.CharacterisationError, match="comes back"):
        ring.level_spans(time, control, levels)


# ring: window frequency

def edges_from(periods, first=1e-9):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def quadrature_trains(period, first=1e-9, count=6):
    """Rising edges of the four outputs, a quarter period apart."""
    return [first + phase * period / 4 + period * np.arange(count) for phase in range(4)]


def test_window_frequency_of_four_outputs():
    trains = quadrature_trains(250 * PS)
    assert ring.window_frequency(trains, 1e-9, 1e-9 + 2 * 250 * PS) == pytest.approx(4e9, rel=1e-9)


def test_window_frequency_averages_every_output():
    trains = [edges_from(np.full(3, 250 * PS)), edges_from(np.full(3, 252 * PS), first=1.1e-9)]
    assert ring.window_frequency(trains, 0, 1) == pytest.approx(1 / (251 * PS), rel=1e-9)


def test_window_frequency_counts_periods_of_one_output_only():
    # 1.7 periods from the first edge hold one whole period of every output but the last
    trains = quadrature_trains(250 * PS)
    with pytest.raises(ring.CharacterisationError, match="3 whole periods"):
        ring.window_frequency(trains, 1e-9, 1e-9 + 1.7 * 250 * PS)
    assert ring.window_frequency(trains, 1e-9, 1e-9 + 1.8 * 250 * PS) == pytest.approx(4e9, rel=1e-9)


def test_window_bounds_are_inclusive():
    rising = edges_from(np.array([1.0, 1.0, 1.0, 1.0, 1.3]) * 250 * PS)
    assert ring.window_frequency([rising], rising[0], rising[4]) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(ring.CharacterisationError, match="3 whole periods"):
        ring.window_frequency([rising], rising[0], rising[4] - 1 * PS)
    with pytest.raises(ring.CharacterisationError, match="3 whole periods"):
        ring.window_frequency([rising], rising[0] + 1 * PS, rising[4])


@pytest.mark.parametrize("last, within", [(252 * PS, True), (254 * PS, False), (247 * PS, True), (244 * PS, False)])
def test_window_frequency_spread(last, within):
    periods = np.array([250 * PS, 250 * PS, 250 * PS, last])
    rising = edges_from(periods)
    if within:
        assert ring.window_frequency([rising], 0, 1) == pytest.approx(1 / np.mean(periods), rel=1e-9)
    else:
        with pytest.raises(ring.CharacterisationError, match="differ"):
            ring.window_frequency([rising], 0, 1)


def test_window_frequency_rejects_edges_out_of_order():
    trains = [train[::-1] for train in quadrature_trains(250 * PS)]
    with pytest.raises(ring.CharacterisationError):
        ring.window_frequency(trains, 0, 1)


def test_window_frequency_needs_a_train():
    with pytest.raises(ring.CharacterisationError, match="0 whole periods"):
        ring.window_frequency([], 0, 1)


def band_wave(path, levels, periods, hold=1.2e-9, step=1 * PS):
    """A band run on a 1 ps grid: vctrl held at each level in turn, and four outputs whose period follows it."""
    time = np.arange(0, len(levels) * (hold + ring.RAMP) - ring.RAMP, step)
    corners, values = [], []
    for index, level in enumerate(levels):
        start = index * (hold + ring.RAMP)
        corners += [start, start + hold]
        values += [level, level]
    control = np.interp(time, corners, values)
    period = np.interp(time, corners, [periods[index // 2] for index in range(len(corners))])
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) / period[1:])])
    columns = [time] + [VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (phase - quarter / 4)) for quarter in range(4)]
    columns += [np.zeros_like(time), control]
    names = ["time"] + [f"v({name})" for name in ring.OUTPUTS] + ["v(en)", "v(vctrl)"]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_band_figures_of_a_known_band(tmp_path):
    levels = ring.levels_for(VDD)
    periods = np.array([200, 230, 270, 320]) * PS
    band_wave(tmp_path / "band.txt", levels, periods)
    found = ring.band_figures(tmp_path / "band.txt", VDD, levels)
    assert found.frequencies == pytest.approx(1 / periods, rel=1e-4)
    assert found.coefficients == pytest.approx(ring.fit(levels, 1 / periods), rel=1e-3)


def test_band_figures_need_every_output(tmp_path):
    levels = ring.levels_for(VDD)
    band_wave(tmp_path / "band.txt", levels, np.array([200, 230, 270, 320]) * PS)
    lines = (tmp_path / "band.txt").read_text().split("\n")
    lines[0] = lines[0].replace("v(ck_qb)", "v(ck_qx)")
    (tmp_path / "band.txt").write_text("\n".join(lines))
    with pytest.raises(KeyError):
        ring.band_figures(tmp_path / "band.txt", VDD, levels)


# ring: quadratic

def test_fit_gives_c0_c1_c2():
    levels = ring.levels_for(VDD)
    frequencies = 6e9 - 8e9 * levels + 3e9 * levels ** 2
    assert ring.fit(levels, frequencies) == pytest.approx((6e9, -8e9, 3e9), rel=1e-9)


def test_fit_is_least_squares():
    levels = np.linspace(0.15, 0.35, 6)
    basis = np.column_stack([np.ones(6), levels, levels ** 2])
    scatter = np.array([1, -2, 0.5, 3, -1, 2]) * 1e7
    scatter -= basis @ np.linalg.lstsq(basis, scatter, rcond=None)[0]
    frequencies = 6e9 - 8e9 * levels + 3e9 * levels ** 2 + scatter
    assert ring.fit(levels, frequencies) == pytest.approx((6e9, -8e9, 3e9), rel=1e-6)


@pytest.mark.parametrize("garble", ["three", "repeated", "length", "nan", "zero", "negative"])
def test_fit_rejects_garbled_input(garble):
    levels = ring.levels_for(VDD)
    frequencies = 6e9 - 8e9 * levels + 3e9 * levels ** 2
    if garble == "three":
        levels, frequencies = levels[:3], frequencies[:3]
    elif garble == "repeated":
        levels[3] = levels[2]
    elif garble == "length":
        frequencies = frequencies[:3]
    elif garble == "nan":
        frequencies[1] = np.nan
    elif garble == "zero":
        frequencies[1] = 0.0
    elif garble == "negative":
        frequencies = -frequencies
    with pytest.raises(ring.CharacterisationError):
        ring.fit(levels, frequencies)


# ring: start delay

ENABLE = 0.1e-9
START_PERIODS = np.array([400, 330, 300, 270, 255, 252.4, 251] + [250] * 14) * PS


def test_start_delay_counts_from_the_first_steady_edge():
    rising = np.concatenate([[0.05e-9], edges_from(START_PERIODS, first=0.35e-9)])
    expected = 0.35e-9 + np.sum(START_PERIODS[:5]) - ENABLE
    assert ring.start_delay(ENABLE, rising) == pytest.approx(expected, abs=0.01 * PS)


def test_start_delay_of_a_ring_that_starts_steady():
    rising = edges_from(np.full(14, 250 * PS), first=0.35e-9)
    assert ring.start_delay(ENABLE, rising) == pytest.approx(0.25e-9, abs=0.01 * PS)


@pytest.mark.parametrize("period", [245 * PS, 255 * PS])
def test_start_delay_sees_a_late_disturbance_of_either_sign(period):
    periods = START_PERIODS.copy()
    periods[9] = period
    rising = edges_from(periods, first=0.35e-9)
    expected = 0.35e-9 + np.sum(periods[:10]) - ENABLE
    assert ring.start_delay(ENABLE, rising) == pytest.approx(expected, abs=0.01 * PS)


def test_start_needs_twelve_periods_after_enable():
    rising = edges_from(np.full(12, 250 * PS), first=0.35e-9)
    assert ring.start_delay(ENABLE, rising) == pytest.approx(0.25e-9, abs=0.01 * PS)
    with pytest.raises(ring.CharacterisationError, match="11 periods"):
        ring.start_delay(ENABLE, rising[1:])
    with pytest.raises(ring.CharacterisationError, match="11 periods"):
        ring.start_delay(rising[0] + 1 * PS, rising)


@pytest.mark.parametrize("steady, passes", [(8, True), (7, False)])
def test_start_needs_eight_steady_periods(steady, passes):
    periods = np.full(16, 250 * PS)
    periods[-steady - 1] = 260 * PS
    rising = edges_from(periods, first=0.35e-9)
    if passes:
        expected = rising[-steady - 1] - ENABLE
        assert ring.start_delay(ENABLE, rising) == pytest.approx(expected, abs=0.01 * PS)
    else:
        with pytest.raises(ring.CharacterisationError, match="only the last 7"):
            ring.start_delay(ENABLE, rising)


def test_start_settles_to_the_mean_of_the_last_four_periods():
    periods = np.array([400, 330] + [253] * 6 + [250] * 4) * PS
    with pytest.raises(ring.CharacterisationError, match="only the last 4"):
        ring.start_delay(ENABLE, edges_from(periods, first=0.35e-9))


# blocks: edges and delays

TIME = np.arange(0, 4e-9, 0.5 * PS)


def pulses(spans, high=VDD, edge=10 * PS, time=TIME):
    """Trapezoid pulses that cross half the swing at each (rise, fall) pair."""
    corners, values = [time[0]], [0.0]
    for rise, fall in spans:
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, high, high, 0.0]
    return np.interp(time, corners + [time[-1]], values + [0.0])


def test_rising_and_falling_edges():
    wave = pulses([(1e-9, 1.2e-9), (2e-9, 2.3e-9)])
    assert blocks.rising(TIME, wave, VDD / 2) == pytest.approx([1e-9, 2e-9], abs=1e-16)
    assert blocks.falling(TIME, wave, VDD / 2) == pytest.approx([1.2e-9, 2.3e-9], abs=1e-16)
    assert blocks.rising(TIME, wave, VDD / 2, after=1.5e-9) == pytest.approx([2e-9], abs=1e-16)
    assert blocks.falling(TIME, wave, VDD / 2, after=1.5e-9) == pytest.approx([2.3e-9], abs=1e-16)


def test_no_edge_after_the_time_fails():
    wave = pulses([(1e-9, 1.2e-9)])
    with pytest.raises(blocks.CharacteriseError, match="rising"):
        blocks.rising(TIME, wave, VDD / 2, after=1.1e-9)
    with pytest.raises(blocks.CharacteriseError, match="falling"):
        blocks.falling(TIME, wave, VDD / 2, after=1.3e-9)
    with pytest.raises(blocks.CharacteriseError):
        blocks.rising(TIME, np.zeros_like(TIME), VDD / 2)


def test_pulse_width():
    wave = pulses([(0.5e-9, 0.6e-9), (1e-9, 1.25e-9)])
    assert blocks.pulse_width(TIME, wave, VDD / 2, after=0.8e-9) == pytest.approx(250 * PS, abs=1e-16)


def test_delays_pair_each_cause_with_the_next_effect():
    causes = np.array([1e-9, 2e-9, 3e-9])
    effects = np.array([0.99e-9, 1.03e-9, 1.5e-9, 2.05e-9, 3.02e-9])
    assert blocks.delays(causes, effects) == pytest.approx([30 * PS, 50 * PS, 20 * PS], abs=1e-16)


def test_delay_needs_an_effect_before_the_next_cause():
    with pytest.raises(blocks.CharacteriseError, match="1.0000 ns"):
        blocks.delays([1e-9, 2e-9], [2.03e-9, 2.5e-9])
    with pytest.raises(blocks.CharacteriseError, match="2.0000 ns"):
        blocks.delays([1e-9, 2e-9], [1.03e-9])
    with pytest.raises(blocks.CharacteriseError, match="no cause"):
        blocks.delays([], [1.03e-9])


def test_latency_from_the_latest_cause():
    causes = [1e-9, 2e-9, 3e-9]
    assert blocks.latency(causes, 2.4e-9) == pytest.approx(0.4e-9, abs=1e-16)
    assert blocks.latency(causes, 3.1e-9) == pytest.approx(0.1e-9, abs=1e-16)
    with pytest.raises(blocks.CharacteriseError, match="precedes"):
        blocks.latency(causes, 0.5e-9)


def test_reset_pulse_runs_from_the_later_rise_to_the_mean_fall():
    up = pulses([(0.5e-9, 0.56e-9), (1e-9, 1.08e-9)])
    dn = pulses([(0.5e-9, 0.56e-9), (1.03e-9, 1.09e-9)])
    reset = blocks.reset_pulse(TIME, up, dn, VDD / 2, after=0.8e-9)
    assert reset == pytest.approx(55 * PS, abs=1e-16)
    assert blocks.reset_pulse(TIME, dn, up, VDD / 2, after=0.8e-9) == pytest.approx(55 * PS, abs=1e-16)


def test_reset_pulse_needs_both_outputs():
    up = pulses([(1e-9, 1.08e-9)])
    with pytest.raises(blocks.CharacteriseError, match="dn"):
        blocks.reset_pulse(TIME, up, np.zeros_like(TIME), VDD / 2)
    stuck = pulses([(1.03e-9, 5e-9)])
    with pytest.raises(blocks.CharacteriseError, match="dn has no falling"):
        blocks.reset_pulse(TIME, up, stuck, VDD / 2)


# blocks: detector timing

def detector_wave(buffer, up_delay, dn_delay, reset, skip_dn=None):
    """The short detector run's waveforms: three cycles with div on time, the buffer delays given by cycle."""
    time = np.arange(0, 7e-9, 0.5 * PS)
    ref_in = blocks.FIRST_EDGE + np.arange(3) * blocks.CYCLE
    ref = ref_in + np.asarray(buffer)
    up_rise, dn_rise = ref + up_delay, ref + dn_delay
    fall = np.maximum(up_rise, dn_rise) + reset
    dn_spans = [(rise, end) for k, (rise, end) in enumerate(zip(dn_rise, fall)) if k != skip_dn]
    wave = {"time": time,
            "v(ref_in)": pulses(zip(ref_in, ref_in + blocks.CYCLE / 2), time=time),
            "v(ref)": pulses(zip(ref, ref + blocks.CYCLE / 2), time=time),
            "v(up)": pulses(zip(up_rise, fall), time=time),
            "v(dn)": pulses(dn_spans, time=time)}
    return wave, ref, ref.copy()


def test_detector_timing_of_known_edges():
    wave, ref, div = detector_wave([14 * PS, 15 * PS, 19 * PS], 30 * PS, 50 * PS, 45 * PS)
    values, details = blocks.timing_figures(wave, ref, div, VDD / 2)
    assert values == pytest.approx({"refbuf_delay_s": 16 * PS, "pfd_delay_s": 40 * PS, "pfd_reset_s": 45 * PS},
                                   abs=1e-3 * PS)
    assert details == pytest.approx({"pfd_up_delay_s": 30 * PS, "pfd_dn_delay_s": 50 * PS}, abs=1e-3 * PS)


def test_detector_timing_reads_the_second_cycle():
    wave, ref, div = detector_wave([15 * PS] * 3, 30 * PS, 50 * PS, 45 * PS)
    wave["v(up)"] = np.where(wave["time"] < 2e-9, 0.0, wave["v(up)"])
    assert blocks.timing_figures(wave, ref, div, VDD / 2)[1]["pfd_up_delay_s"] == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_detector_timing_needs_dn_in_the_second_cycle():
    wave, ref, div = detector_wave([15 * PS] * 3, 30 * PS, 50 * PS, 45 * PS, skip_dn=1)
    with pytest.raises(blocks.CharacteriseError, match="dn"):
        blocks.timing_figures(wave, ref, div, VDD / 2)


def test_detector_timing_needs_every_buffer_edge():
    wave, ref, div = detector_wave([15 * PS] * 3, 30 * PS, 50 * PS, 45 * PS)
    wave["v(ref)"] = np.where(wave["time"] > 4.5e-9, 0.0, wave["v(ref)"])
    with pytest.raises(blocks.CharacteriseError, match="ref edge follows"):
        blocks.timing_figures(wave, ref[:2], div, VDD / 2)


# blocks: lockwin threshold

OFFSETS = np.arange(100, 601, 50) * PS


def test_threshold_lies_between_the_last_clear_and_the_first_set():
    flags = OFFSETS >= 350 * PS
    middle, (clear, flagged) = blocks.threshold(OFFSETS, flags)
    assert middle == pytest.approx(325 * PS, abs=1e-6 * PS)
    assert (clear, flagged) == pytest.approx((300 * PS, 350 * PS), abs=1e-6 * PS)
    order = np.random.default_rng(1).permutation(len(OFFSETS))
    assert blocks.threshold(OFFSETS[order], flags[order])[0] == pytest.approx(325 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("flags, match", [
    ([0] * 11, "clear"),
    ([1] * 11, "set"),
    ([0] * 5 + [1] * 3 + [0] + [1] * 2, "clears again"),
    ([1] + [0] * 4 + [1] * 6, "clears again"),
])
def test_threshold_needs_one_change(flags, match):
    with pytest.raises(blocks.CharacteriseError, match=match):
        blocks.threshold(OFFSETS, flags)


@pytest.mark.parametrize("offsets, flags", [(OFFSETS, np.ones(10, bool)), ([], [])])
def test_threshold_rejects_unequal_or_empty_input(offsets, flags):
    with pytest.raises(blocks.CharacteriseError, match="offsets against"):
        blocks.threshold(offsets, flags)


def model_flag(offset, delay, reset, window):
    """The model's lockwin sample: the early output is high from delay until reset after the late output rises."""
    late = abs(offset)
    return delay <= window < late + delay + reset


@pytest.mark.parametrize("sign", [1, -1])
def test_lockwin_delay_makes_the_model_flag_from_the_offset(sign):
    delay, reset, threshold = 32 * PS, 41 * PS, 180 * PS
    window = blocks.lockwin_delay(threshold, delay, reset)
    assert window == pytest.approx(253 * PS, abs=1e-6 * PS)
    assert not model_flag(sign * (threshold - 1 * PS), delay, reset, window)
    assert model_flag(sign * (threshold + 1 * PS), delay, reset, window)


# blocks: hold source and pump

def test_hold_resistance_of_a_thevenin_source():
    open_level, resistance = 0.3, 2e3
    level_a, level_b = 0.29, 0.31
    current_a = (open_level - level_a) / resistance
    current_b = (open_level - level_b) / resistance
    assert blocks.hold_resistance(level_a, current_a, level_b, current_b) == pytest.approx(2e3)
    assert blocks.hold_resistance(level_b, current_b, level_a, current_a) == pytest.approx(2e3)


def test_hold_resistance_with_the_wrong_sign_fails():
    with pytest.raises(blocks.CharacteriseError, match="resistance of -2000"):
        blocks.hold_resistance(0.29, -5e-6, 0.31, 5e-6)


def test_hold_resistance_needs_two_currents():
    with pytest.raises(blocks.CharacteriseError, match="same current"):
        blocks.hold_resistance(0.29, 5e-6, 0.31, 5e-6)


def test_hold_resistance_rejects_nan():
    with pytest.raises(blocks.CharacteriseError):
        blocks.hold_resistance(0.29, np.nan, 0.31, -5e-6)


def test_pump_magnitudes():
    up, dn = blocks.pump_magnitudes([-20e-6, -25e-6, -27e-6], [24e-6, 26e-6, 21e-6])
    assert up == pytest.approx([20e-6, 25e-6, 27e-6], rel=1e-9, abs=0)
    assert dn == pytest.approx([24e-6, 26e-6, 21e-6], rel=1e-9, abs=0)


@pytest.mark.parametrize("up, dn, match", [
    ([-20e-6, 1e-6], [24e-6, 26e-6], "up"),
    ([-20e-6, 0.0], [24e-6, 26e-6], "up"),
    ([-20e-6, -25e-6], [24e-6, -1e-6], "dn"),
    ([24e-6, 26e-6], [-20e-6, -25e-6], "up"),
])
def test_pump_with_the_wrong_sign_fails(up, dn, match):
    with pytest.raises(blocks.CharacteriseError, match=match):
        blocks.pump_magnitudes(up, dn)


def test_pump_magnitudes_reject_nan():
    with pytest.raises(blocks.CharacteriseError):
        blocks.pump_magnitudes([-20e-6, np.nan], [24e-6, 26e-6])


# blocks: divider count

INPUT = 1 / 4.5e9


def div_edges(counts, jitter=0.0):
    return 1e-9 + np.concatenate([[0.0], np.cumsum(counts)]) * INPUT + jitter


def test_counts_right():
    assert blocks.counts_right(div_edges([18] * 5), INPUT, 18, 5)
    assert blocks.counts_right(div_edges([18] * 5 + [17]), INPUT, 18, 5)
    assert not blocks.counts_right(div_edges([18] * 5), INPUT, 17, 5)
    assert not blocks.counts_right(div_edges([18] * 5), INPUT, 18, 6)


@pytest.mark.parametrize("wrong", [17, 19, 36, 9])
@pytest.mark.parametrize("where", [0, 4])
def test_one_miscounted_period_fails(wrong, where):
    counts = [18] * 5
    counts[where] = wrong
    assert not blocks.counts_right(div_edges(counts), INPUT, 18, 5)


@pytest.mark.parametrize("shift, right", [(0.2, True), (0.3, False)])
def test_count_tolerance(shift, right):
    jitter = np.zeros(6)
    jitter[3] = shift * INPUT
    assert blocks.counts_right(div_edges([18] * 5, jitter), INPUT, 18, 5) == right


# quadrature: window means

PERIOD = quadrature.PERIOD


def test_window_means_of_a_ramp_with_a_ripple():
    time = np.arange(0, 3e-9, 1 * PS)
    value = 0.2 + 1e7 * time + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    starts, means = quadrature.window_means(time, value, 0.1e-9, PERIOD, 5)
    assert starts == pytest.approx(0.1e-9 + np.arange(5) * PERIOD, abs=1e-18)
    assert means == pytest.approx(0.2 + 1e7 * (starts + PERIOD / 2), abs=1e-6)


def test_window_means_reach_the_last_sample():
    time = np.linspace(0, 10 * PERIOD, 2001)
    starts, means = quadrature.window_means(time, 0.3 + 0 * time, 0, PERIOD, 10)
    assert len(starts) == len(means) == 10
    assert means == pytest.approx(np.full(10, 0.3))
    with pytest.raises(quadrature.CharacterisationError, match="outside"):
        quadrature.window_means(time, 0.3 + 0 * time, 0, PERIOD, 11)


@pytest.mark.parametrize("start, count", [(-1 * PS, 5), (0.1e-9, 14), (0.1e-9, 0)])
def test_window_means_outside_the_waveform_fail(start, count):
    time = np.arange(0, 3e-9, 1 * PS)
    with pytest.raises(quadrature.CharacterisationError, match="outside"):
        quadrature.window_means(time, np.zeros_like(time), start, PERIOD, count)


# quadrature: two poles

SLOW, FAST = 6e-9, 1.2e-9
SAMPLES = quadrature.DELAY + quadrature.SKIPPED_PERIODS * PERIOD + np.arange(107) * PERIOD
FINALS = (-6e-3, 0.4e-3, 7e-3)


def settling(finals=FINALS, slow=SLOW, fast=FAST):
    elapsed = SAMPLES - SAMPLES[0]
    amplitudes = ((5e-3, -2e-3), (-0.4e-3, 1e-3), (-6e-3, 3e-3))
    return [final + a * np.exp(-elapsed / slow) + b * np.exp(-elapsed / fast)
            for final, (a, b) in zip(finals, amplitudes)]


def test_two_poles_of_a_known_settling():
    slow, fast, finals, residual = quadrature.two_poles(SAMPLES, settling())
    assert slow == pytest.approx(SLOW, rel=1e-4, abs=0)
    assert fast == pytest.approx(FAST, rel=1e-4, abs=0)
    assert finals == pytest.approx(FINALS, abs=1e-8)
    assert residual < 1e-9


def test_two_poles_keep_the_order_of_the_waveforms():
    series = settling()
    _, _, finals, _ = quadrature.two_poles(SAMPLES, series[::-1])
    assert finals == pytest.approx(FINALS[::-1], abs=1e-8)


def test_two_poles_of_a_ringing_settling_fail():
    elapsed = SAMPLES - SAMPLES[0]
    series = [final + 4e-3 * np.exp(-elapsed / SLOW) * np.cos(2 * np.pi * elapsed / 7e-9) for final in FINALS]
    with pytest.raises(quadrature.CharacterisationError, match="ring"):
        quadrature.two_poles(SAMPLES, series)


def test_two_poles_of_a_growing_waveform_fail():
    elapsed = SAMPLES - SAMPLES[0]
    series = [final + 1e-3 * np.exp(elapsed / 20e-9) + 2e-3 * np.exp(-elapsed / FAST) for final in FINALS]
    with pytest.raises(quadrature.CharacterisationError, match="decay"):
        quadrature.two_poles(SAMPLES, series)


@pytest.mark.parametrize("garble", ["short", "uneven", "length", "none"])
def test_two_poles_reject_garbled_input(garble):
    times, series = SAMPLES, settling()
    if garble == "short":
        times, series = times[:11], [values[:11] for values in series]
    elif garble == "uneven":
        times = times.copy()
        times[50] += 1 * PS
    elif garble == "length":
        series[1] = series[1][:-1]
    elif garble == "none":
        series = []
    with pytest.raises(quadrature.CharacterisationError):
        quadrature.two_poles(times, series)


# quadrature: gain line

def test_line_slope_and_intercept():
    sums = np.array([-16, 0.5, 16]) * PS
    finals = 2.4e8 * sums - 1.5e-3
    assert quadrature.line(sums, finals) == pytest.approx((2.4e8, -1.5e-3), rel=1e-9)


@pytest.mark.parametrize("inputs, outputs", [
    ([1e-12, 1e-12, 1e-12], [1e-3, 2e-3, 3e-3]),
    ([1e-12, 2e-12], [1e-3, 2e-3, 3e-3]),
    ([1e-12, 2e-12, 3e-12], [1e-3, np.nan, 3e-3]),
    ([1e-12, np.inf, 3e-12], [1e-3, 2e-3, 3e-3]),
])
def test_line_rejects_garbled_input(inputs, outputs):
    with pytest.raises(quadrature.CharacterisationError):
        quadrature.line(inputs, outputs)


# quadrature: comparator

SHIFT = 0.3 * 2 * quadrature.SPAN / 2 ** quadrature.BISECTIONS
LOW, HIGH = -quadrature.SPAN + SHIFT, quadrature.SPAN + SHIFT
RESOLUTION = 2 * quadrature.SPAN / 2 ** quadrature.BISECTIONS
CODE = quadrature.OFFSET_CODE


def fixed_thresholds(thresholds, calls):
    def decide(cases, levels):
        calls.append((list(cases), list(levels)))
        return [int(level > thresholds[case]) for case, level in zip(cases, levels)]
    return decide


def model_comparator(offset, step, common=0.0):
    """Decisions of the model's comparator at (code, chop), with a shift of the input common to both chop
    states."""
    def decide(cases, levels):
        decisions = []
        for (code, chop), difference in zip(cases, levels):
            latch = (-1 if chop else 1) * (difference - common) + offset - code * step
            decisions.append(int(latch > 0) ^ chop)
        return decisions
    return decide


def test_search_finds_each_case_threshold():
    calls = []
    decide = fixed_thresholds({(0, 0): 3.1e-3, (0, 1): -1.7e-3}, calls)
    straight, swapped = quadrature.search(decide, [(0, 0), (0, 1)], LOW, HIGH, quadrature.BISECTIONS)
    assert straight == pytest.approx(3.1e-3, abs=RESOLUTION / 2)
    assert swapped == pytest.approx(-1.7e-3, abs=RESOLUTION / 2)
    assert len(calls) == quadrature.BISECTIONS + 1
    assert calls[0] == ([(0, 0), (0, 1), (0, 0), (0, 1)], [LOW, LOW, HIGH, HIGH])
    assert quadrature.search(decide, [(0, 1), (0, 0)], LOW, HIGH, quadrature.BISECTIONS) == pytest.approx(
        [swapped, straight], abs=1e-12)


@pytest.mark.parametrize("thresholds", [{(0, 0): 60e-3, (0, 1): 0.0}, {(0, 0): 0.0, (0, 1): -60e-3}])
def test_search_needs_the_threshold_inside_the_bracket(thresholds):
    with pytest.raises(quadrature.CharacterisationError, match="do not turn"):
        quadrature.search(fixed_thresholds(thresholds, []), [(0, 0), (0, 1)], LOW, HIGH, quadrature.BISECTIONS)


def test_search_rejects_an_inverted_comparator():
    def decide(cases, levels):
        return [int(level < 0) for level in levels]
    with pytest.raises(quadrature.CharacterisationError, match="do not turn"):
        quadrature.search(decide, [(0, 0), (0, 1)], LOW, HIGH, quadrature.BISECTIONS)


@pytest.mark.parametrize("offset, step", [(2.5e-3, 0.5e-3), (-2.5e-3, 0.5e-3), (0.0, 0.12e-3), (4e-3, 0.9e-3)])
def test_comparator_figures_give_back_the_model(offset, step):
    decide = model_comparator(offset, step, common=0.8e-3)
    found = quadrature.search(decide, quadrature.COMPARATOR_CASES, LOW, HIGH, quadrature.BISECTIONS)
    figures = quadrature.comparator_figures(dict(zip(quadrature.COMPARATOR_CASES, found)))
    assert figures["comparator_offset_v"] == pytest.approx(offset, abs=RESOLUTION)
    assert figures["comparator_step_v"] == pytest.approx(step, abs=RESOLUTION / CODE)


def test_comparator_figures_of_known_thresholds():
    # offset +2 mV, step 0.5 mV, 0.3 mV common to both chop states
    thresholds = {(0, 0): -1.7e-3, (0, 1): 2.3e-3, (CODE, 0): CODE * 0.5e-3 - 1.7e-3,
                  (CODE, 1): 2.3e-3 - CODE * 0.5e-3}
    figures = quadrature.comparator_figures(thresholds)
    assert figures["comparator_offset_v"] == pytest.approx(2e-3, rel=1e-9)
    assert figures["comparator_step_v"] == pytest.approx(0.5e-3, rel=1e-9)


def test_comparator_offset_sign_follows_the_chop_states():
    thresholds = {(0, 0): 2e-3, (0, 1): -2e-3, (CODE, 0): 18e-3, (CODE, 1): -18e-3}
    assert quadrature.comparator_figures(thresholds)["comparator_offset_v"] == pytest.approx(-2e-3, rel=1e-9)


def test_comparator_step_of_the_wrong_sign_fails():
    thresholds = {(0, 0): 0.0, (0, 1): 0.0, (CODE, 0): -16e-3, (CODE, 1): 16e-3}
    with pytest.raises(quadrature.CharacterisationError, match="less likely"):
        quadrature.comparator_figures(thresholds)


@pytest.mark.parametrize("garble", ["missing", "nan", "inf"])
def test_comparator_figures_reject_garbled_thresholds(garble):
    thresholds = {(0, 0): -1e-3, (0, 1): 1e-3, (CODE, 0): 15e-3, (CODE, 1): -15e-3}
    if garble == "missing":
        del thresholds[(CODE, 1)]
    else:
        thresholds[(0, 1)] = np.nan if garble == "nan" else np.inf
    with pytest.raises(quadrature.CharacterisationError):
        quadrature.comparator_figures(thresholds)


# quadrature: buffers

def spacing_errors(q_delay, ib_delay, qb_delay):
    """Spacing errors of the four pairs for Q, Ib and Qb delayed against their ideal places after I."""
    return {"i_q": q_delay, "q_ib": ib_delay - q_delay, "ib_qb": qb_delay - ib_delay, "qb_i": -qb_delay}


def model_edges(iq, i_pair, q_pair, steps, window):
    """Delays of Q, Ib and Qb as the model places them from its skews, steps and codes."""
    code_iq, code_i, code_q = window
    step_iq, step_i, step_q = steps
    q_delay = iq + (i_pair - q_pair) / 2 + step_iq * code_iq
    ib_delay = i_pair + step_i * code_i
    qb_delay = iq + (i_pair + q_pair) / 2 + step_iq * code_iq + step_q * code_q
    return q_delay, ib_delay, qb_delay


def test_skews_of_known_edges():
    # Q 1 ps late, Ib 2 ps late, Qb 4 ps late: a, b, c, d = +1, +1, +2, -4 ps
    found = quadrature.skews(spacing_errors(1 * PS, 2 * PS, 4 * PS))
    assert found["iq"] == pytest.approx(1.5 * PS, rel=1e-9)
    assert found["i_pair"] == pytest.approx(2 * PS, rel=1e-9)
    assert found["q_pair"] == pytest.approx(3 * PS, rel=1e-9)


def test_pairings_of_known_intervals():
    errors = {"i_q": 1 * PS, "q_ib": 2 * PS, "ib_qb": 4 * PS, "qb_i": -7 * PS}
    assert quadrature.pairing(errors, 0) == pytest.approx(10 * PS, rel=1e-9)
    assert quadrature.pairing(errors, 1) == pytest.approx(6 * PS, rel=1e-9)
    assert quadrature.pairing(errors, 2) == pytest.approx(12 * PS, rel=1e-9)
    assert quadrature.pairing(errors, 3) == 0.0
    with pytest.raises(quadrature.CharacterisationError, match="qsel 4"):
        quadrature.pairing(errors, 4)


def test_buffer_figures_give_back_the_model():
    skews = (0.4 * PS, -0.7 * PS, 1.1 * PS)
    steps = (0.17 * PS, 0.06 * PS, 0.045 * PS)
    windows = [spacing_errors(*model_edges(*skews, steps, window)) for window in quadrature.WINDOWS]
    figures = quadrature.buffer_figures(windows)
    for name, value in zip(("quadbuf_iq_skew_s", "quadbuf_i_pair_skew_s", "quadbuf_q_pair_skew_s"), skews):
        assert figures[name] == pytest.approx(value, rel=1e-9)
    for name, value in zip(("quadbuf_step_iq_s", "quadbuf_step_i_s", "quadbuf_step_q_s"), steps):
        assert figures[name] == pytest.approx(value, rel=1e-9)


def test_each_step_comes_from_its_own_window_pair():
    # the I pair moving with trim_q's switch must not be read as trim_i's step
    windows = [spacing_errors(*model_edges(0, 0, 0, (0.17 * PS, 0.06 * PS, 0.045 * PS), window))
               for window in quadrature.WINDOWS]
    windows[4] = spacing_errors(*model_edges(0, 5 * PS, 0, (0.17 * PS, 0.06 * PS, 0.045 * PS),
                                             quadrature.WINDOWS[4]))
    figures = quadrature.buffer_figures(windows)
    assert figures["quadbuf_step_i_s"] == pytest.approx(0.06 * PS, rel=1e-9)


@pytest.mark.parametrize("trim", [0, 1, 2])
def test_a_trim_that_advances_its_edges_fails(trim):
    steps = [0.17 * PS, 0.06 * PS, 0.045 * PS]
    steps[trim] = -steps[trim]
    windows = [spacing_errors(*model_edges(0, 0, 0, steps, window)) for window in quadrature.WINDOWS]
    name = quadrature.STEPS[trim][0]
    with pytest.raises(quadrature.CharacterisationError, match=name):
        quadrature.buffer_figures(windows)


def test_buffer_figures_need_every_window():
    windows = [spacing_errors(0, 0, 0)] * (len(quadrature.WINDOWS) - 1)
    with pytest.raises(quadrature.CharacterisationError, match="windows"):
        quadrature.buffer_figures(windows)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_buffer_figures_need_every_pair(garble):
    windows = [spacing_errors(*model_edges(0, 0, 0, (0.17 * PS, 0.06 * PS, 0.045 * PS), window))
               for window in quadrature.WINDOWS]
    if garble == "missing":
        del windows[2]["ib_qb"]
    else:
        windows[2]["qb_i"] = np.nan
    with pytest.raises(quadrature.CharacterisationError):
        quadrature.buffer_figures(windows)


@pytest.mark.parametrize("trim", [0, 1, 2])
def test_each_step_switches_every_line_of_its_own_bank_alone(trim):
    name, before, after, _ = quadrature.STEPS[trim]
    first, second = quadrature.WINDOWS[before], quadrature.WINDOWS[after]
    assert (first[trim], second[trim]) == (-64, 63)
    assert [first[k] for k in range(3) if k != trim] == [second[k] for k in range(3) if k != trim]
    schedule, spans = quadrature.code_windows()
    start, stop = spans[after]
    assert start - schedule[after][0] >= quadrature.PERIOD and stop - start >= quadrature.PERIOD
    assert len(quadrature.trim_sources(schedule)) == 33


# quadrature: detector levels

def test_detector_gain_and_offset_from_levels():
    sums = np.array([-20, 20]) * PS
    levels = 1.57e9 * sums - 0.08e-3
    assert quadrature.line(sums, levels) == pytest.approx((1.57e9, -0.08e-3), rel=1e-9)
    assert quadrature.line(sums[::-1], levels[::-1]) == pytest.approx((1.57e9, -0.08e-3), rel=1e-9)


def test_settled_start_waits_whole_periods():
    trains = quadrature_trains(250 * PS, count=12)
    assert ring.settled_start(trains, 1e-9, 2e-9, 1) == pytest.approx(1e-9 + 250 * PS, rel=1e-9)
    assert ring.settled_start(trains, 1e-9, 2e-9, 0) == 1e-9


def test_settled_start_needs_a_period():
    with pytest.raises(ring.CharacterisationError, match="no whole period"):
        ring.settled_start([np.array([1.0e-9])], 0.9e-9, 1.1e-9, 1)


def test_klu_is_found_only_in_options_lines():
    from spicerun.characterise_noise import selects_klu
    assert selects_klu(".options method=trap klu")
    assert selects_klu(".OPTIONS KLU")
    assert selects_klu("option klu")
    assert not selects_klu(".include /runs/model_noklu/header.spice\n.options method=trap")
    assert not selects_klu("* KLU breaks .noise\n.options method=trap")
