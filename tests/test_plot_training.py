import pytest

import plot_training

LINE = ("word {word} sync 1 equ 0 trained 0 fail 0000 phase  3 codes 0 0 0 0 0 0 rx 0000 loads 0 swallows 0 "
        "slips 0 phases {phases} epa {codes}")


def test_parse_reads_every_wire_in_order():
    text = "\n".join(LINE.format(word=word, phases=" ".join(str((wire + word) % 16) for wire in range(16)),
                                 codes=" ".join(str(wire - 8) for wire in range(16))) for word in (1, 2))
    word, phase, code = plot_training.parse(text + "\ntrain_cycles = 12\n")
    assert list(word) == [1, 2]
    assert list(phase[1][:3]) == [2, 3, 4]
    assert code[0][0] == -8 and code[0][15] == 7


def test_parse_refuses_a_short_line():
    text = LINE.format(word=1, phases=" ".join(["0"] * 15), codes=" ".join(["0"] * 16))
    with pytest.raises(ValueError):
        plot_training.parse(text)


def test_parse_refuses_output_without_trace():
    with pytest.raises(ValueError):
        plot_training.parse("train_cycles = 12\n")


def test_unwrap_counts_steps_through_the_wrap():
    phases = plot_training.np.array([[0, 3], [15, 4], [14, 5], [15, 6], [0, 7], [1, 8]])
    walked = plot_training.unwrap(phases)
    assert list(walked[:, 0]) == [0, -1, -2, -1, 0, 1]
    assert list(walked[:, 1]) == [3, 4, 5, 6, 7, 8]
