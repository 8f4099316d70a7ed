import math

import pytest

from thrim.trim import (
    Reading,
    TrimError,
    check,
    choose_code,
    gray_select,
    predict,
    refine,
    trim_bits,
    worst_error,
)


# Known offset

@pytest.mark.parametrize("volts, code", [
    (1.2187, -4),   # +1.56%: a doubled step gives -2, a flipped sign +4
    (1.1820, 4),    # -1.50%
    (1.2000, 0),
    (1.2046, -1),   # just under 1.5 steps high
    (1.2800, -16),  # the lowest code still lands within half a step
    (1.1330, 15),
])
def test_known_offset_maps_to_code(volts, code):
    assert choose_code((0, volts)) == code


@pytest.mark.parametrize("volts", [1.2900, 1.1250])
def test_offset_beyond_span_is_refused(volts):
    with pytest.raises(TrimError, match="outside"):
        choose_code((0, volts))


def test_untrimmed_reading_must_be_at_middle_code():
    with pytest.raises(TrimError, match="code 0"):
        choose_code((-4, 1.2187))


def test_good_part_is_accepted():
    result = check([(0, 1.2187), (-4, 1.2001)])
    assert result.code == -4
    assert result.untrimmed_v == 1.2187
    assert result.trimmed_v == 1.2001
    assert result.predicted_v == pytest.approx(1.2187 * (1 - 4 * 0.0039))
    assert result.error_pct == pytest.approx(100 * 0.0001 / 1.2)


def test_part_needing_no_trim_is_accepted_from_one_reading():
    result = check([(0, 1.2008)])
    assert result.code == 0
    assert result.trimmed_v == 1.2008


def test_prediction_scales_with_step():
    assert predict(1.2, 10) == pytest.approx(1.2 * 1.039)
    assert predict(1.2, -16) == pytest.approx(1.2 * (1 - 0.0624))


# Sign flip and wrong amount

def test_sign_flip_is_caught():
    # t = -4 should take 18.96 mV off, but this part's trim raised VOUT by as much
    with pytest.raises(TrimError, match="wrong way"):
        check([(0, 1.2187), (-4, 1.2377)])


def test_sign_flip_upward_code_is_caught():
    with pytest.raises(TrimError, match="wrong way"):
        check([(0, 1.1820), (4, 1.1640)])


@pytest.mark.parametrize("trimmed", [1.2092, 1.1810])  # half and twice the predicted move
def test_wrong_amount_is_caught(trimmed):
    with pytest.raises(TrimError, match="predicted"):
        check([(0, 1.2187), (-4, trimmed)])


# A part 3.49 steps high: code -3 is predicted at 1.20233 V, but its reading of 1.2045 V (inside
# the move window, 4.5 mV from target) shows a step of 4.02 mV, so the next code down is nearer.
UNTRIMMED_NEAR_HALF = 1.2 / (1 - 3.49 * 0.0039)


def test_large_step_is_refined_to_the_next_code():
    assert choose_code((0, UNTRIMMED_NEAR_HALF)) == -3
    assert refine(UNTRIMMED_NEAR_HALF, -3, 1.2045) == -4
    result = check([(0, UNTRIMMED_NEAR_HALF), (-3, 1.2045), (-4, 1.2006)])
    assert result.code == -4
    assert result.trimmed_v == pytest.approx(1.2006)


def test_refinement_needs_its_reading():
    with pytest.raises(TrimError, match="refined code -4"):
        check([(0, UNTRIMMED_NEAR_HALF), (-3, 1.2045)])


def test_final_error_above_bound_is_refused():
    # The refined code predicts 1.20048 V; 1.2034 V lies inside its window but 3.4 mV from target
    with pytest.raises(TrimError, match="from 1.200"):
        check([(0, UNTRIMMED_NEAR_HALF), (-3, 1.2045), (-4, 1.2034)])


def test_refined_move_the_wrong_way_is_caught():
    with pytest.raises(TrimError, match="measured step"):
        check([(0, UNTRIMMED_NEAR_HALF), (-3, 1.2045), (-4, 1.2085)])


def test_refine_keeps_a_code_within_half_a_measured_step():
    assert refine(1.2187, -4, 1.2001) == -4
    assert refine(1.1820, 4, 1.2020) == 4


def test_refine_refuses_a_move_the_wrong_way():
    with pytest.raises(TrimError, match="wrong way"):
        refine(1.2187, -4, 1.2377)


def test_reading_at_another_code_is_refused():
    with pytest.raises(TrimError, match="asks for -4"):
        check([(0, 1.2187), (-3, 1.2045)])


def test_missing_check_reading_is_refused():
    with pytest.raises(TrimError, match="chosen code -4"):
        check([(0, 1.2187)])


def test_missing_untrimmed_reading_is_refused():
    with pytest.raises(TrimError, match="no reading at code 0"):
        check([(-4, 1.2001)])


