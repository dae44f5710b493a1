from tools import transfer_deck


def test_residues_stay_in_range():
    for level, digits in transfer_deck.conversions():
        value = 2 * level - digits[0]
        for digit in digits[1:]:
            value = 2 * value - digit
            assert abs(value) <= 1


def test_every_curve_has_points_on_both_sides():
    found = transfer_deck.curves(transfer_deck.conversions())
    for name, points in found.items():
        assert len(points) >= 4, name
    normal = {digit for _, _, digit in found["first_normal"]}
    assert normal == {1, -1}
    assert {digit for _, _, digit in found["later_x2"]} == {0}


def test_digit_choice():
    assert transfer_deck.digit_for(0.4, True) == 0
    assert transfer_deck.digit_for(0.4, False) == 1
    assert transfer_deck.digit_for(-0.6, True) == -1
    assert transfer_deck.digit_for(0.1, False) == 0


def test_committed_deck_is_current():
    assert transfer_deck.DECK.read_text() == transfer_deck.deck()
