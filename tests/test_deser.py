import numpy as np
import pytest

import deser
from rxbench import prbs

VDD = 0.7
STEP = 1e-12


def random_bits(count, seed=1):
    # not PRBS7, whose period would let a wrong offset match a second time
    return np.random.default_rng(seed).integers(0, 2, count)


def word_waveforms(words, period=1e-9, start=0.25e-9, skew=None):
    """q outputs that take each word at a falling clock edge, and the clock (rising at period/2 + k period)."""
    count = len(words)
    time = np.arange(0, (count + 1) * period, STEP)
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    outputs = np.zeros((time.size, deser.WIDTH))
    for index, word in enumerate(words):
        change = start + index * period if skew is None else start + index * period + skew[index]
        for bit in range(deser.WIDTH):
            outputs[time >= change, bit] = word[bit] * VDD
    return time, outputs, clock


def test_words_give_the_stream_first_bit_from_q0():
    words = np.array([[1] + [0] * 15, [0] * 15 + [1]])
    bits = deser.words_to_bits(words)
    assert bits.tolist() == [1] + [0] * 30 + [1]


def test_words_built_by_the_capture_rule_give_the_sent_stream():
    sent = np.array(prbs.prbs7(4 * 40))
    samplers = [sent[k::4] for k in range(4)]
    # word m: group j holds ring cycle 4m + j, sampler k goes to q(4j + k)
    words = np.array([[samplers[k][4 * m + j] for j in range(4) for k in range(4)] for m in range(10)])
    offset, errors = deser.align(deser.words_to_bits(words), sent)
    assert (offset, errors) == (0, 0)
    assert np.array_equal(deser.words_to_bits(words), sent)


def test_align_finds_the_offset_of_received_words():
    sent = random_bits(400)
    words = sent[40:40 + 64].reshape(4, 16)
    offset, errors = deser.align(deser.words_to_bits(words), sent)
    assert (offset, errors) == (40, 0)


def test_swapped_bit_order_is_caught():
    sent = random_bits(400)
    words = sent[40:40 + 64].reshape(4, 16)
    _, reversed_errors = deser.align(deser.words_to_bits(words[:, ::-1]), sent)
    assert reversed_errors > 10
    assert np.any(words[:, 0] != words[:, 1])
    swapped = words.copy()
    swapped[:, [0, 1]] = swapped[:, [1, 0]]
    _, swapped_errors = deser.align(deser.words_to_bits(swapped), sent)
    assert swapped_errors > 0


def test_a_word_that_starts_between_ring_cycles_is_caught():
    sent = random_bits(400)
    words = sent[42:42 + 64].reshape(4, 16)
    _, errors = deser.align(deser.words_to_bits(words), sent)
    assert errors > 0


@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_align_keeps_the_better_offset_in_either_order(first, second):
    received = random_bits(32, seed=2)
    target = random_bits(400, seed=3)
    target[0:32] = received
    target[64:96] = received
    target[np.arange(first)] ^= 1
    target[64 + np.arange(second)] ^= 1
    offset, errors = deser.align(received, target)
    assert errors == min(first, second)
    assert offset == (0 if first < second else 64)


@pytest.mark.parametrize("words", [
    np.zeros((2, 15), dtype=int),
    np.full((2, 16), 2),
    np.zeros((0, 16), dtype=int),
    np.zeros(16, dtype=int),
])
def test_garbled_words_raise(words):
    with pytest.raises(deser.WordError):
        deser.words_to_bits(words)


def test_align_rejects_short_or_garbled_streams():
    with pytest.raises(deser.WordError):
        deser.align(np.zeros(32, dtype=int), np.zeros(16, dtype=int))
    with pytest.raises(deser.WordError):
        deser.align(np.array([], dtype=int), np.zeros(16, dtype=int))
    with pytest.raises(deser.WordError):
        deser.align(np.full(16, 3), np.zeros(32, dtype=int))


def test_words_are_sampled_at_rising_word_clock_edges():
    words = random_bits(64).reshape(4, 16)
    time, outputs, clock = word_waveforms(words)
    bits, edges, unsettled = deser.sample_words(time, outputs, clock, VDD)
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert np.array_equal(bits[:4], words)
    assert not unsettled.any()


