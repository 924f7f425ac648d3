import pytest

from slotdriver import dcc


def weight(lines):
    return dcc.UNIT * sum(lines["thermometer"]) + sum(bit << index for index, bit in enumerate(lines["binary"]))


def test_known_codes():
    assert dcc.decode(128) == {"sign": 1, "thermometer": [0] * 7, "binary": [0, 0, 0, 0]}
    assert dcc.decode(129) == {"sign": 1, "thermometer": [0] * 7, "binary": [1, 0, 0, 0]}
    assert dcc.decode(127) == {"sign": 0, "thermometer": [0] * 7, "binary": [1, 0, 0, 0]}
    assert dcc.decode(255) == {"sign": 1, "thermometer": [1] * 7, "binary": [1, 1, 1, 1]}
    assert dcc.decode(1) == {"sign": 0, "thermometer": [1] * 7, "binary": [1, 1, 1, 1]}
    # code 0 would ask for 128 LSB, one more than the DAC holds, so it stays at full scale
    assert dcc.decode(0) == dcc.decode(1)


def test_unequal_codes():
    assert dcc.decode(128 + 37) == {"sign": 1, "thermometer": [1, 1, 0, 0, 0, 0, 0], "binary": [1, 0, 1, 0]}
    assert dcc.decode(128 - 37) == {"sign": 0, "thermometer": [1, 1, 0, 0, 0, 0, 0], "binary": [1, 0, 1, 0]}


def test_thermometer_is_contiguous():
    for code in range(256):
        lines = dcc.decode(code)["thermometer"]
        assert lines == sorted(lines, reverse=True)


def test_signed_magnitude_is_monotonic():
    values = []
    for code in range(256):
        lines = dcc.decode(code)
        size = weight(lines)
        assert size == abs(dcc.magnitude(code))
        values.append(size if lines["sign"] else -size)
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    assert all(step in (0, 1) for step in steps)
    assert steps.count(0) == 1 and steps[0] == 0
    assert values[0] == -127 and values[128] == 0 and values[255] == 127


@pytest.mark.parametrize("code", [-1, 256, 1000])
def test_out_of_range(code):
    with pytest.raises(ValueError):
        dcc.decode(code)


@pytest.mark.parametrize("code", [12.0, "128", None, True])
def test_not_an_integer(code):
    with pytest.raises(TypeError):
        dcc.decode(code)
