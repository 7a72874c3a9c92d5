"""Writes the bit files of tests/cases/estimator/ (GENERATED: do not edit them by hand).

    python3 tests/cases/estimator/make_cases.py           write the files
    python3 tests/cases/estimator/make_cases.py --check   exit 1 if a file differs

The bits are packed here with the standard library alone (most significant bit first), apart
from the estimator's own writer, so that the files check its reader.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def pack(bits):
    out = bytearray()
    for i in range(0, len(bits), 8):
        group = bits[i:i + 8]
        byte = 0
        for j, b in enumerate(group):
            byte |= b << (7 - j)
        out.append(byte)
    return bytes(out)


def bitfile(bits, n=None, tail=b""):
    n = len(bits) if n is None else n
    return f"ridge-bits 1 n={n}\n".encode("ascii") + pack(bits) + tail


# 600 ones in 1,000: three ones in every five bits, spread by i*7 mod 5
KNOWN = [1 if (i * 7) % 5 < 3 else 0 for i in range(1000)]
# 800 ones in 1,001 (the last byte holds one bit and seven padding bits), and its complement
ONES = [1 if i % 5 != 4 else 0 for i in range(1000)] + [0]
ZEROS = [1 - b for b in ONES]


def all_files():
    return {
        "known_600_of_1000.bits": bitfile(KNOWN),
        "mostly_ones_800_of_1001.bits": bitfile(ONES),
        "mostly_zeros_800_of_1001.bits": bitfile(ZEROS),
        "constant_ones_4096.bits": bitfile([1] * 4096),
        # refused: 124 of the 125 bytes that n=1000 needs
        "truncated.bits": bitfile(KNOWN)[:-1],
        # refused: one byte past the 125 that n=1000 needs
        "extra_byte.bits": bitfile(KNOWN, tail=b"\x00"),
        # refused: the count in the header is not a number
        "garbled_header.bits": b"ridge-bits 1 n=10x0\n" + pack(KNOWN),
        # refused: n=1001 but the last byte is 0x01: its one bit 0, its last padding bit set
        "nonzero_padding.bits": bitfile(ONES)[:-1] + b"\x01",
        # refused: no bits
        "empty.bits": b"ridge-bits 1 n=0\n",
    }


def main(argv):
    check = "--check" in argv
    bad = 0
    for name, data in all_files().items():
        path = os.path.join(HERE, name)
        if check:
            if not os.path.exists(path) or open(path, "rb").read() != data:
                print(f"{name} differs from what {os.path.basename(__file__)} writes")
                bad = 1
        else:
            with open(path, "wb") as f:
                f.write(data)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