def test_an_output_between_levels_marks_its_word():
    words = np.zeros((3, 16), dtype=int)
    time, outputs, clock = word_waveforms(words)
    outputs[(time > 1.4e-9) & (time < 1.6e-9), 5] = VDD / 2
    _, _, unsettled = deser.sample_words(time, outputs, clock, VDD)
    assert unsettled.tolist()[:3] == [False, True, False]


def test_sampling_rejects_garbled_waveforms():
    time, outputs, clock = word_waveforms(np.zeros((2, 16), dtype=int))
    with pytest.raises(deser.WordError):
        deser.sample_words(time, outputs[:, :15], clock, VDD)
    broken = clock.copy()
    broken[10] = np.nan
    with pytest.raises(deser.WordError):
        deser.sample_words(time, outputs, broken, VDD)
    with pytest.raises(deser.WordError):
        deser.sample_words(time, outputs, np.zeros_like(clock), VDD)


@pytest.mark.parametrize("skew", [(0, 0, 40e-12, 0), (0, 0, -40e-12, 0)])
def test_output_timing_takes_the_closest_change_on_each_side(skew):
    words = np.array([[i % 2] * 16 for i in range(4)])
    time, outputs, clock = word_waveforms(words, skew=skew)
    setup, hold = deser.output_timing(time, outputs, clock, VDD, 0.3e-9)
    # changes sit 250 ps before the rising edges at 0.5, 1.5, 2.5 ns; one word moves by 40 ps
    assert setup == pytest.approx(250e-12 - max(skew), abs=3e-12)
    assert hold == pytest.approx(750e-12 + min(skew), abs=3e-12)


def divided(frequency, stop, shifts=(0, 0, 0, 0), order=(0, 1, 2, 3)):
    period = 1 / frequency
    time = np.arange(0, stop, STEP)
    outputs = np.zeros((time.size, 4))
    for j in range(4):
        phase = (time - order[j] * period - shifts[j]) % (4 * period)
        outputs[:, j] = np.where(phase < 2 * period, VDD, 0.0)
    return time, outputs


def test_a_correct_divider_passes():
    time, outputs = divided(4e9, 10e-9)
    failures, worst = deser.check_divider(time, outputs, 4e9, VDD, 1e-9)
    assert failures == 0
    assert worst < 2e-12


@pytest.mark.parametrize("shifts", [(0, 10e-12, 0, 0), (0, 0, 0, 10e-12)])
def test_divider_spacing_error_is_the_worst_one(shifts):
    time, outputs = divided(4e9, 10e-9, shifts=shifts)
    failures, worst = deser.check_divider(time, outputs, 4e9, VDD, 1e-9)
    assert failures == 0
    assert worst == pytest.approx(10e-12, abs=2e-12)


def test_divider_in_the_wrong_order_or_stuck_fails():
    time, outputs = divided(4e9, 10e-9, order=(0, 3, 2, 1))
    assert deser.check_divider(time, outputs, 4e9, VDD, 1e-9)[0] > 0
    time, outputs = divided(4e9, 10e-9)
    outputs[:, 2] = 0.0
    assert deser.check_divider(time, outputs, 4e9, VDD, 1e-9)[0] > 0
    time, outputs = divided(2e9, 10e-9)
    assert deser.check_divider(time, outputs, 4e9, VDD, 1e-9)[0] > 0


def test_divider_check_rejects_garbled_input():
    time, outputs = divided(4e9, 10e-9)
    with pytest.raises(deser.WordError):
        deser.check_divider(time, outputs[:, :3], 4e9, VDD, 1e-9)
    with pytest.raises(deser.WordError):
        deser.check_divider(time, outputs, 4e9, VDD, 20e-9)


def test_transistors_are_counted_in_their_own_subcircuit():
    text = """* two cells
.subckt first a b vdd vss
Nn b a vss vss nmos_lvt l=21n nfin=1
Np b a vdd vdd pmos_lvt l=21n nfin=1
Cw_b b vss 1f
.ends
.subckt second a b vdd vss
Nn b a vss vss nmos_lvt l=21n nfin=1
.ends
"""
    assert deser.transistors(text, "first") == 2
    assert deser.transistors(text, "second") == 1
    with pytest.raises(deser.WordError):
        deser.transistors(text, "third")
    with pytest.raises(deser.WordError):
        deser.transistors(text.replace(".ends\n.subckt second", ".subckt second"), "first")
