# Probe layout of the reach table tests

import struct

METAL1 = (8, 0)
METAL2 = (10, 0)

# Two Metal2 strips of five rectangles, and a Metal1 bar across both
SHAPES = [
    (METAL2, (405, 0, 555, 1000)),
    (METAL2, (405, 1000, 555, 2000)),
    (METAL2, (405, 1800, 555, 2600)),
    (METAL2, (1365, 500, 1515, 1500)),
    (METAL2, (1365, 1500, 1515, 3000)),
    (METAL1, (0, 1000, 2000, 1160)),
]


def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def real(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def stream():
    date = struct.pack(">12h", 2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0)
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, date)
    data += record(0x02, 0x06, text("probe")) + record(0x03, 0x05, real(0.001) + real(1e-9))
    data += record(0x05, 0x02, date) + record(0x06, 0x06, text("reach_probe"))
    for (layer, data_type), (left, bottom, right, top) in SHAPES:
        points = [left, bottom, right, bottom, right, top, left, top, left, bottom]
        data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
        data += record(0x0E, 0x02, struct.pack(">h", data_type))
        data += record(0x10, 0x03, struct.pack(">10i", *points)) + record(0x11, 0x00)
    return data + record(0x07, 0x00) + record(0x04, 0x00)


def write(path):
    with open(path, "wb") as handle:
        handle.write(stream())
