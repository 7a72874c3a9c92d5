"""ridge.tau_fit: recovers tau and the balance point of a synthetic plateau, refuses a curve with
no plateau and a log with a delay missing."""
import math

from ridge import tau_fit


def _log(tmp_path, delays):
    p = tmp_path / "run.log"
    p.write_text("".join(f"dl_ps_{k} = {d}\n" for k, d in enumerate(delays)))
    return str(p)


def test_recovers_tau_and_balance(tmp_path, capsys):
    tau, sb = 130.0, -0.08
    delays = [900 - tau * math.log(d - sb) for d in tau_fit.DS_PS]
    assert tau_fit.main([_log(tmp_path, delays)]) == 0
    out = capsys.readouterr().out
    got = float(out.split("tau_fit_ps = ")[1].split()[0])
    assert abs(got - tau) < 0.5
    assert "balance_from_s0_ps = -0.0800" in out


def test_no_plateau_no_figure(tmp_path, capsys):
    # delay falling linearly in the skew: the local slopes referred to any balance point differ
    delays = [1000 - 2000 * d for d in tau_fit.DS_PS]
    assert tau_fit.main([_log(tmp_path, delays)]) == 1
    assert "tau_fit_ps" not in capsys.readouterr().out.replace("no tau_fit_ps", "")


def test_missing_delay_fails(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("dl_ps_0 = 1000\n")
    assert tau_fit.main([str(p)]) == 1