# Both orders

@pytest.mark.parametrize("readings", [
    [(0, 1.2187), (-4, 1.2001)],
    [(0, 1.1820), (4, 1.2003)],
    [(0, 1.2187), (0, 1.2189), (-4, 1.2001)],
    [(0, UNTRIMMED_NEAR_HALF), (-3, 1.2045), (-4, 1.2006)],
])
def test_readings_in_either_order_agree(readings):
    assert check(readings) == check(list(reversed(readings)))


@pytest.mark.parametrize("readings", [
    [(0, 1.2187), (-4, 1.2377)],
    [(0, 1.2187), (-4, 1.2092)],
])
def test_refusal_in_either_order(readings):
    for order in (readings, list(reversed(readings))):
        with pytest.raises(TrimError):
            check(order)


def test_readings_as_records_or_pairs_agree():
    pairs = [(0, 1.2187), (-4, 1.2001)]
    assert check([Reading(*pair) for pair in pairs]) == check(pairs)


# Garbled readings

GARBLED = [
    (0, "1.2187"),
    (0, None),
    (0, math.nan),
    (0, math.inf),
    (0, -1.2187),
    (0, 12.0),
    (0, 0.012),
    (0, 0.0),
    (0, True),
    (16, 1.2187),
    (-17, 1.2187),
    (0.0, 1.2187),
    ("0", 1.2187),
    (False, 1.2187),
    (0,),
    (0, 1.2187, 3),
    "0, 1.2187",
    None,
]


@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_garbled_untrimmed_reading_fails(bad):
    with pytest.raises(TrimError):
        choose_code(bad)


@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_garbled_reading_fails_the_check(bad):
    with pytest.raises(TrimError):
        check([bad, (-4, 1.2001), (0, 1.2187)])


def test_duplicate_code_with_different_volts_fails():
    with pytest.raises(TrimError, match="disagree"):
        check([(0, 1.2187), (0, 1.2100), (-4, 1.2001)])
    with pytest.raises(TrimError, match="disagree"):
        check([(0, 1.2187), (-4, 1.2001), (-4, 1.1950)])


@pytest.mark.parametrize("bad", [[], "0 1.2187", (0, 1.2187), Reading(0, 1.2187), None, 3])
def test_garbled_collection_fails(bad):
    with pytest.raises((TrimError, TypeError)):
        check(bad)


def test_reading_at_a_code_that_no_step_asks_for_fails():
    with pytest.raises(TrimError, match="code -3, but the readings ask for -4"):
        check([(0, 1.2187), (-4, 1.2001), (-3, 1.2045)])


# TRIM and Gray select words

def test_trim_bits_are_twos_complement():
    assert trim_bits(0) == (0, 0, 0, 0, 0)
    assert trim_bits(-1) == (1, 1, 1, 1, 1)
    assert trim_bits(-4) == (1, 1, 1, 0, 0)
    assert trim_bits(5) == (0, 0, 1, 0, 1)
    assert trim_bits(-16) == (1, 0, 0, 0, 0)
    assert trim_bits(15) == (0, 1, 1, 1, 1)


def test_gray_select_known_words():
    assert gray_select(0) == (0, 0, 0, 0, 0)
    assert gray_select(-1) == (1, 0, 0, 0, 0)
    assert gray_select(1) == (0, 0, 0, 0, 1)
    assert gray_select(2) == (0, 0, 0, 1, 1)
    assert gray_select(-4) == (1, 0, 0, 1, 0)


def test_each_step_of_t_moves_one_select_line():
    words = [gray_select(t) for t in range(-16, 16)]
    assert len(set(words)) == 32
    for before, after in zip(words, words[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1


@pytest.mark.parametrize("bad", [16, -17, 1.0, "3", None, True])
def test_word_helpers_refuse_bad_codes(bad):
    with pytest.raises(TrimError):
        trim_bits(bad)
    with pytest.raises(TrimError):
        gray_select(bad)


# Worst error over a sweep

def test_worst_error_known_answer_in_both_orders():
    points = [("a", 1.2030), ("b", 1.1850), ("c", 1.2140)]
    for order in (points, list(reversed(points))):
        error, label = worst_error(order)
        assert label == "b"
        assert error == pytest.approx(1.25)


def test_worst_error_counts_high_and_low_alike():
    assert worst_error([("low", 1.1880), ("high", 1.2150)]) == (pytest.approx(1.25), "high")
    assert worst_error([("high", 1.2150), ("low", 1.1880)]) == (pytest.approx(1.25), "high")


@pytest.mark.parametrize("bad", [[], [("a", math.nan)], [("a", "1.2")], [("a", None)],
                                 [("a", 1.2), ("b", math.inf)]])
def test_worst_error_refuses_missing_or_garbled(bad):
    with pytest.raises(TrimError):
        worst_error(bad)
