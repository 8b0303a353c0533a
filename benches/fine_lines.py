BITS = 6
SEGMENTS = 31
SEGMENT_WEIGHT = 1 << BITS
FULL_SCALE = SEGMENTS * SEGMENT_WEIGHT + SEGMENT_WEIGHT - 1

LINES = [f"fine{bit}" for bit in range(BITS)]
SEGMENT_LINES = [f"seg{index}" for index in range(1, SEGMENTS + 1)]
PINS = LINES + [f"{name}_b" for name in LINES] + SEGMENT_LINES + [f"{name}_b" for name in SEGMENT_LINES]


def levels(code):
    # every DAC pin's level (0 or 1) for a fine code
    if not 0 <= code <= FULL_SCALE or int(code) != code:
        raise ValueError(f"fine code {code} is outside 0 to {FULL_SCALE}")
    code = int(code)
    result = {}
    for bit, name in enumerate(LINES):
        result[name] = (code >> bit) & 1
    for index, name in enumerate(SEGMENT_LINES, start=1):
        result[name] = int(code >> BITS >= index)
    for name in LINES + SEGMENT_LINES:
        result[f"{name}_b"] = 1 - result[name]
    return result


def code(pin_levels):
    # the fine code that a set of pin levels carries; a broken thermometer or complement raises
    missing = [pin for pin in PINS if pin not in pin_levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing[:4])}")
    for name in LINES + SEGMENT_LINES:
        if pin_levels[name] + pin_levels[f"{name}_b"] != 1:
            raise ValueError(f"{name} and {name}_b are not complements")
    segments = [pin_levels[name] for name in SEGMENT_LINES]
    count = sum(segments)
    if segments != [1] * count + [0] * (SEGMENTS - count):
        raise ValueError("the segment lines are not a thermometer code")
    return sum(pin_levels[name] << bit for bit, name in enumerate(LINES)) + SEGMENT_WEIGHT * count
