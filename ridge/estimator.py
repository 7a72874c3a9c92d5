"""Min-entropy of a binary stream by the most-common-value estimate, and the macro's hmin_95.

NIST SP 800-90B, section 6.3.1 (most common value), for samples of one bit:

    p_hat = (count of the most common value) / L
    p_u   = min(1, p_hat + 2.576 * sqrt(p_hat * (1 - p_hat) / (L - 1)))
    h_min = -log2(p_u)

Bit files (the project's own format): one ASCII header line `ridge-bits 1 n=<N>\\n` (N >= 1, no
leading zeros), then exactly ceil(N/8) bytes of the bits packed most significant bit first
(numpy.packbits), the padding bits of the last byte zero. Anything else is refused.

    python3 -m ridge.estimator FILE

prints h_min, p_u, p_hat and n; a bad file exits non-zero with no figure.

hmin_95: each die is trimmed once, so its figure is its lowest h_min over -20, 25 and 85 C at
its one code (die_figure); hmin_95 is then the figure that at least 95% of the dies reach, the
k-th lowest die figure with k = n - ceil(0.95 n) + 1 (the sixth-lowest of 100 dies, the second-
lowest of 20, the lowest of any n below 20). The order is die first, then the 95% point: taking
the 95% point at each temperature and then the worst would pass dies that fail at one
temperature only.
"""
import math
import re
import sys

import numpy as np

Z = 2.576                       # one-sided 99% bound of SP 800-90B's estimators
TEMPS_C = (-20, 25, 85)         # the temperatures at which each die is judged
HEADER = re.compile(rb"ridge-bits 1 n=(0|[1-9][0-9]*)\n")
HEADER_MAX = 64                 # a header longer than this is garbled


def check_bits(bits):
    """The samples as a 1-D uint8 array of 0/1; anything else raises ValueError."""
    a = np.asarray(bits)
    if a.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {a.shape}")
    if a.size == 0:
        raise ValueError("empty bit stream")
    if a.dtype.kind not in "biu":
        raise ValueError(f"bits must be integers 0/1, got dtype {a.dtype}")
    if np.any((a != 0) & (a != 1)):
        raise ValueError("bits must be 0 or 1")
    return a.astype(np.uint8)


def mcv(bits):
    """(h_min, p_u, p_hat, L) of SP 800-90B 6.3.1 for a stream of 0/1 samples (L >= 2)."""
    a = check_bits(bits)
    n = int(a.size)
    if n < 2:
        raise ValueError("the estimate needs at least 2 samples")
    ones = int(np.count_nonzero(a))
    p_hat = max(ones, n - ones) / n
    p_u = min(1.0, p_hat + Z * math.sqrt(p_hat * (1.0 - p_hat) / (n - 1)))
    return 0.0 - math.log2(p_u), p_u, p_hat, n


def encode_bits(bits):
    """The bytes of a bit file holding these bits."""
    a = check_bits(bits)
    return f"ridge-bits 1 n={a.size}\n".encode("ascii") + np.packbits(a).tobytes()


def decode_bits(data):
    """The bits of a bit file's bytes; a garbled header, a wrong length or set padding raise."""
    m = HEADER.match(data[:HEADER_MAX])
    if not m:
        raise ValueError("garbled or missing header (want 'ridge-bits 1 n=<N>')")
    n = int(m.group(1))
    if n == 0:
        raise ValueError("empty bit stream (n=0)")
    body = data[m.end():]
    want = (n + 7) // 8
    if len(body) < want:
        raise ValueError(f"truncated: header says {n} bits ({want} bytes), file holds {len(body)} bytes")
    if len(body) > want:
        raise ValueError(f"{len(body) - want} bytes past the {n} bits that the header gives")
    bits = np.unpackbits(np.frombuffer(body, dtype=np.uint8))
    if np.any(bits[n:]):
        raise ValueError("non-zero padding bits")
    return bits[:n].copy()


def write_bits(path, bits):
    with open(path, "wb") as f:
        f.write(encode_bits(bits))


def read_bits(path):
    with open(path, "rb") as f:
        return decode_bits(f.read())


def _figure(h, what):
    try:
        h = float(h)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a number: {h!r}") from None
    if not (0.0 <= h <= 1.0):           # also refuses NaN
        raise ValueError(f"{what}: {h} is not a min-entropy per bit in [0, 1]")
    return h


def die_figure(h_by_temp, temps=TEMPS_C):
    """A die's figure: its lowest h_min over the temperatures (a mapping {temp_C: h_min} holding
    exactly `temps`), all at its one trim code."""
    if set(h_by_temp) != set(temps):
        raise ValueError(f"die has temperatures {sorted(h_by_temp)}, want exactly {sorted(temps)}")
    return min(_figure(h_by_temp[t], f"h_min at {t} C") for t in temps)


def hmin_95(die_figures):
    """The k-th lowest of n die figures, k = n - ceil(0.95 n) + 1: at least 95% of the dies reach it."""
    figs = sorted(_figure(h, f"die {i}") for i, h in enumerate(die_figures))
    n = len(figs)
    if n == 0:
        raise ValueError("no dies")
    reach = (95 * n + 99) // 100        # ceil(0.95 n) in integers
    return figs[n - reach]


def hmin_95_dies(dies, temps=TEMPS_C):
    """hmin_95 of dies given as mappings {temp_C: h_min}: each die's lowest first, then the 95% point."""
    return hmin_95([die_figure(d, temps) for d in dies])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ridge.estimator FILE", file=sys.stderr)
        return 2
    try:
        h, p_u, p_hat, n = mcv(read_bits(argv[0]))
    except (OSError, ValueError) as e:
        print(f"estimator: {argv[0]}: {e}", file=sys.stderr)
        return 1
    print(f"h_min = {h:.6f}")
    print(f"p_u = {p_u:.6f}")
    print(f"p_hat = {p_hat:.6f}")
    print(f"n = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
