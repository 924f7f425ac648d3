"""Decoding of the 8-bit duty trim code into the dccdac's sign, thermometer and binary lines."""

CENTRE = 128
MAGNITUDE_MAX = 127
UNIT = 16


def magnitude(code):
    """Signed magnitude of a code: +m steers m LSB into OUTP (SIGN 1), -m into OUTN."""
    sign, size = _split(code)
    return size if sign else -size


def _split(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"trim code must be an int, got {code!r}")
    if not 0 <= code <= 255:
        raise ValueError(f"trim code must lie in 0..255, got {code}")
    if code >= CENTRE:
        return 1, code - CENTRE
    return 0, min(CENTRE - code, MAGNITUDE_MAX)


def decode(code):
    """SIGN, DCCT[6:0] (index 0 first, the lowest T lines high) and DCCB[3:0] (index 0 is the LSB)."""
    sign, size = _split(code)
    units, rest = divmod(size, UNIT)
    thermometer = [1 if index < units else 0 for index in range(7)]
    binary = [(rest >> index) & 1 for index in range(4)]
    return {"sign": sign, "thermometer": thermometer, "binary": binary}
