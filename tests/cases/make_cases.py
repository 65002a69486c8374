#!/usr/bin/env python3
# ==========================================================================
# make_cases.py - generated bit files of the model tests
# ==========================================================================
"""Writes the generated bit files of this folder.

Run ``python3 tests/cases/make_cases.py`` from the project root.  Each file
holds the header plasd2-bits, the bit count and rows of 64 bits.  The
truncated and garbled files are broken on purpose.  search_replay_bits.txt
holds the 29,376 bits of one trim search, with counted bits chosen so that
each window sum can be worked out by hand.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "plasd2-bits"
ROW = 64

SETTLE = 256
IGNORED = 64
COUNTED = 4096
HALF = COUNTED // 2


def rows(bits):
    text = "".join(str(bit) for bit in bits)
    return [text[start:start + ROW] for start in range(0, len(text), ROW)]


def write(name, count, lines):
    (HERE / name).write_text("\n".join([HEADER, str(count)] + lines) + "\n")


# --------------------------------------------------------------------------
# Broken files
# --------------------------------------------------------------------------
def broken_files():
    pattern = [1, 1, 0, 1, 0, 0, 1, 0] * 32

    # 256 announced, the last two rows lost
    write("bits_truncated.txt", 256, rows(pattern)[:2])

    # 256 announced and present, one row with a stray character
    garbled = rows(pattern)
    garbled[2] = garbled[2][:17] + "x" + garbled[2][18:]
    write("bits_garbled.txt", 256, garbled)


# --------------------------------------------------------------------------
# Trim search replay
# --------------------------------------------------------------------------
def counted(ones):
    return [1 if ones(index) else 0 for index in range(COUNTED)]


def replay_file():
    # Counted bits of the seven windows in order
    windows = [
        counted(lambda i: True),
        counted(lambda i: False),
        counted(lambda i: i == 0),
        counted(lambda i: i < HALF),
        counted(lambda i: i <= HALF),
        counted(lambda i: 0 < i < HALF),
        counted(lambda i: i < HALF or i == COUNTED - 1),
    ]

    # Settling and ignored cycles carry the opposite of the first counted bit,
    # so a window that starts a cycle early or late changes its sum.
    bits = [0] * SETTLE
    for window in windows:
        bits += [1 - window[0]] * IGNORED + window
    write("search_replay_bits.txt", len(bits), rows(bits))


if __name__ == "__main__":
    broken_files()
    replay_file()
