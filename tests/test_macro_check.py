"""Tests of ridge.macro_check on synthetic records with known answers."""
import os
import random
import subprocess
import sys

import pytest

from ridge import macro_check as mc

T, T0, N, STEP = 400e-9, 200e-9, 40, 10e-9
VDD, VISL = 1.2, 1.0


def make_record(path, seed=1, rnd_lag=False, rnd_invert=False, obs_latch=lambda a: a,
                flip=None, unresolved=None, cycles=N, stop=None):
    """Write a macro_waves.txt-like file. Latch states are drawn per cycle; RND changes 5 ns
    after each falling edge to the parity of the cycle just ended (rnd_lag: of the cycle before);
    OBS likewise to the state of latch obs_latch(addr). Returns (states, parities, addrs)."""
    rng = random.Random(seed)
    states = [[rng.random() < 0.5 for _ in range(128)] for _ in range(cycles)]
    addrs = [(9 * k) % 128 for k in range(cycles)]
    par = [sum(s) % 2 for s in states]
    rnd_par = list(par)
    if flip is not None:           # RND of that cycle as if one latch had the other state
        rnd_par[flip] ^= 1
    tend = T0 + cycles * T + 120e-9
    names = ["time", "v(clk)", "v(vdd)", "v(rnd)", "v(obs)", "v(xdut.visl)"]
    names += [f"v(sel{b})" for b in range(7)]
    names += [f"d{b}_{i}" for b in range(8) for i in range(16)]
    rows = []
    n = int(round(tend / STEP))
    for m in range(n + 1):
        t = m * STEP
        if stop is not None and t > stop:
            break
        k = int((t - T0) // T) if t >= T0 else -1          # cycle whose rising edge came last
        clk = VDD if (k >= 0 and t < T0 + k * T + T / 2 and k < cycles) else 0.0
        # cycle being evaluated or just sampled
        kk = min(max(k, 0), cycles - 1)
        if k >= 0 and t >= T0 + k * T + T / 2 + 5e-9:       # past this cycle's falling edge
            done = k
        else:
            done = k - 1
        if done >= 0:
            r = rnd_par[done - 1] if rnd_lag and done >= 1 else (0 if rnd_lag else rnd_par[done])
            if rnd_invert:
                r ^= 1
            a = addrs[done]
            o = int(states[done][obs_latch(a)])
        else:
            r, o = 0, 0
        # latch differentials: resolved during evaluate, 0 (reset) otherwise
        evaluating = k >= 0 and k < cycles and T0 + k * T + 2e-9 < t < T0 + k * T + T / 2 + 1e-9
        ds = []
        for j in range(128):
            if evaluating:
                d = VISL if states[kk][j] else -VISL
                if unresolved == (kk, j):
                    d = 0.1
            else:
                d = 0.0
            ds.append(d)
        # SEL for cycle k is set 100 ns into the reset half before it
        ka = int((t - T0 + 100e-9) // T) if t >= T0 - 100e-9 else 0
        ka = min(max(ka, 0), cycles - 1)
        sel = [VDD if (addrs[ka] >> b) & 1 else 0.0 for b in range(7)]
        rows.append([t, clk, VDD, r * VDD, o * VDD, VISL] + sel + ds)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in rows:
            f.write(" ".join(f"{v:.6e}" for v in row) + "\n")
    return states, par, addrs


def test_known_answer(tmp_path):
    p = tmp_path / "w.txt"
    states, par, addrs = make_record(p)
    fig = mc.check(str(p))
    toggles = sum(par[k] != par[k - 1] for k in range(1, N))
    assert toggles > 5
    assert fig["bit_errors"] == 0
    assert fig["obs_errors"] == 0
    assert fig["toggles"] == toggles
    assert fig["cycles_checked"] == N - 1
    assert fig["obs_banks"] == 8 and fig["obs_latches"] == 16


def test_rnd_one_cycle_late_is_caught(tmp_path):
    # RND holding the previous cycle's parity (a sampling edge swapped or a hold miss) fails on
    # every cycle where the parity changed, and only there
    p = tmp_path / "w.txt"
    states, par, addrs = make_record(p, rnd_lag=True)
    fig = mc.check(str(p))
    expect = sum(par[k] != par[k - 1] for k in range(1, N))
    assert fig["bit_errors"] == expect > 5


def test_inverted_rnd(tmp_path):
    p = tmp_path / "w.txt"
    make_record(p, rnd_invert=True)
    assert mc.check(str(p))["bit_errors"] == N - 1


def test_one_wrong_cycle(tmp_path):
    p = tmp_path / "w.txt"
    make_record(p, flip=7)
    assert mc.check(str(p))["bit_errors"] == 1


def test_unresolved_latch_counts(tmp_path):
    p = tmp_path / "w.txt"
    make_record(p, unresolved=(12, 100))
    fig = mc.check(str(p))
    assert fig["unresolved"] == 1
    assert fig["bit_errors"] == 1


@pytest.mark.parametrize("wrong", [lambda a: a ^ 1, lambda a: a ^ 16, lambda a: (a & 15) * 8 + (a >> 4)])
def test_wrong_latch_observed(tmp_path, wrong):
    # OBS showing a neighbour in the bank, the same latch of the next bank, or bank and latch
    # fields swapped: each cycle where that latch's state differs is an error
    p = tmp_path / "w.txt"
    states, par, addrs = make_record(p, obs_latch=lambda a: wrong(a) % 128)
    expect = sum(states[k][addrs[k]] != states[k][wrong(addrs[k]) % 128] for k in range(1, N))
    assert expect > 5
    assert mc.check(str(p))["obs_errors"] == expect


def test_truncated_fails(tmp_path):
    p = tmp_path / "w.txt"
    make_record(p, stop=T0 + 20 * T)
    with pytest.raises(mc.WaveError):
        mc.check(str(p))


def test_cut_line_fails(tmp_path):
    p = tmp_path / "w.txt"
    make_record(p)
    text = p.read_text()
    p.write_text(text[: len(text) - 300])      # last line cut in the middle
    with pytest.raises(mc.WaveError):
        mc.check(str(p))


def _garble(lines):
    lines[50] = lines[50].replace("e", "x", 3)


def _rename_vector(lines):
    lines[0] = lines[0].replace("d7_15", "d7_99")


@pytest.mark.parametrize("damage", [_garble, _rename_vector], ids=["garbled", "missing_vector"])
def test_damaged_record_fails(tmp_path, damage):
    p = tmp_path / "w.txt"
    make_record(p)
    lines = p.read_text().splitlines()
    damage(lines)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(mc.WaveError):
        mc.check(str(p))


def test_command_exit_codes(tmp_path):
    p = tmp_path / "macro_waves.txt"
    make_record(p)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ok = subprocess.run([sys.executable, "-m", "ridge.macro_check"], env=env, cwd=root,
                        capture_output=True, text=True)
    assert ok.returncode == 0
    assert "bit_errors = 0" in ok.stdout
    assert "seconds_per_clock" not in ok.stdout        # no time stamps: not measured, not printed
    for name, t in (("macro_t0.txt", 1000.0), ("macro_t1.txt", 1080.0)):
        (tmp_path / name).write_text("")
        os.utime(tmp_path / name, (t, t))
    ok = subprocess.run([sys.executable, "-m", "ridge.macro_check"], env=env, cwd=root,
                        capture_output=True, text=True)
    assert "seconds_per_clock = 2.000" in ok.stdout
    p.unlink()
    bad = subprocess.run([sys.executable, "-m", "ridge.macro_check"], env=env, cwd=root,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert "bit_errors" not in bad.stdout
